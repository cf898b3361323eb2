# The A and B axes and the |v_s * i_cs| figure follow Antonova, Hristov and Gadjeva, "Application of
# general-purpose circuit simulators to automated design and investigation of class E power
# amplifiers", section 2.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root sweep session.tcl]
lappend auto_path [file join $root meas]
package require rbmeas 1.0

proc usage {} {
    puts stderr "usage: tclsh sweep/ab_sweep.tcl ?-jobs N? ?-out runs? ?-write 1? ?-reuse 0? ?-db {UNITS ROWS ...}?"
    exit 2
}

# OPTIONS
set opt [dict create -jobs 5 -out runs -write 1 -reuse 0 -db ""]
if {[llength $argv] % 2} usage
foreach {k v} $argv {
    if {![dict exists $opt $k]} usage
    dict set opt $k $v
}
if {![string is integer -strict [dict get $opt -jobs]] || [dict get $opt -jobs] < 1} usage

# GRID
# H is shared by the bands (one off-chip choke), C0 and the load bank's side by both (C0 || rb_lbank).
# The drain bank (MIM units a side, switch rows) is drawn and extracted for each value. It is off in
# band 0, so band 0's stage 1 runs with the first bank of the list only.
set hgrid {6.5 7 7.5}
set c0grid {0.8p 0.85p 0.9p}
set lbgrid {24 28 30}
set dbgrid {{1 3} {2 6}}
if {[dict get $opt -db] ne ""} { set dbgrid [dict get $opt -db] }
# the L-match for 7.0 ohm (as spice/rb_network.spice) and for 6.6 ohm at 2.4 GHz, in stage 2
set matchgrid {{} {rb_cms 3.40p rb_lms 1.341n}}
set fixed0 {lb_c_w 28}
set fixed1 {rb_c0 0.9p}

# ROW BOUNDS
# the specification's limits with the margins the pick keeps
set bounds {vds_thin_v 1.9 vdg_thick_v 5.2 vmim_max_v 4.8}
set pmin_tt 16.05
set pmin_slow 13.05
set pdc_max 215
set h2_max -30.0
set eff_min 25.0

# PICK RULE
set rule {
    {stage 1, each band and H (band 0 with the first drain bank, band 1 with each): tt pout_dbm >= 16.05 and h2_dbc <= -30, band 0 pdc_mw <= 215, vds_thin_v <= 1.9, vdg_thick_v <= 5.2, vmim_max_v <= 4.8, and ss_hot pout_dbm >= 13.05; of those the highest ss_hot eff_pct, or where none meets them the highest tt pout_dbm}
    {stage 2, each drain bank and H with a stage-1 point in both bands: the joint point (drain bank, H, band 0's C0, band 1's lb_c_w), with the landed L-match and with one for 6.6 ohm (rb_cms 3.40p, rb_lms 1.341n), at tt, ss_hot and ss_cold in both bands}
    {pick: the fewest missed rows (tt pout_dbm >= 16.05, slow pout_dbm >= 13.05, tt h2_dbc <= -30, band-0 tt pdc_mw <= 215, the stress bounds); then, among points with eff_pct >= 25 in all six runs, the least band-0 |v_s * i_cs| at turn-on, or where none has, the highest worst eff_pct}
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
    return [session::run [file join $root build sweep $tag] $corner $band $points [dict get $opt -jobs] "" \
        [dict get $opt -reuse]]
}
proc figure {res tag name} {
    lassign [dict get $res $tag] status figs
    if {$status ne "ok" || ![dict exists $figs $name]} { return "" }
    return [dict get $figs $name]
}
proc ok_run {res tag} { return [expr {[lindex [dict get $res $tag] 0] eq "ok"}] }
# rows a run misses against the bounds; a failed run misses them all
proc misses {res tag corner band} {
    global bounds pmin_tt pmin_slow pdc_max h2_max
    if {![ok_run $res $tag]} { return 99 }
    set n 0
    foreach {name bound} $bounds {
        if {[figure $res $tag $name] > $bound} { incr n }
    }
    set pmin [expr {$corner eq "tt" ? $pmin_tt : $pmin_slow}]
    if {[figure $res $tag pout_dbm] < $pmin} { incr n }
    if {$corner eq "tt" && [figure $res $tag h2_dbc] > $h2_max} { incr n }
    if {$corner eq "tt" && $band == 0 && [figure $res $tag pdc_mw] > $pdc_max} { incr n }
    return $n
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

# JUNCTION LAW AND L0
lassign [junction_law] cj0 vbi mj
puts [format "junction law of the core at tt: Cj0 %.3f pF, Vbi %.3f V, m %.3f" [expr {$cj0 * 1e12}] $vbi $mj]
set l0 [expr {[spice_value [string map {n e-9} [regexp -inline {[0-9.]+n} [exec grep {^.param rb_l0} [file join $root spice rb_network.spice]]]]]}]
set ab_head [format "core junction law at tt (bench iv, schematic core as landed): Cj0 %.4e F, Vbi %.4f V, m %.4f; L0 %.4g H; A = f0/f of L0 with rb_c0 alone, B = rb_c0/Cj0" $cj0 $vbi $mj $l0]

# STAGE 1
# tt and ss_hot over H and the band's own axis, for one drain bank
proc stage1 {band name axes fixed db} {
    global columns cj0 vbi mj l0 ab_head rule
    set fc [dict get $session::carrier $band]
    set points [session::points $axes $fixed]
    set tt [grid_run ${name}_tt tt $band $points]
    set ss [grid_run ${name}_ss_hot ss_hot $band $points]
    set rows {}
    set best [dict create]
    set top [dict create]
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
        lappend rows [concat [list $tag {*}$db [dict get $pd rb_h] [dict get $pd rb_c0] [dict get $pd lb_c_w] \
            [format %.4f $A] [format %.4f $B]] [cells $tt $tag] [list $vi] [cells $ss $tag]]
        if {![ok_run $tt $tag] || ![ok_run $ss $tag]} continue
        set h [dict get $pd rb_h]
        set p_tt [figure $tt $tag pout_dbm]
        if {![dict exists $top $h] || $p_tt > [lindex [dict get $top $h] 1]} {
            dict set top $h [list $tag $p_tt $params]
        }
        if {[misses $tt $tag tt $band] == 0 && [misses $ss $tag ss_hot $band] == 0} {
            set e [figure $ss $tag eff_pct]
            if {![dict exists $best $h] || $e > [lindex [dict get $best $h] 1]} {
                dict set best $h [list $tag $e $params]
            }
        }
    }
    set tail {}
    dict for {h t} $top {
        if {[dict exists $best $h]} {
            set b [dict get $best $h]
            lappend tail "# stage 1 best at H $h: [lindex $b 0] [lindex $b 2] (ss_hot eff [format %.2f [lindex $b 1]]%)"
        } else {
            dict set best $h [list [lindex $t 0] "" [lindex $t 2]]
            lappend tail "# stage 1 at H $h: no point met the bounds; highest tt Pout [lindex $t 0] [lindex $t 2] ([format %.3f [lindex $t 1]] dBm)"
        }
    }
    record ab_sweep_$name.csv [list \
        "A/B sweep of band $band ($fc Hz), stage 1: bench pa's whole circuit with the extracted rb_core; written by sweep/ab_sweep.tcl (make sweep)" \
        $ab_head "pick rule: [join $rule {; }]" \
        "tag,db_units,db_rows,H,rb_c0,lb_c_w,A,B,tt_status,tt_[join $columns ,tt_],tt_vi_turnon_w,ss_hot_status,ss_hot_[join $columns ,ss_hot_]"] \
        [concat $rows $tail]
    return $best
}

# DRAIN BANKS
# The bank in spice/rb_banks.spice is the one make sweep has just extracted; the others are drawn anew.
proc banks_param {name} {
    global root
    set f [open [file join $root spice rb_banks.spice]]
    set text [read $f]
    close $f
    if {![regexp -line "^\\.param $name = (\\d+)\\s*$" $text -> v]} {
        error "spice/rb_banks.spice has no integer $name"
    }
    return $v
}
proc core_of {units rows} {
    global root
    if {$units == [banks_param db_units] && $rows == [banks_param db_rows]} {
        return [file join $root build extracted rb_core.spice]
    }
    return [session::core_variant $units $rows]
}

set joint {}
foreach db $dbgrid {
    lassign $db units rows
    if {[catch {session::use_core [core_of $units $rows]} message]} {
        puts stderr "ab_sweep: drain bank $units x $rows: $message"
        exit 1
    }
    set dtag d${units}x$rows
    if {$db eq [lindex $dbgrid 0]} {
        set best0 [stage1 0 2g4_$dtag [list rb_h $hgrid rb_c0 $c0grid] $fixed0 $db]
    }
    set best1 [stage1 1 1g95_$dtag [list rb_h $hgrid lb_c_w $lbgrid] $fixed1 $db]
    puts "stage 1, drain bank $units x $rows: band 0 at H [dict keys $best0], band 1 at H [dict keys $best1]"
    foreach h [dict keys $best0] {
        if {![dict exists $best1 $h]} continue
        set p0 [dict create {*}[lindex [dict get $best0 $h] 2]]
        set p1 [dict create {*}[lindex [dict get $best1 $h] 2]]
        lappend joint [list $db j[llength $joint] [list rb_h $h rb_c0 [dict get $p0 rb_c0] lb_c_w [dict get $p1 lb_c_w]]]
    }
}
if {![llength $joint]} { puts stderr "ab_sweep: no H has a stage-1 point in both bands"; exit 1 }
set base $joint
foreach match [lrange $matchgrid 1 end] {
    foreach j $base {
        lappend joint [list [lindex $j 0] j[llength $joint] [concat [lindex $j 2] $match]]
    }
}

# STAGE 2
set res [dict create]
foreach db $dbgrid {
    lassign $db units rows
    set pts [lmap j $joint { expr {[lindex $j 0] eq $db ? [lrange $j 1 2] : [continue]} }]
    if {![llength $pts]} continue
    session::use_core [core_of $units $rows]
    foreach band {0 1} {
        foreach c [concat tt $slow] {
            set r [grid_run joint_d${units}x${rows}_b${band}_$c $c $band $pts]
            dict for {tag v} $r { dict set res $band $c $tag $v }
        }
    }
}
set rows {}
set kept {}
foreach j $joint {
    lassign $j db tag params
    set dtag d[join $db x]
    set cms [expr {[dict exists $params rb_cms] ? [dict get $params rb_cms] : "landed"}]
    set lms [expr {[dict exists $params rb_lms] ? [dict get $params rb_lms] : "landed"}]
    set row [concat [list $tag {*}$db [dict get $params rb_h] [dict get $params rb_c0] [dict get $params lb_c_w] $cms $lms]]
    set worst 1e9
    set missed 0
    foreach band {0 1} {
        foreach c [concat tt $slow] {
            set r [dict get $res $band $c]
            set row [concat $row [cells $r $tag]]
            incr missed [misses $r $tag $c $band]
            if {[ok_run $r $tag]} { set worst [expr {min($worst, [figure $r $tag eff_pct])}] }
        }
    }
    set vi ""
    if {[ok_run [dict get $res 0 tt] $tag]} {
        set vi [vi_turnon [raw_of joint_${dtag}_b0_tt $tag] $cj0 $vbi $mj 0]
    }
    lappend row [expr {$vi eq "" ? "" : [format %.4e $vi]}] $missed [format %.2f $worst]
    lappend rows $row
    lappend kept [list $tag $worst $missed [expr {$vi eq "" ? 1e9 : $vi}] [concat db_units [lindex $db 0] db_rows [lindex $db 1] $params]]
}

# PICK
set fewest [lindex [lsort -integer -index 2 $kept] 0 2]
set near [lmap c $kept { expr {[lindex $c 2] == $fewest ? $c : [continue]} }]
set meet [lmap c $near { expr {[lindex $c 1] >= $eff_min ? $c : [continue]} }]
if {[llength $meet]} {
    set pick [lindex [lsort -real -index 3 $meet] 0]
    set why "meets eff_overall in all six runs, least |v_s * i_cs|"
} else {
    set pick [lindex [lsort -real -decreasing -index 1 $near] 0]
    set why "none meets eff_overall in all six runs, highest worst efficiency"
}
set hdr {}
foreach band {0 1} { foreach c [concat tt $slow] { lappend hdr "b${band}_${c}_status,b${band}_${c}_[join $columns ,b${band}_${c}_]" } }
set tail [list "# pick: [lindex $pick 0] [lindex $pick 4] ($why; [lindex $pick 2] rows missed, worst eff [format %.2f [lindex $pick 1]]%)"]
record ab_sweep_joint.csv [list \
    "A/B sweep, stage 2: the joint points in both bands at tt, ss_hot and ss_cold, extracted rb_core drawn with each drain bank; written by sweep/ab_sweep.tcl (make sweep)" \
    "pick rule: [join $rule {; }]" \
    "tag,db_units,db_rows,H,rb_c0,lb_c_w,rb_cms,rb_lms,[join $hdr ,],b0_tt_vi_turnon_w,rows_missed,worst_eff_pct"] [concat $rows $tail]
puts "pick: [lindex $pick 4] ($why; [lindex $pick 2] rows missed)"

# GENERATED BANKS
if {![dict get $opt -write]} exit
set f [open [file join $root spice rb_banks.spice] w]
puts $f "* spice/rb_banks.spice: generated by sweep/ab_sweep.tcl (make sweep) from runs/ab_sweep_2g4_*.csv,"
puts $f "* runs/ab_sweep_1g95_*.csv and runs/ab_sweep_joint.csv"
foreach {name value} [lindex $pick 4] { puts $f ".param $name = $value" }
close $f
puts "wrote spice/rb_banks.spice: [lindex $pick 4]"
