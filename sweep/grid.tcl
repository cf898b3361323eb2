source [file join [file dirname [info script]] session.tcl]
set trials {}
while {[lindex $argv 0] eq "-with"} {
    if {![regexp {^(\w+)=(.+)$} [lindex $argv 1] -> block path]} {
        puts stderr "grid: -with wants BLOCK=FILE, not '[lindex $argv 1]'"
        exit 2
    }
    dict set trials $block $path
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 5} {
    puts stderr "usage: tclsh sweep/grid.tcl ?-with BLOCK=FILE ...? CORNER BAND JOBS NAME {PARAM {VALUES}} ..."
    exit 2
}

lassign $argv corner band jobs name

# EXTRACTED CORE
if {[catch {session::use_extracted $trials} message]} { puts stderr "grid: $message"; exit 1 }

# POINTS
set list [session::points [join [lrange $argv 4 end]]]

# RUNS
set res [session::run [file join $session::root build grid $name] $corner $band $list $jobs]
foreach p $list {
    lassign $p tag params
    lassign [dict get $res $tag] status figs
    if {$status ne "ok"} { puts "$params: $status [string range $figs 0 120]"; continue }
    puts [format "%-36s %6.2f dBm %5.1f%% von %5.1f drv %4.1f pdc %5.1f vdg %4.2f" $params \
        [dict get $figs pout_dbm] [dict get $figs eff_pct] [dict get $figs von_pct] \
        [dict get $figs pdrv_mw] [dict get $figs pdc_mw] [dict get $figs vdg_thick_v]]
}
