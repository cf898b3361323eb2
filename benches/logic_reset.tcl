set root [pwd]
set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic reset]}]
file mkdir $dir

proc stop {message} {
    puts stderr "logic_reset: $message"
    exit 1
}

# SOURCES
set sources [list rtl/rb_ctrl.sv benches/logic/rb_ctrl_reset_tb.sv]
foreach file $sources {
    if {![file isfile [file join $root $file]]} { stop "missing $file" }
}

# COMPILE AND RUN
set vvp [file join $dir rb_ctrl_reset_tb.vvp]
if {[catch {exec iverilog -g2012 -Wall -o $vvp -s rb_ctrl_reset_tb \
        {*}[lmap file $sources {file join $root $file}] 2>@1} output]} {
    puts $output
    stop "iverilog failed"
}
if {[string trim $output] ne ""} { puts $output }

if {[catch {exec vvp -n $vvp 2>@1} output]} {
    puts $output
    stop "vvp failed"
}
set log [open [file join $dir logic_reset.log] w]
puts $log $output
close $log

# ONE FIGURE AFTER COMPLETION
set lines [split $output \n]
set done [lsearch -exact $lines "logic_reset completed"]
set figures [lsearch -all -regexp $lines {^unknown_outputs = }]
if {$done < 0} {
    puts $output
    stop "the reset test did not complete"
}
if {[llength $figures] != 1 || [lindex $figures 0] <= $done
        || ![regexp {^unknown_outputs = (\d+)$} [lindex $lines [lindex $figures 0]] -> unknown]} {
    puts $output
    stop "no single \"unknown_outputs = N\" line after the test completed"
}
foreach line $lines {
    if {[regexp {^(UNKNOWN |logic_reset: \d)} $line]} { puts $line }
}
puts "unknown_outputs = $unknown"
exit 0
