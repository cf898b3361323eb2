set root [pwd]
set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic run]}]
file mkdir $dir

proc stop {message} {
    puts stderr "logic: $message"
    exit 1
}

# SOURCES
set sources [list rtl/rb_ctrl.sv model/rb_pa.sv benches/logic/rb_ctrl_tb.sv]
set params [file join $root runs model_params_tt.txt]
foreach file [list {*}$sources runs/model_params_tt.txt] {
    if {![file isfile [file join $root $file]]} { stop "missing $file" }
}

# COMPILE AND RUN
set vvp [file join $dir rb_ctrl_tb.vvp]
if {[catch {exec iverilog -g2012 -Wall -o $vvp -s rb_ctrl_tb \
        {*}[lmap file $sources {file join $root $file}] 2>@1} output]} {
    puts $output
    stop "iverilog failed"
}
if {[string trim $output] ne ""} { puts $output }

if {[catch {exec vvp -n $vvp +rb_pa_params=$params 2>@1} output]} {
    puts $output
    stop "vvp failed"
}
set log [open [file join $dir logic.log] w]
puts $log $output
close $log

# ONE FIGURE AFTER COMPLETION
set lines [split $output \n]
set done [lsearch -exact $lines "logic bench completed"]
set figures [lsearch -all -regexp $lines {^failures = }]
if {$done < 0} {
    puts $output
    stop "the bench did not complete"
}
if {[llength $figures] != 1 || [lindex $figures 0] <= $done
        || ![regexp {^failures = (\d+)$} [lindex $lines [lindex $figures 0]] -> failures]} {
    puts $output
    stop "no single \"failures = N\" line after the bench completed"
}
foreach line $lines {
    if {[regexp {^(case |FAIL |failed cases|logic bench: \d)} $line]} { puts $line }
}
puts "failures = $failures"
exit 0
