lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] meas]
package require rbmeas 1.0

proc fail {message} {
    puts stderr "settle_post: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_BAND SIGNOFF_NPER} {
    if {![info exists env($name)] || ![string length $env($name)]} { fail "$name is not set" }
}
set band [expr {int($env(SIGNOFF_BAND))}]
set nper [expr {int($env(SIGNOFF_NPER))}]
set f [expr {$band ? 1.95e9 : 2.4e9}]
set tp [expr {1.0 / $f}]
set span 10
if {$nper < 3 * $span} { fail "nper $nper holds fewer than three windows of $span periods" }

set vec [rbmeas::readraw [file join $env(SIGNOFF_DIR) pa.raw]]
foreach name {time v_rf vs_vpa is_vpa vs_vdrv is_vdrv v_x v_vhi v_dbm} {
    if {![dict exists $vec $name]} { fail "pa.raw lacks $name" }
}
set t [dict get $vec time]
set tend [lindex $t end]

# WINDOWS, from the run's end back to drv_en; k: periods after drv_en at the window's end
set rows {}
for {set k $nper} {$k >= $span} {incr k -$span} {
    set te [expr {$tend - ($nper - $k) * $tp}]
    set ts [expr {$te - $span * $tp}]
    lassign [rbmeas::window $t [dict get $vec v_rf] $ts $te] tw rf
    set v1 [rbmeas::harmonic $tw $rf $f 1]
    set p1 [expr {$v1 * $v1 / 100.0}]
    set pdc 0.0
    foreach s {vpa vdrv} {
        lassign [rbmeas::window $t [dict get $vec vs_$s] $ts $te] tw vs
        lassign [rbmeas::window $t [dict get $vec is_$s] $ts $te] tw is
        set pdc [expr {$pdc + [rbmeas::mean $tw [lmap v $vs i $is {expr {-$v * $i}}]]}]
    }
    set row [list $k [expr {10.0 * log10($p1 / 1e-3)}] [expr {100.0 * $p1 / $pdc}]]
    foreach node {v_x v_vhi v_dbm} {
        lassign [rbmeas::window $t [dict get $vec $node] $ts $te] tw y
        lappend row [rbmeas::mean $tw $y]
    }
    set rows [linsert $rows 0 $row]
}
set out [open [file join $env(SIGNOFF_DIR) settle.csv] w]
puts $out "periods,pout_dbm,eff_pct,x_v,vhi_v,dbm_v"
foreach row $rows { puts $out [join [lmap v $row {format %.6g $v}] ,] }
close $out

# SETTLING: the first window end from which every later window lies within the tolerance of the last
set last [lindex $rows end]
foreach {col name tol} {1 pout_dbm 0.02 2 eff_pct 0.1 3 x_v 0.05 4 vhi_v 0.05 5 dbm_v 0.05} {
    set settled [lindex $last 0]
    for {set i [expr {[llength $rows] - 1}]} {$i >= 0} {incr i -1} {
        set row [lindex $rows $i]
        if {abs([lindex $row $col] - [lindex $last $col]) > $tol} break
        set settled [lindex $row 0]
    }
    set at60 [lindex [lsearch -inline -index 0 -integer $rows 60] $col]
    puts "settle_${name}_periods = $settled"
    puts "${name}_last = [format %.6g [lindex $last $col]]"
    if {$at60 ne ""} { puts "${name}_at60 = [format %.6g $at60]" }
}
