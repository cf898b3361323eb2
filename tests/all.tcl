# test files
set here [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts stderr "all.tcl: no test file in $here"
    exit 1
}

# Each file runs in its own tclsh and its summary line is read here, because runAllTests sets no
# exit status and a file that stops before cleanupTests reports nothing. A file without a summary
# line counts as failed.
array set sum {Total 0 Passed 0 Skipped 0 Failed 0}
set bad {}
foreach file $files {
    set name [file tail $file]
    # options passed on to tcltest
    set status [catch {exec $tclsh $file {*}$argv 2>@1} output options]
    puts $output
    if {![regexp -line \
            "^[string map {. \\.} $name]:\tTotal\t(\\d+)\tPassed\t(\\d+)\tSkipped\t(\\d+)\tFailed\t(\\d+)$" \
            $output -> total passed skipped failed]} {
        puts "all.tcl: $name stopped before its summary line (status $status)"
        lappend bad $name
        continue
    }
    foreach key {Total Passed Skipped Failed} value [list $total $passed $skipped $failed] {
        incr sum($key) $value
    }
    if {$failed > 0 || $status != 0} {
        lappend bad $name
    }
}

# totals
puts [format "all.tcl: %d files, Total %d Passed %d Skipped %d Failed %d" [llength $files] \
    $sum(Total) $sum(Passed) $sum(Skipped) $sum(Failed)]
# plain closing line
set stopped [expr {[llength $bad] && $sum(Failed) == 0 ? [llength $bad] : 0}]
puts [format "unit: %d passed, %d failed, %d skipped" $sum(Passed) [expr {$sum(Failed) + $stopped}] $sum(Skipped)]
if {[llength $bad] || $sum(Total) == 0} {
    puts "all.tcl: FAILED: [join $bad {, }]"
    exit 1
}
exit 0
