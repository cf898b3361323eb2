source [file join [file dirname [info script]] .. .. sweep session.tcl]

set args $argv
if {[llength $args] < 6} {
    puts stderr "usage: tclsh runs/attempts/points.tcl CORNER BAND JOBS NAME \[-block NAME FILE\]... TAG {PARAM VALUE ...} ..."
    exit 2
}
lassign $args corner band jobs name
set args [lrange $args 4 end]

# BLOCK FILES
set trials {}
while {[lindex $args 0] eq "-block"} {
    lassign $args - block path
    dict set trials $block $path
    set args [lrange $args 3 end]
}
if {[catch {session::use_extracted $trials} message]} { puts stderr "points: $message"; exit 1 }

# POINTS
if {[llength $args] % 2} { puts stderr "points: each point is a tag and a parameter list"; exit 2 }
set list {}
foreach {tag params} $args { lappend list [list $tag $params] }
puts "# $corner band $band, blocks: [dict keys $session::override] from [dict values $session::override]"
set res [session::run [file join $session::root build points $name] $corner $band $list $jobs]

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
