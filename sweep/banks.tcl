# banks.tcl: sizes the band banks from the A/B sweep's picks and writes the text of spice/rb_banks.spice.
# Sourced by sweep/ab_sweep.tcl (make sweep); not run by CI.
#
# The sweep finds, per band, a series capacitance C0 (the whole capacitance across x-o) and an extra
# shunt capacitance cdb at the drain. The banks realise the change between the bands:
#   load bank (rb_lbank, across C0):  C0_fixed + Clb_off = C0(band 0),  C0_fixed + Clb_on = C0(band 1)
#   drain bank (in rb_core):          Cdb_on - Cdb_off = cdb(band 1) - cdb(band 0)
# The on and off capacitances of each bank at its reference size come from a small-signal probe of the
# real block at the band's frequency (one ngspice session with the kit at tt).
#  - Load bank: its two stacked switches are fixed (rb_lbank); its capacitor Cb (three MIMs of side
#    lb_c_w) is sized. With Coff the off switches' series capacitance (from the probe: off = Cb*Coff/
#    (Cb+Coff)), the change on-off = Cb^2/(Cb+Coff) is solved for Cb; the off share k = Cb/(Cb+Coff)
#    that follows is recorded (the off switches take k of the x-o voltage).
#  - Drain bank: the same: its switch is fixed (in rb_core), its two-MIM stack (side db_c_w) is sized so
#    that its on-off change is the sweep's change cdb(band 1) - cdb(band 0). Its own on and off values
#    are the core's drain capacitance with the bank at its reference size less that with a negligible
#    bank. Its off capacitance in band 0 is not free: the record says what it adds against the band-0
#    pick, and the confirmation run with the real banks (runs/) shows its effect.

namespace eval banks {
    # reference sizes: load bank, three MIMs of lb_c um square; drain bank, two MIMs of db_c um square;
    # db_none, the drain bank's MIMs made negligible (2 um square)
    variable unit {lb_c 44 db_c 20 db_none 2}
}

# One ngspice session with the kit at tt: small-signal capacitance (and resistance) of each bank state.
proc banks::probe {} {
    global root kitlib
    variable unit
    set dir [file join $root build sweep banks]
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $f
    set d "* bank probe (written by sweep/banks.tcl)\n.lib $kitlib tt\n.temp 27\n.param vdd=1.8\n"
    foreach block {rb_core rb_bias rb_lbank} {
        append d ".include [file join $root spice $block.spice]\n"
    }
    append d ".param lb_c_w = [dict get $unit lb_c]\n"
    append d ".param db_c_w = [dict get $unit db_c]\n"
    append d "vdrv vdrv 0 {vdd}\nvgl gl 0 0\nvgd gd 0 0\nvgs gsw 0 0\n"
    # load bank between x and o: o at its DC level (rb_lbank biases it to VDRV when off, 0 V when on),
    # the small signal across x-o
    append d "vo o 0 dc 0\nvx x o dc 0 ac 1\nxlb x o gl vdrv 0 rb_lbank\n"
    # drain bank: the core's drain at its DC level (VPA 1.5 V), switch off
    append d "vd d 0 dc 1.5 ac 1\nxbias vdrv vcas 0 rb_bias\nxcore d gsw vcas gd 0 rb_core\n"
    append d ".control\nset num_threads=1\n"
    foreach size [list [dict get $unit db_c] [dict get $unit db_none]] tag {ref none} {
        append d "alterparam db_c_w = $size\nreset\n"
        foreach state {off on} level {0 1.8} {
            foreach fc {2.4e9 1.95e9} {
                append d "alter vgl dc=$level\nalter vgd dc=$level\nalter vo dc=[expr {1.8 - $level}]\nac lin 1 $fc $fc\n"
                append d "let zl = 1/(-i(vx))\nlet zd = 1/(-i(vd))\n"
                append d "let cl = -1/(2*pi*$fc*imag(zl))\nlet rl = real(zl)\n"
                append d "let cd = -1/(2*pi*$fc*imag(zd))\nlet rd = real(zd)\n"
                append d "echo \"BANK $tag $state $fc \$&cl \$&rl \$&cd \$&rd\"\ndestroy all\n"
            }
        }
    }
    append d ".endc\n.end\n"
    set f [open [file join $dir probe.sp] w]
    puts -nonewline $f $d
    close $f
    set rc [catch {exec ngspice -b [file join $dir probe.sp] > [file join $dir probe.log] 2>@1}]
    set f [open [file join $dir probe.log]]
    set lines [split [read $f] \n]
    close $f
    set out [dict create]
    foreach l $lines {
        if {[regexp {^BANK (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $l -> tag st fc cl rl cd rd]} {
            foreach v [list $cl $rl $cd $rd] {
                if {![string is double -strict $v]} { error "banks: the probe printed '$l'" }
            }
            dict set out $tag $st $fc [dict create cl $cl rl $rl cd $cd rd $rd]
        }
    }
    if {[llength [dict keys $out]] != 2 || [llength [dict keys [dict get $out none]]] != 2} {
        error "banks: the bank probe gave no answer (see $dir/probe.log)"
    }
    return $out
}

# pick0, pick1: dicts with c0 and cdb of band 0 (2.4 GHz) and band 1 (1.95 GHz). Returns the file text.
proc banks::realise {pick0 pick1 h} {
    variable unit
    set p [probe]
    # the load bank at its own band: off in band 0 (2.4 GHz), on in band 1 (1.95 GHz)
    set lb_off [dict get $p ref off 2.4e9 cl]
    set lb_on [dict get $p ref on 1.95e9 cl]
    set lb_ron [dict get $p ref on 1.95e9 rl]
    # the drain bank's own values: the core's drain capacitance with it, less that without it
    set d_off [expr {[dict get $p ref off 2.4e9 cd] - [dict get $p none off 2.4e9 cd]}]
    set d_on [expr {[dict get $p ref on 1.95e9 cd] - [dict get $p none on 1.95e9 cd]}]
    set dlb [expr {[dict get $pick1 c0] - [dict get $pick0 c0]}]
    set ddb [expr {[dict get $pick1 cdb] - [dict get $pick0 cdb]}]
    if {$dlb <= 0} { error "banks: band 1 needs no more C0 than band 0 ($dlb F): no load bank fits" }
    # load bank: Coff of the stacked off switches from the probe, then Cb for the change
    set cb_ref $lb_on
    if {$lb_off >= $cb_ref} { error "banks: the load bank's off capacitance ($lb_off F) is not below its on value" }
    set coff [expr {$lb_off * $cb_ref / ($cb_ref - $lb_off)}]
    set cb [expr {($dlb + sqrt($dlb * $dlb + 4 * $dlb * $coff)) / 2}]
    set k [expr {$cb / ($cb + $coff)}]
    set lb_off_new [expr {$cb * $coff / ($cb + $coff)}]
    set c0_fixed [expr {[dict get $pick0 c0] - $lb_off_new}]
    if {$c0_fixed <= 0} {
        error [format "banks: the load bank's off share leaves no room for C0 (fixed C0 %.3g F) for the\
            change %.3g F" $c0_fixed $dlb]
    }
    set s_lb [expr {$cb / $cb_ref}]
    # drain bank: the same solution for its stack
    if {$d_off >= $d_on || $d_off <= 0} { error "banks: the drain bank's probe is not sound: off $d_off F, on $d_on F" }
    set dcoff [expr {$d_off * $d_on / ($d_on - $d_off)}]
    if {$ddb <= 0} {
        set cst [expr {$d_on * pow(5.0 / [dict get $unit db_c], 2)}]
        set note "band 1 needs no more drain capacitance than band 0: the stack is kept at 5 um MIMs"
    } else {
        set cst [expr {($ddb + sqrt($ddb * $ddb + 4 * $ddb * $dcoff)) / 2}]
        set note "its change between the bands is [format %.3g $ddb] F"
    }
    set db_off_new [expr {$cst * $dcoff / ($cst + $dcoff)}]
    set lb_c [expr {[dict get $unit lb_c] * sqrt($s_lb)}]
    set db_c [expr {[dict get $unit db_c] * sqrt($cst / $d_on)}]
    set t "* spice/rb_banks.spice: GENERATED by sweep/ab_sweep.tcl (make sweep) with sweep/banks.tcl; do not edit.\n"
    append t "* The band banks and the fixed C0 that realise the A/B sweep's picks (H = $h):\n"
    foreach b {0 1} pick [list $pick0 $pick1] {
        append t [format "*   band %d: A = %s, B = %s, C0 = %.4g F, extra drain capacitance %.4g F\n" \
            $b [dict get $pick A] [dict get $pick B] [dict get $pick c0] [dict get $pick cdb]]
    }
    append t [format "* Load bank probe with MIMs of %s um (tt, small signal): off %.4g F at 2.4 GHz, on %.4g F\
        with %.3g ohm at 1.95 GHz; off switches %.4g F in series.\n" [dict get $unit lb_c] $lb_off $lb_on $lb_ron $coff]
    append t [format "* Load bank sized: Cb %.4g F (MIM area x %.3f), off %.4g F, k = Cb/(Cb+Coff) = %.3f.\n" \
        $cb $s_lb $lb_off_new $k]
    append t [format "* Drain bank probe with MIMs of %s um (the core's drain at 1.5 V, bank less no bank): off %.4g F,\
        on %.4g F; off switch %.4g F.\n" [dict get $unit db_c] $d_off $d_on $dcoff]
    append t [format "* Drain bank sized: stack %.4g F on, %.4g F off (band 0 pick wanted %.4g F); %s.\n" \
        $cst $db_off_new [dict get $pick0 cdb] $note]
    append t [format "* Fixed C0 = C0(band 0) less the sized load bank's off capacitance = %.4g F.\n" $c0_fixed]
    append t [format ".param rb_c0 = %.4g\n" $c0_fixed]
    append t [format ".param lb_c_w = %.2f\n" $lb_c]
    append t [format ".param db_c_w = %.2f\n" $db_c]
    return $t
}
