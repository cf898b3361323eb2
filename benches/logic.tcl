set root [pwd]
set which [lindex $argv 0]
# top, sources (the last a data file where the bench reads one), plusargs, completion line, figure,
# lines shown
set benches {
    bench {rb_ctrl_tb {rtl/rb_ctrl.sv model/rb_pa.sv benches/logic/rb_ctrl_tb.sv} {runs/model_params_tt.txt}
           {+rb_pa_params=%s} {logic bench completed} failures {^(case |FAIL |failed cases|logic bench: \d)}}
    reset {rb_ctrl_reset_tb {rtl/rb_ctrl.sv benches/logic/rb_ctrl_reset_tb.sv} {} {}
           {logic_reset completed} unknown_outputs {^(UNKNOWN |logic_reset: \d)}}
}
if {$argc != 1 || ![dict exists $benches $which]} {
    puts stderr "usage: tclsh benches/logic.tcl bench|reset"
    exit 1
}
lassign [dict get $benches $which] top sources data plusargs completed figure shown
set name [expr {$which eq "bench" ? "logic" : "logic_reset"}]
set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic $which]}]
file mkdir $dir

proc stop {message} {
    global name
    puts stderr "$name: $message"
    exit 1
}

# SOURCES
foreach file [concat $sources $data] {
    if {![file isfile [file join $root $file]]} { stop "missing $file" }
}
set args [lmap arg $plusargs file $data { format $arg [file join $root $file] }]

# COMPILE AND RUN
set vvp [file join $dir $top.vvp]
if {[catch {exec iverilog -g2012 -Wall -o $vvp -s $top \
        {*}[lmap file $sources {file join $root $file}] 2>@1} output]} {
    puts $output
    stop "iverilog failed"
}
if {[string trim $output] ne ""} { puts $output }

if {[catch {exec vvp -n $vvp {*}$args 2>@1} output]} {
    puts $output
    stop "vvp failed"
}
set log [open [file join $dir $name.log] w]
puts $log $output
close $log

# ONE FIGURE AFTER COMPLETION
set lines [split $output \n]
set done [lsearch -exact $lines $completed]
set figures [lsearch -all -regexp $lines "^$figure = "]
if {$done < 0} {
    puts $output
    stop "the bench did not complete"
}
if {[llength $figures] != 1 || [lindex $figures 0] <= $done
        || ![regexp "^$figure = (\\d+)\$" [lindex $lines [lindex $figures 0]] -> value]} {
    puts $output
    stop "no single \"$figure = N\" line after the bench completed"
}
foreach line $lines {
    if {[regexp $shown $line]} { puts $line }
}
puts "$figure = $value"
exit 0
