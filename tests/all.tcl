# Runs every tests/*.test, each in its own tclsh with tcltest, and exits 1 unless every file ran to
# its summary line and no test failed. Options are passed on to each file (for example
# `tclsh tests/all.tcl -verbose bpe -match meas-1.*`).
#
# tcltest's runAllTests would not set the exit status, and a test file that stops before its
# cleanupTests reports nothing at all; so each file's summary line is read here and a file without
# one counts as failed.

set here [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts stderr "all.tcl: no test file in $here"
    exit 1
}

array set sum {Total 0 Passed 0 Skipped 0 Failed 0}
set bad {}
foreach file $files {
    set name [file tail $file]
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

puts [format "all.tcl: %d files, Total %d Passed %d Skipped %d Failed %d" [llength $files] \
    $sum(Total) $sum(Passed) $sum(Skipped) $sum(Failed)]
# the plain closing line: files that stopped early count as failed
set stopped [expr {[llength $bad] && $sum(Failed) == 0 ? [llength $bad] : 0}]
puts [format "unit: %d passed, %d failed, %d skipped" $sum(Passed) [expr {$sum(Failed) + $stopped}] $sum(Skipped)]
if {[llength $bad] || $sum(Total) == 0} {
    puts "all.tcl: FAILED: [join $bad {, }]"
    exit 1
}
exit 0
