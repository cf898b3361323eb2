# The A and B axes and the |v_s * i_cs| figure follow Antonova, Hristov and Gadjeva, "Application of
# general-purpose circuit simulators to automated design and investigation of class E power
# amplifiers", section 2.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root sweep session.tcl]
lappend auto_path [file join $root meas]
package require rbmeas 1.0

proc usage {} {
    puts stderr "usage: tclsh sweep/ab_sweep.tcl ?-jobs N? ?-out runs? ?-write 1?"
    exit 2
}

# OPTIONS
set opt [dict create -jobs 5 -out runs -write 1]
if {[llength $argv] % 2} usage
foreach {k v} $argv {
    if {![dict exists $opt $k]} usage
    dict set opt $k $v
}
if {![string is integer -strict [dict get $opt -jobs]] || [dict get $opt -jobs] < 1} usage

# GRID
# H is shared by the bands (one off-chip choke), C0 and the load bank's side by both (C0 || rb_lbank)
set hgrid {5 6 6.5 7 7.5 8 9.5 11}
set c0grid {0.8p 0.85p 0.9p 0.95p}
set lbgrid {24 28 32}
set fixed0 {lb_c_w 28}
set fixed1 {rb_c0 0.9p}

# PICK RULE
set rule {
    {stage 1, each band and H: tt pout_dbm >= 16.1, pdc_mw <= 215, vds_thin_v <= 1.9, vdg_thick_v <= 5.2, vmim_max_v <= 4.8, and ss_hot pout_dbm >= 13.1; of those the highest ss_hot eff_pct}
    {stage 2, each H with a stage-1 point in both bands: the joint point (H, band 0's C0, band 1's lb_c_w) at tt, ss_hot and ss_cold in both bands, kept when tt pout_dbm >= 16.05 and every pout_dbm >= 13.05}
    {pick: the highest worst eff_pct over the six runs, within 0.5 points}
    {then the lowest band-0 von_pct at tt, within 5 points}
    {then the least band-0 |v_s * i_cs| at turn-on}
}
set slow {ss_hot ss_cold}
# JUNCTION LAW
# Cj0/(1+v/Vbi)^m through bench iv's drain capacitance at 1.5 and 4.5 V (tt, switch off). The 0-V
# point is left out because below vcas - Vth M2 conducts and the drain takes M2's gate and the middle
# node too. Two points fit no Vbi, so Vbi keeps 0.69 V.
proc junction_law {} {
    global root
    set out [exec signoff sim [file join $root benches blocks.toml] iv --corner tt --samples 0 \
        --out [file join $root build sweep iv] 2>@1]
    foreach v {1v5 4v5} {
        if {![regexp "coss_${v}_pf=(\[-0-9.eE+\]+)" $out -> c($v)]} {
            error "ab_sweep: bench iv printed no coss_${v}_pf:\n$out"
        }
    }
    set vbi 0.69
    set m [expr {log($c(1v5) / $c(4v5)) / log((1 + 4.5 / $vbi) / (1 + 1.5 / $vbi))}]
    set cj0 [expr {1e-12 * $c(1v5) * pow(1 + 1.5 / $vbi, $m)}]
    return [list $cj0 $vbi $m]
}

# |v_s * i_cs| at the last turn-on
proc vi_turnon {raw cj0 vbi m cdx} {
    set vec [rbmeas::readraw $raw]
    set t [dict get $vec time]
    set ons [rbmeas::crossings $t [dict get $vec v_gsw] 0.4 rise]
    if {![llength $ons]} { error "no turn-on in $raw" }
    set tc [lindex $ons end]
    set dt 2e-12
    set vd [dict get $vec v_drain]
    set v [rbmeas::at $t $vd $tc]
    set slope [expr {([rbmeas::at $t $vd [expr {$tc + $dt}]] - [rbmeas::at $t $vd [expr {$tc - $dt}]]) / (2 * $dt)}]
    set cs [expr {$cj0 * pow(1 + max($v, 0) / $vbi, -$m) + $cdx}]
    return [expr {abs($v * $cs * $slope)}]
}

# RUNS
proc spice_value {text} {
    if {[regexp {^([-0-9.eE+]+)p$} $text -> v]} { return [expr {$v * 1e-12}] }
    return $text
}
proc grid_run {tag corner band points} {
    global root opt
    return [session::run [file join $root build sweep $tag] $corner $band $points [dict get $opt -jobs]]
}
proc figure {res tag name} {
    lassign [dict get $res $tag] status figs
    if {$status ne "ok" || ![dict exists $figs $name]} { return "" }
    return [dict get $figs $name]
}
proc ok_run {res tag} { return [expr {[lindex [dict get $res $tag] 0] eq "ok"}] }
proc tt_ok {res tag pmin} {
    foreach {name bound} {vds_thin_v 1.9 vdg_thick_v 5.2 vmim_max_v 4.8 pdc_mw 215} {
        set v [figure $res $tag $name]
        if {$v eq "" || $v > $bound} { return 0 }
    }
    set p [figure $res $tag pout_dbm]
    return [expr {$p ne "" && $p >= $pmin}]
}
proc raw_of {name tag} {
    global root
    set raw [glob -nocomplain [file join $root build sweep $name s* pt_$tag.raw]]
    if {![llength $raw]} { error "ab_sweep: no raw file of $tag in build/sweep/$name" }
    return [lindex $raw 0]
}

set columns {pout_dbm eff_pct von_pct pdc_mw pdrv_mw vds_thin_v vdg_thick_v vmim_max_v pw_dnw_max_v gsw_duty_pct h2_dbc}
proc cells {res tag} {
    global columns
    if {![ok_run $res $tag]} { return [concat [list failed] [lrepeat [llength $columns] ""]] }
    set row [list ok]
    foreach c $columns { lappend row [format %.5g [figure $res $tag $c]] }
    return $row
}
proc record {file head rows} {
    global root opt
    set f [open [file join $root [dict get $opt -out] $file] w]
    puts $f "# [join $head "\n# "]"
    foreach row $rows {
        if {[string match "#*" $row]} { puts $f $row } else { puts $f [join $row ,] }
    }
    close $f
}

# EXTRACTED CORE
if {[catch {session::use_extracted} message]} { puts stderr "ab_sweep: $message"; exit 1 }

# JUNCTION LAW AND L0
lassign [junction_law] cj0 vbi mj
puts [format "junction law of the core at tt: Cj0 %.3f pF, Vbi %.3f V, m %.3f" [expr {$cj0 * 1e12}] $vbi $mj]
set l0 [expr {[spice_value [string map {n e-9} [regexp -inline {[0-9.]+n} [exec grep {^.param rb_l0} [file join $root spice rb_network.spice]]]]]}]
set ab_head [format "core junction law at tt (bench iv, schematic core): Cj0 %.4e F, Vbi %.4f V, m %.4f; L0 %.4g H; A = f0/f of L0 with rb_c0 alone, B = rb_c0/Cj0" $cj0 $vbi $mj $l0]

# STAGE 1
# tt and ss_hot over H and the band's own axis
proc stage1 {band name axes fixed} {
    global columns cj0 vbi mj l0 ab_head rule
    set fc [dict get $session::carrier $band]
    set points [session::points $axes $fixed]
    set tt [grid_run ${name}_tt tt $band $points]
    set ss [grid_run ${name}_ss_hot ss_hot $band $points]
    set rows {}
    set best [dict create]
    foreach p $points {
        lassign $p tag params
        set pd [dict create {*}$params]
        set c0 [spice_value [dict get $pd rb_c0]]
        set A [expr {1.0 / (2 * acos(-1) * sqrt($l0 * $c0)) / $fc}]
        set B [expr {$c0 / $cj0}]
        set vi ""
        if {[ok_run $tt $tag]} {
            set vi [format %.4e [vi_turnon [raw_of ${name}_tt $tag] $cj0 $vbi $mj 0]]
        }
        lappend rows [concat [list $tag [dict get $pd rb_h] [dict get $pd rb_c0] [dict get $pd lb_c_w] \
            [format %.4f $A] [format %.4f $B]] [cells $tt $tag] [list $vi] [cells $ss $tag]]
        if {[tt_ok $tt $tag 16.1] && [ok_run $ss $tag] && [figure $ss $tag pout_dbm] >= 13.1} {
            set h [dict get $pd rb_h]
            set e [figure $ss $tag eff_pct]
            if {![dict exists $best $h] || $e > [lindex [dict get $best $h] 1]} {
                dict set best $h [list $tag $e $params]
            }
        }
    }
    set tail {}
    dict for {h b} $best { lappend tail "# stage 1 best at H $h: [lindex $b 0] [lindex $b 2] (ss_hot eff [format %.2f [lindex $b 1]]%)" }
    if {![dict size $best]} { lappend tail "# stage 1: no point met the rule" }
    set cols [join $columns ,]
    record ab_sweep_$name.csv [list \
        "A/B sweep of band $band ($fc Hz), stage 1: bench pa's whole circuit with the extracted rb_core; written by sweep/ab_sweep.tcl (make sweep)" \
        $ab_head "pick rule: [join $rule {; }]" \
        "tag,H,rb_c0,lb_c_w,A,B,tt_status,tt_[join $columns ,tt_],tt_vi_turnon_w,ss_hot_status,ss_hot_[join $columns ,ss_hot_]"] \
        [concat $rows $tail]
    return $best
}

set best0 [stage1 0 2g4 [list rb_h $hgrid rb_c0 $c0grid] $fixed0]
set best1 [stage1 1 1g95 [list rb_h $hgrid lb_c_w $lbgrid] $fixed1]
puts "stage 1: band 0 at H [dict keys $best0], band 1 at H [dict keys $best1]"

# STAGE 2
set joint {}
foreach h [dict keys $best0] {
    if {![dict exists $best1 $h]} continue
    set p0 [dict create {*}[lindex [dict get $best0 $h] 2]]
    set p1 [dict create {*}[lindex [dict get $best1 $h] 2]]
    lappend joint [list j[llength $joint] [list rb_h $h rb_c0 [dict get $p0 rb_c0] lb_c_w [dict get $p1 lb_c_w]]]
}
if {![llength $joint]} { puts stderr "ab_sweep: no H has a stage-1 point in both bands"; exit 1 }
set res [dict create]
foreach band {0 1} {
    foreach c [concat tt $slow] {
        dict set res $band $c [grid_run joint_b${band}_$c $c $band $joint]
    }
}
set rows {}
set kept {}
foreach p $joint {
    lassign $p tag params
    set row [list $tag [dict get $params rb_h] [dict get $params rb_c0] [dict get $params lb_c_w]]
    set worst 1e9
    set keep 1
    foreach band {0 1} {
        foreach c [concat tt $slow] {
            set r [dict get $res $band $c]
            set row [concat $row [cells $r $tag]]
            if {![ok_run $r $tag]} { set keep 0; continue }
            set pmin [expr {$c eq "tt" ? 16.05 : 13.05}]
            if {[figure $r $tag pout_dbm] < $pmin} { set keep 0 }
            set worst [expr {min($worst, [figure $r $tag eff_pct])}]
        }
    }
    set vi ""
    if {[ok_run [dict get $res 0 tt] $tag]} {
        set vi [vi_turnon [raw_of joint_b0_tt $tag] $cj0 $vbi $mj 0]
    }
    lappend row [expr {$vi eq "" ? "" : [format %.4e $vi]}] [expr {$keep ? [format %.2f $worst] : "dropped"}]
    lappend rows $row
    if {$keep} {
        lappend kept [list $tag $worst [figure [dict get $res 0 tt] $tag von_pct] $vi $params]
    }
}

# PICK
set pick {}
if {[llength $kept]} {
    set top [lindex [lsort -real -decreasing -index 1 $kept] 0 1]
    set near [lmap c $kept { expr {[lindex $c 1] >= $top - 0.5 ? $c : [continue]} }]
    set vmin [lindex [lsort -real -index 2 $near] 0 2]
    set near [lmap c $near { expr {[lindex $c 2] <= $vmin + 5 ? $c : [continue]} }]
    set pick [lindex [lsort -real -index 3 $near] 0]
}
set hdr {}
foreach band {0 1} { foreach c [concat tt $slow] { lappend hdr "b${band}_${c}_status,b${band}_${c}_[join $columns ,b${band}_${c}_]" } }
set tail [list [expr {$pick eq "" ? "# pick: none: no joint point met the rule" : \
    "# pick: [lindex $pick 0] [lindex $pick 4] (worst eff [format %.2f [lindex $pick 1]]%, band-0 tt von [format %.1f [lindex $pick 2]]%)"}]]
record ab_sweep_joint.csv [list \
    "A/B sweep, stage 2: the joint points in both bands at tt, ss_hot and ss_cold, extracted rb_core; written by sweep/ab_sweep.tcl (make sweep)" \
    "pick rule: [join $rule {; }]" \
    "tag,H,rb_c0,lb_c_w,[join $hdr ,],b0_tt_vi_turnon_w,worst_eff_pct"] [concat $rows $tail]
if {$pick eq ""} { puts stderr "ab_sweep: no joint point met the rule"; exit 1 }
puts "pick: [lindex $pick 4]"

# GENERATED BANKS
if {![dict get $opt -write]} exit
set f [open [file join $root spice rb_banks.spice] w]
puts $f "* spice/rb_banks.spice: generated by sweep/ab_sweep.tcl (make sweep) from runs/ab_sweep_2g4.csv,"
puts $f "* runs/ab_sweep_1g95.csv and runs/ab_sweep_joint.csv"
foreach {name value} [lindex $pick 4] { puts $f ".param $name = $value" }
close $f
puts "wrote spice/rb_banks.spice: [lindex $pick 4]"
