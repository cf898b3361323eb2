# ARRAYS AND BANK
set m1_cols 24                  ;# 24 units of 50 um in one row, as wide as M2 above it
set m1_rows 1
set m2_cols 16                  ;# 96 units of 100 um
set m2_rows 6
set db_cols 4                   ;# drain-bank switch, rows of four units of 100 um
set mim_side 25
set r_balance 150
set r_hold 100

# BANK SIZE
# The drain bank's size comes from spice/rb_banks.spice, or from the file in RB_CORE_BANKS, and the GDS
# goes to RB_CORE_GDS if set. The old GDS is removed first, so that a script error leaves none.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout dbank.tcl]
set banks [file join $root spice rb_banks.spice]
set out [file join $root build layout rb_core.gds]
if {[info exists ::env(RB_CORE_BANKS)]} { set banks $::env(RB_CORE_BANKS) }
if {[info exists ::env(RB_CORE_GDS)]} { set out $::env(RB_CORE_GDS) }
file delete $out
if {[catch {dbank::size $banks} size]} { error "rb_core.tcl: $size" }
set db_units [dict get $size db_units]     ;# MIM units at each stack position
set db_rows [dict get $size db_rows]

# UNIT GEOMETRY
# Fixed by the generators for these sizes: strip centres, gate pad bars and the tap ring's metal.
# M2 strips are drawn 0.66 um between gates and 0.475 um at the ends, so that the three drain
# strips of a unit give exactly the schematic's ad and pd (Cs is M2's drain junction).
set m1_gen {w 10 l 0.15 nf 5 viagb 90 viagt 90 viagl 90 viagr 90}
set m2_gen {w 20 l 0.5 nf 5 gate_to_diffcont 0.33 diff_extension 0.475 viagb 90 viagt 90 viagl 90 viagr 90}
dict set unit m1 [dict create hw 5.0 strips {-1.2 -0.72 -0.24 0.24 0.72 1.2} \
    pad_top 0.625 pad_bot 1.105 gate_m2 1.0 ring 5.785 ring_x 1.45 tap_x 1.855 tap_y 5.87 \
    band_x 1.55 strap_in 0.2 strap_out 1.85 finger 0.32 \
    plates {drain 2.2 3.7 source 0.15 1.9 drain -1.9 -0.15 source -3.7 -2.2}]
dict set unit m2 [dict create hw 10.0 strips {-2.9 -1.74 -0.58 0.58 1.74 2.9} \
    pad_top 2.55 pad_bot 2.55 gate_m2 0.2 ring 10.965 ring_x 3.05 tap_x 3.715 tap_y 11.11 \
    band_x 3.4 strap_in 0.3 strap_out 3.6 finger 0.5 plates {}]
set unit_space 0.5              ;# between tap rings of neighbouring units

# M1 is drawn with plates: four bands of metal 3 across each unit, drain and source in turn (net,
# bottom, top from the unit's centre), each taking via2 from its own net's fingers. The inner two
# reach the buses on metal-4 straps.

proc geo {kind key} {dict get $::unit $kind $key}
proc pitch_x {kind} {expr {2*[geo $kind tap_x] + $::unit_space}}
proc pitch_y {kind} {expr {2*[geo $kind tap_y] + $::unit_space}}

proc fill_box {layer x1 y1 x2 y2} {
    set c {}
    foreach v [list $x1 $y1 $x2 $y2] {lappend c [format %.3fum [expr {round($v*200.0)/200.0}]]}
    box values {*}$c
    paint $layer
}

proc put_cell {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

proc pin_label {name layer x y {port 0}} {
    fill_box $layer [expr {$x-0.5}] [expr {$y-0.5}] [expr {$x+0.5}] [expr {$y+0.5}]
    label $name c $layer
    if {$port} {port make}
}

# UNIT CELLS
# Drain strips are the even ones from the left (the generator puts the first drain on the left).
proc unit_cell {name kind draw params} {
    load $name
    sky130::${draw}_draw [dict merge [sky130::${draw}_defaults] $params]
    set hw [geo $kind hw]
    set gm [geo $kind gate_m2]
    set bx [geo $kind band_x]
    set band_top [expr {$hw - $gm - 0.3}]

    # gate bars on the poly pads, up to metal 2
    foreach side {1 -1} pad [list [geo $kind pad_top] [geo $kind pad_bot]] {
        set y0 [expr {$side*($hw + 0.16)}]
        set y1 [expr {$side*($hw + 0.46)}]
        fill_box metal1 -$pad [expr {min($y0,$y1)}] $pad [expr {max($y0,$y1)}]
        set v0 [expr {$side*($hw + 0.18)}]
        set v1 [expr {$side*($hw + 0.44)}]
        fill_box via1 [expr {0.05-$pad}] [expr {min($v0,$v1)}] [expr {$pad-0.05}] [expr {max($v0,$v1)}]
        set g0 [expr {$side*($hw - $gm)}]
        fill_box metal2 -$bx [expr {min($g0,$y1)}] $bx [expr {max($g0,$y1)}]
    }

    # drain band above the middle, source band below
    # Under plates, every strip takes via1 and a metal-2 finger over its whole length, and via2 up to
    # its own net's plates. With via1 on its own band's half only, M1's metal 1 carried 3.0 mA/um DC
    # at tt against a 2.8 rating. Via2 is drawn here, in the unit: Magic puts via2 cuts on a fixed
    # grid, and 0.32-um fingers drawn in the array lost their cuts in most units.
    set fw [expr {[geo $kind finger]/2}]
    set plates [llength [geo $kind plates]]
    set i 0
    foreach x [geo $kind strips] {
        if {$plates} {
            set lo -$band_top
            set hi $band_top
        } elseif {$i % 2 == 0} {
            set lo 0.3
            set hi $band_top
        } else {
            set lo -$band_top
            set hi -0.3
        }
        fill_box metal1 [expr {$x-0.13}] [expr {$lo+0.04}] [expr {$x+0.13}] [expr {$hi-0.04}]
        fill_box via1 [expr {$x-0.13}] [expr {$lo+0.1}] [expr {$x+0.13}] [expr {$hi-0.1}]
        if {$fw > 0} {fill_box metal2 [expr {$x-$fw}] $lo [expr {$x+$fw}] $hi}
        foreach {net y0 y1} [geo $kind plates] {
            if {($net eq "drain") == ($i % 2 == 0)} {
                fill_box via2 [expr {$x-$fw}] [expr {$y0+0.1}] [expr {$x+$fw}] [expr {$y1-0.1}]
            }
        }
        incr i
    }
    # M2's bands are slotted: a metal-2 finger on each strip, joined by a bar at the outer end.
    # A whole band over the other net's metal-1 strips gave 15 fF drain to source a unit, against 9 fF.
    if {$fw > 0 && !$plates} {
        set strips [geo $kind strips]
        fill_box metal2 [expr {[lindex $strips 0]-$fw}] [expr {$band_top-0.6}] [expr {[lindex $strips end-1]+$fw}] $band_top
        fill_box metal2 [expr {[lindex $strips 1]-$fw}] -$band_top [expr {[lindex $strips end]+$fw}] [expr {0.6-$band_top}]
    } elseif {$fw == 0} {
        fill_box metal2 -$bx 0.3 $bx $band_top
        fill_box metal2 -$bx -$band_top $bx -0.3
    }

    # tap ring to metal 2, top and bottom
    set rx [geo $kind ring_x]
    set ry [geo $kind ring]
    foreach y [list $ry [expr {-$ry}]] {
        fill_box metal1 [expr {-$rx-0.06}] [expr {$y-0.16}] [expr {$rx+0.06}] [expr {$y+0.16}]
        fill_box via1 -$rx [expr {$y-0.13}] $rx [expr {$y+0.13}]
    }
}

unit_cell rb_core_m1u m1 sky130_fd_pr__nfet_01v8 $m1_gen
unit_cell rb_core_m2u m2 sky130_fd_pr__nfet_g5v0d10v5 $m2_gen

load rb_core_mim
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $mim_side l $mim_side]]

foreach {name len} [list rb_core_rbal $r_balance rb_core_rhold $r_hold] {
    load $name
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge \
        [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list l $len viagb 90]]
}

# ARRAY OF UNITS
# Places the units with their centres from (x0, y0) and paints the row bars: gate bars from
# gate_left, tap-ring bars from ring_left to ring_right. Returns the column and row centres.
proc unit_array {kind cell cols rows x0 y0 gate_left ring_left ring_right} {
    set px [pitch_x $kind]
    set py [pitch_y $kind]
    set hw [geo $kind hw]
    set gm [geo $kind gate_m2]
    set ry [geo $kind ring]
    set xs {}
    set ys {}
    for {set c 0} {$c < $cols} {incr c} {lappend xs [expr {$x0 + $c*$px}]}
    for {set r 0} {$r < $rows} {incr r} {lappend ys [expr {$y0 + $r*$py}]}
    set right [expr {[lindex $xs end] + $px/2}]
    foreach y $ys {
        foreach x $xs {put_cell $cell $x $y}
        fill_box metal2 $gate_left [expr {$y+$hw-$gm}] $right [expr {$y+$hw+0.46}]
        fill_box metal2 $gate_left [expr {$y-$hw-0.46}] $right [expr {$y-$hw+$gm}]
        fill_box metal2 $ring_left [expr {$y+$ry-0.13}] $ring_right [expr {$y+$py-$ry+0.13}]
        fill_box metal2 $ring_left [expr {$y-$py+$ry-0.13}] $ring_right [expr {$y-$ry+0.13}]
    }
    return [list $xs $ys]
}

# Vertical strap over one side of a column: side -1 (drain band) or 1 (source band).
proc strap {kind layer x side y0 y1} {
    set a [expr {$x + $side*[geo $kind strap_in]}]
    set b [expr {$x + $side*[geo $kind strap_out]}]
    fill_box $layer [expr {min($a,$b)}] $y0 [expr {max($a,$b)}] $y1
}

# Vias from a unit's band up to the strap above it. Where the band is slotted, via2 and via3 sit on
# the fingers only, and metal 3 stays off the other net's strips.
proc band_via {kind x side yc band {layer via2}} {
    set hw [geo $kind hw]
    set top [expr {$hw - [geo $kind gate_m2] - 0.3}]
    set a [expr {$x + $side*([geo $kind strap_in] + 0.1)}]
    set b [expr {$x + $side*(min([geo $kind strap_out], [geo $kind band_x]) - 0.1)}]
    set lo [expr {min($a,$b)}]
    set hi [expr {max($a,$b)}]
    set spans [list $lo $hi]
    set fw [expr {[geo $kind finger]/2}]
    if {$fw > 0 && $layer in {via2 via3}} {
        set spans {}
        set parity [expr {$band eq "drain" ? 0 : 1}]
        set i 0
        foreach s [geo $kind strips] {
            set f0 [expr {max($x+$s-$fw, $lo)}]
            set f1 [expr {min($x+$s+$fw, $hi)}]
            if {$i % 2 == $parity && $f1 - $f0 >= 0.32} {lappend spans $f0 $f1}
            incr i
        }
    }
    foreach {f0 f1} $spans {
        if {$band eq "drain"} {
            fill_box $layer $f0 [expr {$yc+0.4}] $f1 [expr {$yc+$top-0.1}]
        } else {
            fill_box $layer $f0 [expr {$yc-$top+0.1}] $f1 [expr {$yc-0.4}]
        }
    }
}

proc ring_via {kind x side yc {ends {1 -1}}} {
    set half [expr {[pitch_y $kind]/2}]
    set a [expr {$x + $side*([geo $kind strap_in] + 0.1)}]
    set b [expr {$x + $side*([geo $kind strap_out] - 0.1)}]
    foreach end $ends {
        set y [expr {$yc + $end*$half}]
        fill_box via2 [expr {min($a,$b)}] [expr {$y-0.3}] [expr {max($a,$b)}] [expr {$y+0.3}]
    }
}

# Metal-3 gate strip left of an array, with via2 onto every row's gate bars.
proc gate_strip {kind x0 x1 ys} {
    set hw [geo $kind hw]
    set gm [geo $kind gate_m2]
    fill_box metal3 $x0 [expr {[lindex $ys 0] - $hw - 0.46}] $x1 [expr {[lindex $ys end] + $hw + 0.46}]
    foreach y $ys {
        fill_box via2 [expr {$x0+0.1}] [expr {$y+$hw-$gm+0.1}] [expr {$x1-0.1}] [expr {$y+$hw+0.36}]
        fill_box via2 [expr {$x0+0.1}] [expr {$y-$hw-0.36}] [expr {$x1-0.1}] [expr {$y-$hw+$gm-0.1}]
    }
}

# Array whose sources go to the vss bus and whose drains run up on metal 3 to drain_top, with its
# gate strip on metal 3 from gate_x0 to gate_x1. Used for M1 and for the drain-bank switch.
# Plates take a single row, because the straps pass over the unit. The top ring bar then has no via
# of its own, and it reaches vss through the units' rings.
proc switch_array {kind cell cols rows x0 y0 gate_x0 gate_x1 drain_top} {
    set px [pitch_x $kind]
    set py [pitch_y $kind]
    lassign [unit_array $kind $cell $cols $rows $x0 $y0 $gate_x0 \
        [expr {$x0 - $px/2}] [expr {$x0 + ($cols - 0.5)*$px}]] xs ys
    set ring_hi [expr {[lindex $ys end] + $py/2 + 0.4}]
    set plates [geo $kind plates]
    set edge [geo $kind strap_out]
    set ring_ends [expr {[llength $plates] ? "-1" : "1 -1"}]

    # strap ends: metal 3 to the outer plates, metal 4 to the inner ones
    if {[llength $plates]} {
        set yc [lindex $ys 0]
        set drain_bottoms {}
        set source_tops {}
        foreach {net y0 y1} $plates {
            if {$net eq "drain"} {lappend drain_bottoms $y0} else {lappend source_tops $y1}
        }
        set d_m3 [expr {$yc + [tcl::mathfunc::max {*}$drain_bottoms]}]
        set d_m4 [expr {$yc + [tcl::mathfunc::min {*}$drain_bottoms]}]
        set s_m3 [expr {$yc + [tcl::mathfunc::min {*}$source_tops]}]
        set s_m4 [expr {$yc + [tcl::mathfunc::max {*}$source_tops]}]
    }

    foreach x $xs {
        if {[llength $plates]} {
            strap $kind metal3 $x -1 $d_m3 $drain_top
            strap $kind metal3 $x 1 1.0 $s_m3
            strap $kind metal4 $x -1 $d_m4 $drain_top
            strap $kind metal4 $x 1 1.0 $s_m4
            foreach {net y0 y1} $plates {
                set side [expr {$net eq "drain" ? -1 : 1}]
                set a [expr {$x + $side*([geo $kind strap_in] + 0.1)}]
                set b [expr {$x + $side*([geo $kind strap_out] - 0.1)}]
                fill_box metal3 [expr {$x-$edge}] [expr {$yc+$y0}] [expr {$x+$edge}] [expr {$yc+$y1}]
                fill_box via3 [expr {min($a,$b)}] [expr {$yc+$y0+0.1}] [expr {max($a,$b)}] [expr {$yc+$y1-0.1}]
            }
        } else {
            strap $kind metal3 $x -1 [expr {[lindex $ys 0] + 0.3}] $drain_top
            strap $kind metal3 $x 1 1.0 $ring_hi
        }
        foreach y $ys {
            if {![llength $plates]} {
                band_via $kind $x -1 $y drain
                band_via $kind $x 1 $y source
            }
            ring_via $kind $x 1 $y $ring_ends
        }
    }

    gate_strip $kind $gate_x0 $gate_x1 $ys
    return [list $xs $ys]
}

# TOP CELL
load rb_core
box values 0 0 0 0

set w2 [expr {$m2_cols*[pitch_x m2]}]
set w1 [expr {$m1_cols*[pitch_x m1]}]
set vss_top 6.0
set m1_y0 [expr {$vss_top + 1.0 + [pitch_y m1]/2}]
set m1_top [expr {$m1_y0 + ($m1_rows - 0.5)*[pitch_y m1]}]
set mid_bot [expr {$m1_top + 0.8}]
set mid_top [expr {$mid_bot + 6.0}]
set m2_bot [expr {$mid_top + 1.0}]
set m2_y0 [expr {$m2_bot + [pitch_y m2]/2}]
set m2_top [expr {$m2_bot + $m2_rows*[pitch_y m2]}]
set gate_x0 -4.0
set gate_x1 -1.0

# M2, CASCODE
# Drain straps are on metal 5 and mid straps on metal 4, side by side, so that neither lies over the
# other net's strap or band. With both on metal 3 across the opposite bands, about 0.9 pF of the
# drain-mid coupling lay outside the units.
set vss_m2_x0 [expr {$w2 + 0.6}]
set vss_m2_x1 [expr {$w2 + 3.9}]
lassign [unit_array m2 rb_core_m2u $m2_cols $m2_rows [expr {[pitch_x m2]/2}] $m2_y0 \
    $gate_x0 0 $vss_m2_x1] m2_xs m2_ys
set d_lo [expr {[lindex $m2_ys 0] + 0.3}]
set s_hi [expr {[lindex $m2_ys end] - 0.3}]
set top_hi [expr {$m2_top + 4.0}]
set bus_lo [expr {[lindex $m2_ys end] + 0.3}]      ;# drain bus over the top row's drain half
set band_top [expr {[geo m2 hw] - [geo m2 gate_m2] - 0.3}]
set v4_lo [expr {0.3 - [geo m2 strap_out]}]        ;# metal 5 encloses via4 by 0.12 or more
set v4_hi [expr {-0.2 - [geo m2 strap_in]}]
foreach x $m2_xs {
    strap m2 metal5 $x -1 $d_lo $top_hi
    strap m2 metal4 $x 1 $mid_bot $s_hi
    foreach y $m2_ys {
        band_via m2 $x -1 $y drain
        band_via m2 $x -1 $y drain via3
        band_via m2 $x -1 $y drain metal4
        fill_box via4 [expr {$x+$v4_lo}] [expr {$y+0.5}] [expr {$x+$v4_hi}] [expr {$y+$band_top-0.2}]
        band_via m2 $x 1 $y source
        band_via m2 $x 1 $y source via3
    }
    fill_box via4 [expr {$x+$v4_lo}] [expr {$bus_lo+0.2}] [expr {$x+$v4_hi}] [expr {$top_hi-0.3}]
}

# drain bus
# It spans the top row's drain half as well as the strip above the array, 15 um in all. Fed at its
# middle pin, 3.5 um of metal 4 carried 11.8 mA/um DC at tt against a 6.8 rating.
fill_box metal4 0 $bus_lo [expr {$w2 + 5.0}] $top_hi

# vss strap right of the array
fill_box metal3 $vss_m2_x0 1.0 $vss_m2_x1 [expr {[lindex $m2_ys end] + [pitch_y m2]/2 + 0.4}]
foreach y $m2_ys {
    ring_via m2 [expr {$vss_m2_x0 - [geo m2 strap_in]}] 1 $y
}
gate_strip m2 $gate_x0 $gate_x1 $m2_ys

# M1, SWITCH
set m1_x0 [expr {($w2 - $w1)/2 + [pitch_x m1]/2}]
lassign [switch_array m1 rb_core_m1u $m1_cols $m1_rows $m1_x0 $m1_y0 $gate_x0 $gate_x1 $mid_top] m1_xs m1_ys

# MID BUS
fill_box metal3 0 $mid_bot $w2 $mid_top
fill_box metal4 0 $mid_bot $w2 $mid_top
foreach {a b} [list 0.2 [expr {$w2/2-1.2}] [expr {$w2/2+1.2}] [expr {$w2-0.2}]] {
    fill_box via3 $a [expr {$mid_bot+0.2}] $b [expr {$mid_top-0.2}]
}

# DRAIN BANK
# MIM geometry from the generator, from the cell's origin: the bottom plate (metal 3) reaches side/2 +
# 0.93 across and side/2 + 0.2 up and down, the top plate's metal 4 runs from -(side/2 + 0.535) to side/2
# - 0.925, and the bottom plate's metal-4 strip from side/2 + 0.43 to side/2 + 0.91. Each stack position
# is a column of db_units units hanging from the top of the array, joined across the 1.6-um gaps on
# both plates over their whole width.
set rx_hold [expr {$w2 + 6.5}]
set rx_2 [expr {$w2 + 9.5}]
set rx_1 [expr {$w2 + 12.5}]
set dbm_x0 [expr {$w2 + 14.2}]
set dbm_x1 [expr {$w2 + 15.0}]
set plate [expr {$mim_side/2.0 + 0.93}]
set cd1_x [expr {$w2 + 16.0 + $plate}]
set cd2_x [expr {$cd1_x + 2*$plate + 3.2}]
set cd_y [expr {$m2_top - $mim_side/2.0 - 0.2}]
set cd_half [expr {$mim_side/2.0 - 0.195}]
set mim_pitch [expr {$mim_side + 2.0}]
set cd_ys {}
for {set u 0} {$u < $db_units} {incr u} {lappend cd_ys [expr {$cd_y - $u*$mim_pitch}]}
set cd_low [lindex $cd_ys end]
set stack_bot [expr {$cd_low - $mim_side/2.0 - 0.2}]
foreach y $cd_ys {
    put_cell rb_core_mim $cd1_x $y
    put_cell rb_core_mim $cd2_x $y
}
foreach x [list $cd1_x $cd2_x] {
    foreach upper [lrange $cd_ys 0 end-1] lower [lrange $cd_ys 1 end] {
        set lo [expr {$lower + $mim_side/2.0 - 0.5}]
        set hi [expr {$upper - $mim_side/2.0 + 0.5}]
        fill_box metal3 [expr {$x - $plate}] $lo [expr {$x + $plate}] $hi
        fill_box metal4 [expr {$x - $mim_side/2.0 - 0.535}] $lo [expr {$x + $mim_side/2.0 - 0.925}] $hi
        fill_box metal4 [expr {$x + $mim_side/2.0 + 0.43}] $lo [expr {$x + $mim_side/2.0 + 0.91}] $hi
    }
}

# drain to cd1's top plates and up to the drain bus, cd1's bottom plates to cd2's top plates
fill_box metal4 [expr {$w2 + 0.1}] [expr {$cd_y-$cd_half}] [expr {$cd1_x - $mim_side/2.0 + 2.0}] [expr {$cd_y+$cd_half}]
fill_box metal4 [expr {$w2 + 0.1}] [expr {$cd_y+$cd_half-1.0}] [expr {$w2 + 5.0}] $top_hi
fill_box metal4 [expr {$cd1_x + $mim_side/2.0 + 0.43}] [expr {$cd_low-$cd_half}] [expr {$cd2_x - $mim_side/2.0 + 2.0}] [expr {$cd_y+$cd_half}]

# balancing and hold resistors, tops level with the array
set r_top $m2_top
foreach {x len cell} [list $rx_hold $r_hold rb_core_rhold $rx_2 $r_balance rb_core_rbal $rx_1 $r_balance rb_core_rbal] {
    set yc [expr {$r_top - $len/2.0 - 2.73}]
    put_cell $cell $x $yc
    dict set term $x top [expr {$yc + $len/2.0 + 1.0}]
    dict set term $x bot [expr {$yc - $len/2.0 - 1.0}]
    dict set term $x ring [expr {$yc - $len/2.0 - 2.645}]
    set t [dict get $term $x top]
    set b [dict get $term $x bot]
    foreach y [list $t $b] {
        if {$cell eq "rb_core_rhold" && $y == $b} continue
        fill_box metal1 [expr {$x-0.13}] [expr {$y-0.36}] [expr {$x+0.13}] [expr {$y+0.36}]
        fill_box via1 [expr {$x-0.13}] [expr {$y-0.3}] [expr {$x+0.13}] [expr {$y+0.3}]
    }

    # ring to the vss bus
    set ring [dict get $term $x ring]
    fill_box metal1 [expr {$x-0.5}] 2.0 [expr {$x+0.5}] [expr {$ring+0.115}]
    fill_box metal2 [expr {$x-0.5}] 2.4 [expr {$x+0.5}] 5.6
    fill_box via1 [expr {$x-0.4}] 2.5 [expr {$x+0.4}] 5.5
    fill_box via2 [expr {$x-0.4}] 2.5 [expr {$x+0.4}] 5.5
}

# hold resistor: bottom to its ring, top to db
set b [dict get $term $rx_hold bot]
fill_box metal1 [expr {$rx_hold-0.125}] [dict get $term $rx_hold ring] [expr {$rx_hold+0.125}] $b
set t [dict get $term $rx_2 top]
fill_box metal2 [expr {$rx_hold-0.3}] [expr {$t-0.3}] [expr {$rx_2+1.1}] [expr {$t+0.3}]
fill_box metal2 [expr {$rx_2+0.5}] [expr {$t-0.3}] [expr {$rx_2+1.1}] [expr {$m2_top+1.7}]
fill_box metal2 [expr {$rx_2+0.5}] [expr {$m2_top+1.1}] [expr {$cd2_x+1.0}] [expr {$m2_top+1.7}]
fill_box metal3 [expr {$cd2_x-1.0}] [expr {$m2_top-1.0}] [expr {$cd2_x+1.0}] [expr {$m2_top+1.7}]
fill_box via2 [expr {$cd2_x-0.9}] [expr {$m2_top+1.2}] [expr {$cd2_x+0.9}] [expr {$m2_top+1.6}]
pin_label db metal2 [expr {($rx_2 + $cd2_x)/2}] [expr {$m2_top+1.4}]

# balancing resistors: bottoms to dbm, rd1's top to the drain
set b [dict get $term $rx_2 bot]
fill_box metal2 [expr {$rx_2-0.3}] [expr {$b-0.3}] $dbm_x1 [expr {$b+0.3}]
fill_box metal2 $dbm_x0 [expr {$b-0.3}] $dbm_x1 [expr {$cd_y+0.4}]
fill_box metal3 $dbm_x0 [expr {$cd_y-0.4}] [expr {$cd1_x - $plate + 1.0}] [expr {$cd_y+0.4}]
fill_box via2 [expr {$dbm_x0+0.1}] [expr {$cd_y-0.3}] [expr {$dbm_x1-0.1}] [expr {$cd_y+0.3}]
pin_label dbm metal2 [expr {($dbm_x0+$dbm_x1)/2}] [expr {$cd_y - 20.0}]
set t [dict get $term $rx_1 top]
fill_box via2 [expr {$rx_1-0.2}] [expr {$t-0.3}] [expr {$rx_1+0.2}] [expr {$t+0.3}]
fill_box via3 [expr {$rx_1-0.2}] [expr {$t-0.3}] [expr {$rx_1+0.2}] [expr {$t+0.3}]
fill_box metal3 [expr {$rx_1-0.35}] [expr {$t-0.45}] [expr {$rx_1+0.35}] [expr {$t+0.45}]
fill_box metal2 [expr {$rx_1-0.3}] [expr {$t-0.4}] [expr {$rx_1+0.3}] [expr {$t+0.4}]

# BANK SWITCH
# One block of db_rows rows of four under cd2, its drains up into cd2's bottom plate. Where that is too
# tall for the space under the MIMs, the rows go into blocks side by side from the resistors on, with a
# db bus on metal 3 above them and a gd bar on metal 4 across their gate strips. The bus stays 1.5 um
# under cd1's bottom plates, because capm.11 keeps a MIM 1.34 um from metal 3 of another net.
set px [pitch_x m2]
set py [pitch_y m2]
set db_w [expr {$db_cols*$px}]
set floor [expr {$vss_top + 1.5}]
for {set blocks 1} {1} {incr blocks} {
    set block_rows [expr {($db_rows + $blocks - 1)/$blocks}]
    set db_top [expr {$stack_bot - ($blocks > 1 ? 5.5 : 4.0)}]
    if {$db_top - $block_rows*$py >= $floor} break
    if {$block_rows == 1} {
        error "rb_core.tcl: no room for a row of the bank switch under $db_units MIM units"
    }
}
if {$blocks == 1} {
    set gd_x0s [list [expr {$cd2_x - $db_w/2 - 3.6}]]
    set drain_top [expr {$cd_low - $mim_side/2.0 + 1.0}]
} else {
    set gd_x0s {}
    for {set b 0} {$b < $blocks} {incr b} {lappend gd_x0s [expr {$w2 + 16.0 + $b*($db_w + 4.2)}]}
    set drain_top [expr {$db_top + 3.8}]
}
set db_ys {}
set left $db_rows
foreach gd_x0 $gd_x0s {
    set rows [expr {min($block_rows, $left)}]
    incr left -$rows
    set x0 [expr {$gd_x0 + 3.6 + $px/2}]
    lassign [switch_array m2 rb_core_m2u $db_cols $rows $x0 [expr {$db_top - ($rows - 0.5)*$py}] \
        $gd_x0 [expr {$gd_x0 + 3.0}] $drain_top] xs ys
    if {![llength $db_ys]} {
        set db_ys $ys
        set db_left [expr {$x0 - $px/2}]
    }
}
set db_right [expr {$x0 + ($db_cols - 0.5)*$px}]
set gd_x0 [lindex $gd_x0s 0]
set gd_x1 [expr {$gd_x0 + 3.0}]

if {$blocks > 1} {
    fill_box metal3 $db_left [expr {$db_top + 1.0}] $db_right [expr {$db_top + 4.0}]
    fill_box metal3 [expr {$cd2_x - $plate}] [expr {$db_top + 3.5}] [expr {$cd2_x + $plate}] [expr {$stack_bot + 0.5}]
    set gd_y [expr {$db_top - $py/2}]
    fill_box metal4 $gd_x0 [expr {$gd_y - 0.5}] [expr {[lindex $gd_x0s end] + 3.0}] [expr {$gd_y + 0.5}]
    foreach x $gd_x0s {
        fill_box via3 [expr {$x + 0.2}] [expr {$gd_y - 0.3}] [expr {$x + 2.8}] [expr {$gd_y + 0.3}]
    }
}

# VSS BUS
set right [expr {$db_right + 2.0}]
fill_box metal3 $gate_x0 0 $right $vss_top
fill_box metal4 $gate_x0 0 $right $vss_top
foreach {a b} [list [expr {$gate_x0+0.2}] [expr {$w2/2-1.2}] [expr {$w2/2+1.2}] [expr {$right-0.2}]] {
    fill_box via3 $a 0.2 $b [expr {$vss_top-0.2}]
}

# PORTS AND PROBED NETS
pin_label drain metal4 [expr {$w2/2}] [expr {$m2_top + 2.25}] 1
pin_label gsw metal3 [expr {($gate_x0+$gate_x1)/2}] [lindex $m1_ys 0] 1
pin_label vcas metal3 [expr {($gate_x0+$gate_x1)/2}] [expr {($m2_bot+$m2_top)/2}] 1
pin_label gd metal3 [expr {($gd_x0+$gd_x1)/2}] [expr {([lindex $db_ys 0]+[lindex $db_ys end])/2}] 1
pin_label vss metal3 [expr {$w2/2}] [expr {$vss_top/2}] 1
pin_label mid metal3 [expr {$w2/2}] [expr {($mid_bot+$mid_top)/2}]

file mkdir [file dirname $out]
gds write $out
quit -noprompt
