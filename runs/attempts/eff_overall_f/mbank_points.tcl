source [file join [file dirname [info script]] .. .. .. sweep session.tcl]

set args $argv
if {[llength $args] < 6} {
    puts stderr "usage: tclsh mbank_points.tcl CORNER BAND JOBS NAME ?-bank FILE? TAG {PARAM VALUE ...} ..."
    exit 2
}
lassign $args corner band jobs name
set args [lrange $args 4 end]

# TRIAL NETWORK
set trials {}
set extra ""
if {[lindex $args 0] eq "-bank"} {
    dict set trials rb_network [lindex $args 1]
    set args [lrange $args 2 end]
    set extra ".save v(xmbank.d) v(xmbank.g)"
}
if {[catch {session::use_extracted $trials} message]} { puts stderr "mbank_points: $message"; exit 1 }

# BENCH TEXT
# Bench pa's d_cosim line names the controller as $ROOT/build/rtl/rb_ctrl.vvp, which signoff fills in
# and session.tcl does not, so it is filled in here. The bench's own vectors know nothing of the bank,
# so with -bank its switch and MIM join the groups that pa_post reads for vdg_thick_v and vmim_max_v.
rename session::bench session::bench_landed
proc session::bench {} {
    global extra
    lassign [session::bench_landed] circuit vectors written
    set circuit [string map [list {$ROOT} $session::root] $circuit]
    if {$extra ne ""} {
        append vectors "\nlet st_thick_mbank = abs(v(xmbank.d) - v(xmbank.g))"
        append vectors "\nlet st_mim_mbank = abs(v(rf) - v(xmbank.d))"
        append written " st_thick_mbank st_mim_mbank"
    }
    return [list $circuit $vectors $written]
}

# RUN AS THE BENCH DOES
# session.tcl keeps only the bench's vector lines and runs each point at once, so the controller's 2-us
# wait runs at ngspice's default charge floor near a 15-ps step (19 min a point at tt). Each point here
# runs as bench pa's control section does: chgtol 1e-12 until the marker before drv_en, then resume.
rename session::deck session::deck_plain
proc session::deck {c band points extra} {
    set d [session::deck_plain $c $band $points $extra]
    set bench "reset\noption chgtol=1e-12\nstop when v(rfph) > 0.5\nrun\ndelete all\noption chgtol=1e-14\nresume\n"
    return [string map [list "reset\nrun\n" $bench] $d]
}

# POINTS
if {[llength $args] % 2} { puts stderr "mbank_points: each point is a tag and a parameter list"; exit 2 }
set list {}
foreach {tag params} $args { lappend list [list $tag $params] }
puts "# $corner band $band, blocks: [dict keys $session::override] from [dict values $session::override]"
set res [session::run [file join $session::root build attempt_f points $name] $corner $band $list $jobs $extra]

set failed 0
foreach p $list {
    lassign $p tag params
    lassign [dict get $res $tag] status figs
    if {$status ne "ok"} {
        puts "$tag {$params}: FAILED [string range $figs 0 200]"
        incr failed
        continue
    }
    puts "$tag {$params}: [join [lmap {k v} $figs {format %s=%.4g $k $v}] {, }]"
}
exit [expr {$failed ? 1 : 0}]
