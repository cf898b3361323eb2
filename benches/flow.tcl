set root [pwd]
set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build flow]}]
set work [file join $dir orfs]
set sta [file join $dir sta]
set config [file join $root flow rb_ctrl config.mk]

proc stop {message} {
    puts stderr "flow: $message"
    exit 1
}

proc tail_of {file {n 30}} {
    if {![file isfile $file]} { return "" }
    set channel [open $file]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-[expr {$n - 1}] end] \n]
}

proc read_text {file} {
    if {![file isfile $file]} { stop "missing $file" }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# INPUTS
foreach var {FLOW_HOME PDK_ROOT} {
    if {![info exists env($var)] || ![file isdirectory $env($var)]} { stop "\$$var is not a folder" }
}
foreach file {flow/rb_ctrl/config.mk flow/rb_ctrl/constraint.sdc flow/rb_ctrl/sta.tcl rtl/rb_ctrl.sv} {
    if {![file isfile [file join $root $file]]} { stop "missing $file" }
}
set cores [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 2}]

# TMPDIR is set to /tmp, because Yosys's abc hangs under a long one.
set env(TMPDIR) /tmp

# STOCK FLOW IN A FRESH FOLDER
file delete -force $work $sta
file mkdir $work $sta
set make [list make -C $work -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$config NUM_CORES=$cores]
set started [clock seconds]
set log [file join $dir flow_make.log]
if {[catch {exec {*}$make >& $log} message]} {
    puts [tail_of $log 40]
    stop "the flow failed ($message); its log is $log"
}
set took [expr {[clock seconds] - $started}]

# flow outputs
set results [file join $work results sky130hd rb_ctrl base]
set logs [file join $work logs sky130hd rb_ctrl base]
set reports [file join $work reports sky130hd rb_ctrl base]
foreach file [list $results/6_final.odb $results/6_final.gds $logs/5_2_route.log $logs/5_2_route.json \
        $reports/5_route_drc.rpt] {
    if {![file isfile $file]} { stop "the flow left no $file" }
}

# ROUTING VIOLATIONS
set count_log {}
foreach line [split [read_text $logs/5_2_route.log] \n] {
    regexp {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} $line -> count_log
}
if {$count_log eq ""} { stop "no \"Number of violations\" line in $logs/5_2_route.log" }
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} [read_text $logs/5_2_route.json] -> count_json]} {
    stop "no detailedroute__route__drc_errors in $logs/5_2_route.json"
}

# log, metric and report agree
set count_rpt [regexp -all -line {^\s*violation type:} [read_text $reports/5_route_drc.rpt]]
if {$count_log != $count_json || $count_log != $count_rpt} {
    stop "routing violations disagree: log $count_log, metric $count_json, report $count_rpt"
}

# TIMING AT BOTH CORNERS
# Liberty files from the flow
if {[catch {exec make -s -C $work -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$config \
        print-SLOW_LIB_FILES print-FAST_LIB_FILES} printed]} {
    stop "could not read the corners' Liberty files from the flow: $printed"
}
foreach key {SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![regexp -line "^$key: (.+)$" $printed -> files]} { stop "the flow gives no $key" }
    foreach file $files {
        if {![file isfile $file]} { stop "missing Liberty file $file" }
    }
    set env($key) $files
}

# STA on the routed design
set env(STA_ODB) $results/6_final.odb
set env(STA_SDC) [file join $root flow rb_ctrl constraint.sdc]
set env(STA_OUT) $sta
set sta_log [file join $dir sta.log]
if {[catch {exec openroad -exit -no_init [file join $root flow rb_ctrl sta.tcl] >& $sta_log} message]} {
    puts [tail_of $sta_log]
    stop "timing failed ($message); its log is $sta_log"
}

# slacks from the log
set slack [dict create]
set clean 0
foreach line [split [read_text $sta_log] \n] {
    if {[regexp {^STA (slow|fast) (setup|hold) (\S+)$} $line -> corner check value]} {
        if {![string is double -strict $value] || abs($value) > 1e6} {
            stop "$corner $check slack is $value: no path was timed"
        }
        dict set slack $corner $check $value
    }
    if {$line eq "STA check_setup clean"} { set clean 1 }
}
foreach corner {slow fast} {
    foreach check {setup hold} {
        if {![dict exists $slack $corner $check]} { stop "no $corner $check slack in $sta_log" }
    }
}
if {!$clean} {
    puts [read_text $sta/check_setup.rpt]
    stop "check_setup found unconstrained or unclocked points ($sta/check_setup.rpt)"
}

# SUMMARY
# Setup includes recovery and hold includes removal, each the worst of both corners.
set setup [expr {min([dict get $slack slow setup], [dict get $slack fast setup])}]
set hold [expr {min([dict get $slack slow hold], [dict get $slack fast hold])}]
puts "flow: the stock flow took $took s on $cores cores; routed layout $results/6_final.gds"
foreach corner {slow fast} {
    puts [format "flow: %s corner: setup slack %.3f ns, hold slack %.3f ns" $corner \
        [dict get $slack $corner setup] [dict get $slack $corner hold]]
}
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "route_violations = $count_log"
exit 0
