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
set hgrid {5 6.5 8 9.5 11}
set c0grid {0.75p 0.85p 0.95p 1.05p 1.15p 1.25p}
set cdxgrid {0 0.4p}
set lbgrid {20 24 28 32 36 40}

# PICK RULE
# The tt bounds sit under the row limits to leave room for the extracted core.
set rule {
    {only points without extra drain capacitance (cdx 0), which the core does not have}
    {tt: pout_dbm >= 16.3, and pdc_mw <= 215 in band 0}
    {tt and ss_hot: vds_thin_v <= 1.9, vdg_thick_v <= 5.2, vmim_max_v <= 4.8}
    {ss_hot: pout_dbm >= 13.3}
    {then the highest eff_pct at ss_hot, within 0.5 points}
    {then the lowest von_pct at tt, within 5 points}
    {then the least |v_s * i_cs| at turn-on}
}
set worst ss_hot
set candidates 10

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
    return [session::run [file join $root build sweep $tag] $corner $band $points [dict get $opt -jobs] \
        ".param cdx = 0\ncdx drain 0 {cdx}"]
}
proc figure {res tag name} {
    lassign [dict get $res $tag] status figs
    if {$status ne "ok" || ![dict exists $figs $name]} { return "" }
    return [dict get $figs $name]
}
proc stress_ok {res tag} {
    foreach {name bound} {vds_thin_v 1.9 vdg_thick_v 5.2 vmim_max_v 4.8} {
        set v [figure $res $tag $name]
        if {$v eq "" || $v > $bound} { return 0 }
    }
    return 1
}

set columns {pout_dbm eff_pct von_pct pdc_mw pdrv_mw vds_thin_v vdg_thick_v vmim_max_v pw_dnw_max_v gsw_duty_pct h2_dbc}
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

# PICK OF A BAND
proc sweep_band {band name axes fixed} {
    global root columns cj0 vbi mj l0 candidates worst rule
    set fc [dict get $session::carrier $band]
    set points {}
    set i 0
    set combos {{}}
    foreach {param values} $axes {
        set next {}
        foreach base $combos { foreach v $values { lappend next [concat $base [list $param $v]] } }
        set combos $next
    }
    foreach c $combos { lappend points [list p[incr i] [concat $fixed $c]] }

    # tt grid
    set tt [grid_run ${name}_tt tt $band $points]

    set rows {}
    set ok {}
    foreach p $points {
        lassign $p tag params
        set pd [dict create {*}$params]
        # A with rb_c0 alone, B against the junction law
        set c0 [spice_value [dict get $pd rb_c0]]
        set cdx [spice_value [dict get $pd cdx]]
        set A [expr {1.0 / (2 * acos(-1) * sqrt($l0 * $c0)) / $fc}]
        set B [expr {$c0 / ($cj0 + $cdx)}]
        lassign [dict get $tt $tag] status figs
        if {$status ne "ok"} {
            lappend rows [concat [list $tag [dict get $pd rb_h] [dict get $pd rb_c0] [dict get $pd lb_c_w] \
                [dict get $pd cdx] [format %.4f $A] [format %.4f $B] failed] [lrepeat [expr {[llength $columns] + 1}] ""] \
                [list [string map {, ;} $figs]]]
            continue
        }
        set raw [file join $root build sweep ${name}_tt]
        set raw [glob -nocomplain [file join $raw s* pt_$tag.raw]]
        set vi [vi_turnon [lindex $raw 0] $cj0 $vbi $mj $cdx]
        dict set figs vi_w $vi
        dict set tt $tag [list ok $figs]
        set row [list $tag [dict get $pd rb_h] [dict get $pd rb_c0] [dict get $pd lb_c_w] [dict get $pd cdx] \
            [format %.4f $A] [format %.4f $B] ok]
        foreach c $columns { lappend row [format %.5g [dict get $figs $c]] }
        lappend row [format %.4e $vi] ""
        lappend rows $row
        set pout [dict get $figs pout_dbm]
        if {$cdx == 0 && $pout >= 16.3 && ($band || [dict get $figs pdc_mw] <= 215) && [stress_ok $tt $tag]} {
            lappend ok [list $tag [dict get $figs eff_pct] $params]
        }
    }

    # best tt candidates at the worst corner
    set ok [lrange [lsort -real -decreasing -index 1 $ok] 0 [expr {$candidates - 1}]]
    set wpoints [lmap c $ok { list [lindex $c 0] [lindex $c 2] }]
    set ws [expr {[llength $wpoints] ? [grid_run ${name}_$worst $worst $band $wpoints] : {}}]
    set wrows {}
    set passed {}
    foreach c $ok {
        set tag [lindex $c 0]
        lassign [dict get $ws $tag] status figs
        if {$status ne "ok"} { lappend wrows [list $tag failed [string map {, ;} $figs]]; continue }
        set row [list $tag ok]
        foreach col $columns { lappend row [format %.5g [dict get $figs $col]] }
        lappend wrows $row
        if {[dict get $figs pout_dbm] >= 13.3 && [stress_ok $ws $tag]} {
            lassign [dict get $tt $tag] - ttf
            lappend passed [list $tag [dict get $figs eff_pct] [dict get $ttf von_pct] [dict get $ttf vi_w] [lindex $c 2]]
        }
    }

    # pick
    set pick {}
    if {[llength $passed]} {
        set top [lindex [lsort -real -decreasing -index 1 $passed] 0 1]
        set near [lmap c $passed { expr {[lindex $c 1] >= $top - 0.5 ? $c : [continue]} }]
        set vmin [lindex [lsort -real -index 2 $near] 0 2]
        set near [lmap c $near { expr {[lindex $c 2] <= $vmin + 5 ? $c : [continue]} }]
        set pick [lindex [lsort -real -index 3 $near] 0]
    }

    # RECORD
    set head [list "A/B sweep of band $band ($fc Hz): bench pa's whole circuit, schematic; written by sweep/ab_sweep.tcl (make sweep)" \
        [format "core junction law at tt (bench iv): Cj0 %.4e F, Vbi %.4f V, m %.4f; L0 %.4g H; A = f0/f of L0 with rb_c0 alone, B = rb_c0/(Cj0 + cdx)" $cj0 $vbi $mj $l0] \
        "pick rule: [join $rule {; }]" \
        "tag,H,rb_c0,lb_c_w,cdx,A,B,status,[join $columns ,],vi_turnon_w,note"]
    set tail {}
    lappend tail "# $worst runs of the candidates (the $candidates with the most tt efficiency among those meeting the tt rows):"
    lappend tail "# tag,status,[join $columns ,]"
    foreach r $wrows { lappend tail "# [join $r ,]" }
    if {$pick eq ""} {
        lappend tail "# pick: none: no candidate met the rule at $worst"
    } else {
        lappend tail "# pick: [lindex $pick 0] [lindex $pick 4] ($worst eff [format %.2f [lindex $pick 1]]%, tt von [format %.1f [lindex $pick 2]]%)"
    }
    record ab_sweep_$name.csv $head [concat $rows $tail]
    return [list $pick [llength $points] [llength $ok] [llength $passed]]
}

# BANDS
# Band 0 picks H and C0 with lb_c_w held at 28, then band 1 picks lb_c_w on that point.
set banks [dict create rb_h 5 rb_c0 1.1p lb_c_w 28 cdx 0]
lassign [sweep_band 0 2g4 [list rb_h $hgrid rb_c0 $c0grid cdx $cdxgrid] {lb_c_w 28}] pick0 n ok passed
puts "band 0: $n points, $ok met the tt rows, $passed held at $worst; pick [lindex $pick0 4]"
if {$pick0 eq ""} { puts stderr "ab_sweep: band 0 has no pick"; exit 1 }
set banks [dict merge $banks [dict create {*}[lindex $pick0 4]]]
set fixed [list rb_h [dict get $banks rb_h] rb_c0 [dict get $banks rb_c0] cdx [dict get $banks cdx]]
lassign [sweep_band 1 1g95 [list lb_c_w $lbgrid] $fixed] pick1 n ok passed
puts "band 1: $n points, $ok met the tt rows, $passed held at $worst; pick [lindex $pick1 4]"
if {$pick1 eq ""} { puts stderr "ab_sweep: band 1 has no pick"; exit 1 }
set banks [dict merge $banks [dict create {*}[lindex $pick1 4]]]

# GENERATED BANKS
if {![dict get $opt -write]} exit
set f [open [file join $root spice rb_banks.spice] w]
puts $f "* spice/rb_banks.spice: generated by sweep/ab_sweep.tcl (make sweep) from runs/ab_sweep_2g4.csv and runs/ab_sweep_1g95.csv"
foreach name {rb_h rb_c0 lb_c_w} { puts $f ".param $name = [dict get $banks $name]" }
close $f
puts "wrote spice/rb_banks.spice: $banks"
