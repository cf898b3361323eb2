namespace eval ::blocks {
    # the project's root (this file is in benches/)
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable carriers {0 2.4e9 1 1.95e9}
    # the lines that the kit's models need in ngspice's start-up file (kit notes)
    variable init_lines {
        {set num_threads=1} {set ng_nomodcheck} {set norefvalue} {set numdgt=10} {set ngbehavior=hsa}
    }
    # lines of an ngspice log that void its results
    variable error_re {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit}
    # rb_lbank's bias of x (its terminal b) is glb = NOT gl: VDRV when off (band 0), 0 V when on
    # cells that the bench lists (their copies in a deck are dropped, as signoff does)
    variable cells {rb_core rb_driver rb_bias rb_lbank rb_bankdrv}
    # extracted cells: hierarchical probes below their instances are flattened, as signoff does
    variable extracted {rb_core}
    # M1's gate steps for M1's gate law, temperature step for the temperature law
    variable gate_steps {0.85 0.7}
    # vcas lowered by this (V) for the cascode's gate law
    variable vc_step 0.1
    variable temp_step 30.0
    # drain voltages of the junction law (0 V gives the middle node's step below M2's threshold)
    variable cv_law {2.0 3.25 4.5}
}

# ngspice's start-up file: signoff's (SPICE_USERINIT_DIR) when it holds the kit's lines, else our own
proc ::blocks::spiceinit {dir} {
    variable init_lines
    if {[info exists ::env(SPICE_USERINIT_DIR)]} {
        set file [file join $::env(SPICE_USERINIT_DIR) .spiceinit]
        if {[file readable $file]} {
            set f [open $file]
            set have [split [read $f] \n]
            close $f
            set missing [lmap line $init_lines {
                expr {[lsearch -exact $have $line] >= 0 ? [continue] : $line}
            }]
            if {![llength $missing]} return
        }
    }
    set f [open [file join $dir .spiceinit] w]
    puts $f [join $init_lines \n]
    close $f
    set ::env(SPICE_USERINIT_DIR) [file normalize $dir]
}

proc ::blocks::read_file {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc ::blocks::write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Run one deck in its own folder: start writes it and starts ngspice (several may run at once), finish
# waits for it and returns the log's "name = number" values. Any error line, a non-zero exit, or a
# missing or non-numeric required value is an error.
proc ::blocks::start {folder name deck} {
    file mkdir $folder
    write_file [file join $folder $name.sp] $deck
    return [open "|sh -c {cd '$folder' && exec stdbuf -oL ngspice -b '$name.sp' > '$name.log' 2>&1}" r]
}

proc ::blocks::finish {channel folder name required} {
    variable error_re
    set rc [catch {close $channel} message]
    set log [file join $folder $name.log]
    set text [read_file $log]
    set errors {}
    foreach line [split $text \n] {
        if {[regexp $error_re $line]} { lappend errors [string trim $line] }
    }
    if {[llength $errors]} {
        return -code error "ngspice ($name): [join [lrange $errors 0 1] {; }]; see $log"
    }
    if {$rc} {
        return -code error "ngspice ($name) ended with an error ($message); see $log"
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(\s|$)} $line -> key value]} {
            dict set values [string tolower $key] $value
        }
    }
    foreach key $required {
        if {![dict exists $values $key]} {
            return -code error "ngspice ($name) printed no $key (a failed measure?); see $log"
        }
        set value [dict get $values $key]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            return -code error "ngspice ($name) printed $key = $value, not a number; see $log"
        }
    }
    return $values
}

proc ::blocks::ngspice {folder name deck required} {
    return [finish [start $folder $name $deck] $folder $name $required]
}

# The switch-path metal that rb_top carries outside the extraction goes into every core deck too.
proc ::blocks::head {header netlist title} {
    lassign [trunk] rtd rts
    return "* $title\n.include \"$header\"\n.include \"$netlist\"\n.param rtd=$rtd rts=$rts\n"
}

proc ::blocks::trunk {} {
    variable root
    set f [open [file join $root spice rb_top.spice]]
    set text [read $f]
    close $f
    if {![regexp -line {^rtd drain dcore (\S+)$} $text -> rtd] || ![regexp -line {^rts score vss (\S+)$} $text -> rts]} {
        error "spice/rb_top.spice has no rtd or rts trunk resistor"
    }
    return [list $rtd $rts]
}

proc ::blocks::num {value} {
    return [format %.6g $value]
}

# RB_CORE: on-resistance at 0.1 V and currents at 1.5 and 3.0 V with M1's gate at VDRV (vcas from
# rb_bias), each with the middle node's voltage; again with M1's gate at 0.85 and 0.7 VDRV, with vcas
# lowered by 0.1 V, and at the corner's temperature + 30 K. Switch off (100 MHz): the drain's capacitance
# at 0 V and at the junction law's three voltages, drain bank off (gd 0) and on; the drain-to-vcas
# capacitance (M2's gate current) and the middle node's share of the drain's swing. rb_bias alone: its
# output resistance and capacitance.
proc ::blocks::core_deck {header netlist vdd temp} {
    variable gate_steps
    variable temp_step
    variable vc_step
    variable cv_law
    set thot [num [expr {$temp + $temp_step}]]
    set d [head $header $netlist "bench model, block run of rb_core: on-resistance, saturation current, drain capacitance"]
    append d {
vdrv vdrv 0 {vdd}
vg g 0 {vdd}
vd d 0 0 ac 1
vgd gd 0 0
xbias vdrv vcas 0 rb_bias
* M2's gate current (and, with a DC value, vcas lowered by it)
vmeas vcas vcasc 0
rtd d dcore {rtd}
rts score 0 {rts}
xcore dcore g vcasc gd score rb_core
* a second divider alone: its output resistance and capacitance
xbias2 vdrv vc2 0 rb_bias
vx2 vc2 0 dc {63/64*vdd} ac 0

.control
set num_threads=1
}
    set iv {
alter vd dc=0.1
op
let r = 0.1/(-i(vd))
echo "ron%1$s_ohm = $&r"
let r = v(xcore.mid)
echo "mid%1$s_0v1_v = $&r"
let r = v(vcasc)
echo "vcas%1$s_v = $&r"
alter vd dc=1.5
op
let r = -1000*i(vd)
echo "id%1$s_1v5_ma = $&r"
let r = v(xcore.mid)
echo "mid%1$s_1v5_v = $&r"
alter vd dc=3.0
op
let r = -1000*i(vd)
echo "id%1$s_3v0_ma = $&r"
}
    append d "* SWITCH ON, GATE AT VDRV\n" [format $iv ""]
    # M1's gate alone (vcas held): the gate law of the switch's turn-on and turn-off
    foreach share $gate_steps {
        set tag g[format %02d [expr {round(100 * $share)}]]
        append d "\n* M1'S GATE AT $share VDRV\nalter vg dc=[num [expr {$share * $vdd}]]\n" [format $iv _$tag]
    }
    append d "\n* VCAS LOWERED BY $vc_step V\nalter vg dc=$vdd\nalter vmeas dc=$vc_step\n" [format $iv _vc] "alter vmeas dc=0\n"
    append d "\n* GATE AT VDRV, $temp_step K HOTTER\nalter vg dc=$vdd\noption temp=$thot\n" \
        [format $iv _hot] "option temp=$temp\n"
    append d "\n* DRAIN CAPACITANCE, SWITCH OFF\nalter vg dc=0\n"
    set points [list 0.00]
    foreach v $cv_law { lappend points [format %.2f $v] }
    foreach gd [list 0 $vdd] bank {0 1} {
        append d "alter vgd dc=$gd\n"
        foreach v $points {
            set tag [string map {. p} $v]
            append d "alter vd dc=$v\nac lin 1 1e8 1e8\nlet c = imag(-i(vd))/(2*pi*1e8)*1e12\necho \"cd_b${bank}_v${tag}_pf = \$&c\"\n"
            append d "let c = imag(-i(vmeas))/(2*pi*1e8)*1e12\necho \"cg_b${bank}_v${tag}_pf = \$&c\"\n"
            append d "let c = real(v(xcore.mid))\necho \"km_b${bank}_v${tag} = \$&c\"\n"
        }
    }
    set vdiv [num [expr {63.0 / 64.0 * $vdd}]]
    append d "
* RB_BIAS ALONE: OUTPUT RESISTANCE (DC, 50 MV UP) AND CAPACITANCE (100 MHZ)
alter vd ac=0
alter vd dc=0
op
let i0 = i(vx2)
set i0s = \$&i0
alter vx2 dc=[num [expr {$vdiv + 0.05}]]
op
let r = 0.05/abs(i(vx2) - \$i0s)/1000
echo \"vcas_r_kohm = \$&r\"
alter vx2 dc=$vdiv
alter vx2 ac=1
ac lin 1 1e8 1e8
let c = imag(-i(vx2))/(2*pi*1e8)*1e12
echo \"vcas_c_pf = \$&c\"
.endc
.end
"
    return [list $d $points]
}

# RB_CORE, M2'S GATE CHARGE: from the DC state (M1 off, drain at VPA, the middle node at its DC level), one
# half-period pulse on M1's gate; afterwards the middle node sits at about vcas - V_th2, and vcas (through
# rb_bias) has given M2's gate the charge of that step, which it keeps for R C = 0.19 us.
proc ::blocks::pulse_deck {header netlist vdd vpa} {
    set d [head $header $netlist "bench model, block run of rb_core: vcas after the first conduction"]
    append d {
vdrv vdrv 0 {vdd}
xbias vdrv vcas 0 rb_bias
vg g 0 pulse(0 {vdd} 100p 50p 50p 150p 10)
vd d 0 {vpa}
vgd gd 0 0
rtd d dcore {rtd}
rts score 0 {rts}
xcore dcore g vcas gd score rb_core

.control
set num_threads=1
tran 1p 1.2n 0 2p
meas tran vc0 find v(vcas) at=90p
meas tran vc1 find v(vcas) at=1.1n
meas tran m0 find v(xcore.mid) at=90p
meas tran m1 find v(xcore.mid) at=1.1n
let r = (vc1 - vc0)*1000
echo "dvcas_first_mv = $&r"
echo "mid_dc_v = $&m0"
echo "mid_off_v = $&m1"
.endc
.end
}
    return $d
}

proc ::blocks::core_iv_names {} {
    variable gate_steps
    set names {}
    foreach tag [concat {{}} [lmap share $gate_steps { format _g%02d [expr {round(100 * $share)}] }] _vc _hot] {
        lappend names ron${tag}_ohm id${tag}_1v5_ma id${tag}_3v0_ma mid${tag}_0v1_v mid${tag}_1v5_v vcas${tag}_v
    }
    return $names
}

proc ::blocks::core_required {points} {
    set required [concat [core_iv_names] {vcas_r_kohm vcas_c_pf}]
    foreach bank {0 1} {
        foreach v $points {
            set tag [string map {. p} $v]
            lappend required "cd_b${bank}_v${tag}_pf" "cg_b${bank}_v${tag}_pf" "km_b${bank}_v${tag}"
        }
    }
    return $required
}

proc ::blocks::core_figures {values vdd temp} {
    variable gate_steps
    variable cv_law
    variable temp_step
    variable vc_step
    set figs [dict create hot_temp_c [expr {$temp + $temp_step}] vc_step_v $vc_step]
    foreach v $cv_law name {cd_a_v cd_b_v cd_c_v} { dict set figs $name $v }
    foreach share $gate_steps {
        dict set figs g[format %02d [expr {round(100 * $share)}]]_share $share
    }
    foreach key [concat [core_iv_names] {vcas_r_kohm vcas_c_pf}] {
        dict set figs $key [dict get $values $key]
    }
    set top [format %.2f [lindex $cv_law end]]
    foreach bank {0 1} {
        # the junction law's three points, and 0 V
        foreach v $cv_law name {cd_a cd_b cd_c} {
            dict set figs ${name}_b${bank}_pf [dict get $values "cd_b${bank}_v[string map {. p} [format %.2f $v]]_pf"]
        }
        dict set figs cd_0v_b${bank}_pf [dict get $values "cd_b${bank}_v0p00_pf"]
    }
    # drain to M2's gate (vcas), drain bank off, at 0 V and at the top voltage
    dict set figs cg_0v_pf [dict get $values cg_b0_v0p00_pf]
    dict set figs cg_c_pf [dict get $values "cg_b0_v[string map {. p} $top]_pf"]
    # the middle node's share of a drain step at the top voltage, both devices off
    dict set figs mid_ac_ratio [dict get $values "km_b0_v[string map {. p} $top]"]
    return $figs
}

# RB_DRIVER: the carrier through 50 ohm (as bench pa), en high, gsw into rb_core's gate with the gate
# trunk of rb_top; the drain fed from VPA through 5 ohm, so M1 conducts 0.2-0.3 A as in the amplifier.
# Supply power over 2 periods after 3 (edges and power settle in 2 ns, benches/driver.sp); gsw's 10-90%
# edges, its duty at half VDRV and its top between its 90% points (M1's drain lifts it over VDRV).
proc ::blocks::driver_deck {header netlist vdd vpa bank f} {
    set tp [expr {1.0 / $f}]
    set t0 [expr {3 * $tp}]
    set n 2
    set t1 [expr {$t0 + $n * $tp}]
    set tstop [expr {$t1 + 0.6 * $tp}]
    set gd [expr {$bank ? $vdd : 0}]
    set d [head $header $netlist "bench model, block run of rb_driver at [num $f] Hz, loaded by rb_core's gate"]
    append d "
.param tp = [num $tp]
vdrv vdrv 0 {vdd}
vlo lo 0 pulse(0 {vdd} {tp/2} 25p 25p {tp/2-25p} {tp})
rlo lo carrier 50
ven en 0 {vdd}
xdrv carrier en gsw vdrv 0 rb_driver
* gate trunk outside the core (spice/rb_top.spice)
cw_gsw gsw 0 20f
xbias vdrv vcas 0 rb_bias
xcore d gsw vcas gd 0 rb_core
vgd gd 0 [num $gd]
vpa vpa 0 {vpa}
rd vpa d 5

.control
set num_threads=1
tran 2p [num $tstop] 0 4p
meas tran iavg avg i(vdrv) from=[num $t0] to=[num $t1]
let p = -iavg*[num $vdd]*1e3
echo \"pdrv_mw = \$&p\"
"
    set v10 [num [expr {0.1 * $vdd}]]
    set v50 [num [expr {0.5 * $vdd}]]
    set v90 [num [expr {0.9 * $vdd}]]
    for {set k 0} {$k < $n} {incr k} {
        set tk [num [expr {$t0 + $k * $tp}]]
        append d "meas tran r10_$k when v(gsw)=$v10 rise=1 td=$tk
meas tran r50_$k when v(gsw)=$v50 rise=1 td=r10_$k
meas tran r90_$k when v(gsw)=$v90 rise=1 td=r50_$k
meas tran f90_$k when v(gsw)=$v90 fall=1 td=r90_$k
meas tran f50_$k when v(gsw)=$v50 fall=1 td=f90_$k
meas tran f10_$k when v(gsw)=$v10 fall=1 td=f50_$k
meas tran top_$k max v(gsw) from=r90_$k to=f90_$k
"
    }
    append d ".endc\n.end\n"
    return [list $d $n $tp]
}

proc ::blocks::driver_required {n} {
    set required {pdrv_mw}
    for {set k 0} {$k < $n} {incr k} {
        foreach m {r10 r50 r90 f90 f50 f10 top} { lappend required ${m}_$k }
    }
    return $required
}

proc ::blocks::driver_figures {v bank n tp} {
    set rise 0.0; set fall 0.0; set duty 0.0; set top 0.0
    for {set k 0} {$k < $n} {incr k} {
        set top [expr {$top + [dict get $v top_$k]}]
        set rise [expr {$rise + [dict get $v r90_$k] - [dict get $v r10_$k]}]
        set fall [expr {$fall + [dict get $v f10_$k] - [dict get $v f90_$k]}]
        set duty [expr {$duty + ([dict get $v f50_$k] - [dict get $v r50_$k]) / $tp}]
    }
    return [dict create \
        pdrv_b${bank}_mw [dict get $v pdrv_mw] \
        rise_b${bank}_ps [expr {1e12 * $rise / $n}] \
        fall_b${bank}_ps [expr {1e12 * $fall / $n}] \
        duty_b${bank}_pct [expr {100.0 * $duty / $n}] \
        gtop_b${bank}_v [expr {$top / $n}]]
}

# RB_LBANK: its two-port at each carrier, a (drain side) at VPA, b (x side) at its own bias glb, the
# gates at gl = band x VDRV: series branch a-b (R, C) and the shunts to ground at a and b (G, C).
proc ::blocks::lbank_deck {header netlist vdd vpa root} {
    variable carriers
    set d [head $header $netlist "bench model, block run of rb_lbank: its two-port in each state at its carrier"]
    append d ".include \"[file join $root spice rb_banks.spice]\"\n"
    append d {
vdrv vdrv 0 {vdd}
vgl gl 0 0
va a 0 dc {vpa} ac 1
vb b 0 dc {vdd} ac 0
xlb a b gl vdrv 0 rb_lbank

.control
set num_threads=1
}
    foreach bank {0 1} {
        set f [num [dict get $carriers $bank]]
        set gl [expr {$bank ? $vdd : 0}]
        set glb [expr {$bank ? 0 : $vdd}]
        append d "* BANK [expr {$bank ? {ON} : {OFF}}] (band $bank) at $f Hz
alter vgl dc=$gl
alter vb dc=$glb
alter va ac=1
alter vb ac=0
ac lin 1 $f $f
let y = -i(va)
let yr = real(y)
let yi = imag(y)
echo \"y11r_b$bank = \$&yr\"
echo \"y11i_b$bank = \$&yi\"
let y = -i(vb)
let yr = real(y)
let yi = imag(y)
echo \"y21r_b$bank = \$&yr\"
echo \"y21i_b$bank = \$&yi\"
alter va ac=0
alter vb ac=1
ac lin 1 $f $f
let y = -i(vb)
let yr = real(y)
let yi = imag(y)
echo \"y22r_b$bank = \$&yr\"
echo \"y22i_b$bank = \$&yi\"
"
    }
    append d ".endc\n.end\n"
    return $d
}

proc ::blocks::lbank_required {} {
    set required {}
    foreach bank {0 1} {
        foreach y {y11 y21 y22} { lappend required ${y}r_b$bank ${y}i_b$bank }
    }
    return $required
}

proc ::blocks::lbank_figures {v} {
    variable carriers
    set figs [dict create]
    foreach bank {0 1} {
        set w [expr {2 * 3.14159265358979 * [dict get $carriers $bank]}]
        foreach y {y11 y21 y22} {
            set ${y}r [dict get $v ${y}r_b$bank]
            set ${y}i [dict get $v ${y}i_b$bank]
        }
        # series branch: Z = -1/y21 = R + 1/(j w C)
        set den [expr {$y21r * $y21r + $y21i * $y21i}]
        if {!($den > 0)} { return -code error "rb_lbank: no coupling between a and b in band $bank" }
        set zr [expr {-$y21r / $den}]
        set zi [expr {$y21i / $den}]
        if {!($zi < 0)} { return -code error "rb_lbank: the series branch is not capacitive in band $bank (X = $zi ohm)" }
        dict set figs lb_rs_b${bank}_ohm $zr
        dict set figs lb_cs_b${bank}_pf [expr {-1e12 / ($w * $zi)}]
        # shunts: y11 + y21 at a, y22 + y21 at b
        dict set figs lb_ga_b${bank}_ms [expr {1e3 * ($y11r + $y21r)}]
        dict set figs lb_ca_b${bank}_pf [expr {1e12 * ($y11i + $y21i) / $w}]
        dict set figs lb_gb_b${bank}_ms [expr {1e3 * ($y22r + $y21r)}]
        dict set figs lb_cb_b${bank}_pf [expr {1e12 * ($y22i + $y21i) / $w}]
    }
    return $figs
}

# the five block decks run at once; each is one ngspice process on one thread
proc ::blocks::run_all {dir header netlist vdd temp vpa} {
    variable carriers
    variable root
    set folder [file join $dir blocks]
    lassign [core_deck $header $netlist $vdd $temp] deck points
    set jobs [list core [start $folder core $deck]]
    foreach bank {0 1} {
        lassign [driver_deck $header $netlist $vdd $vpa $bank [dict get $carriers $bank]] deck n($bank) tp($bank)
        lappend jobs driver_b$bank [start $folder driver_b$bank $deck]
    }
    lappend jobs lbank [start $folder lbank [lbank_deck $header $netlist $vdd $vpa $root]]
    lappend jobs pulse [start $folder pulse [pulse_deck $header $netlist $vdd $vpa]]
    # wait for every one before judging any, so that none is left running
    set results [dict create]
    foreach {name channel} $jobs {
        switch $name {
            core { set required [core_required $points] }
            lbank { set required [lbank_required] }
            pulse { set required {dvcas_first_mv mid_dc_v mid_off_v} }
            default { set required [driver_required $n([string index $name end])] }
        }
        dict set results $name [list [catch {finish $channel $folder $name $required} out] $out]
    }
    dict for {name result} $results {
        lassign $result rc out
        if {$rc} { return -code error $out }
    }
    set figs [core_figures [lindex [dict get $results core] 1] $vdd $temp]
    foreach bank {0 1} {
        set figs [dict merge $figs [driver_figures [lindex [dict get $results driver_b$bank] 1] $bank $n($bank) $tp($bank)]]
    }
    set figs [dict merge $figs [lbank_figures [lindex [dict get $results lbank] 1]]]
    foreach key {dvcas_first_mv mid_dc_v mid_off_v} {
        dict set figs $key [dict get [lindex [dict get $results pulse] 1] $key]
    }
    dict for {key value} $figs {
        if {![string is double -strict $value]} {
            return -code error "block figure $key is \"$value\", not a number"
        }
    }
    return $figs
}

# The parameter file: a comment line naming its generator, the reference conditions, then the figures.
proc ::blocks::write_params {path figs corner vdd temp vpa generator} {
    set when [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set lines [list "# rb_pa parameters of corner $corner (VDD $vdd V, $temp C, VPA $vpa V), generated by $generator, $when: figures of block runs of rb_core (extracted), rb_driver and rb_lbank, one \"name value\" a line"]
    lappend lines "ref_vdd $vdd" "ref_temp_c $temp" "ref_vpa $vpa"
    dict for {key value} $figs {
        lappend lines [format "%s %.6g" $key $value]
    }
    write_file $path "[join $lines \n]\n"
}

# the block figures that bench model prints for its band
proc ::blocks::printed {band} {
    return [list ron_ohm id_1v5_ma mid_1v5_v cd_0v_b${band}_pf cd_a_b${band}_pf cd_b_b${band}_pf \
        cd_c_b${band}_pf cg_0v_pf cg_c_pf pdrv_b${band}_mw rise_b${band}_ps fall_b${band}_ps \
        duty_b${band}_pct gtop_b${band}_v lb_rs_b${band}_ohm lb_cs_b${band}_pf dvcas_first_mv]
}

# THE MODEL: rb_pa and its command testbench compiled by Icarus; one run at (band, vpa, vdd, temp), or a
# VPA sweep in both bands when sweep is {lo hi n}. Returns the printed figures (a list of dicts if a sweep).
proc ::blocks::compile_model {root dir} {
    set vvp [file join $dir rb_pa_run.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp [file join $root model rb_pa.sv] \
            [file join $root model rb_pa_run.sv] 2>@1} message]} {
        return -code error "iverilog: $message"
    }
    return $vvp
}

proc ::blocks::model_start {root dir params band vpa vdd temp {sweep {}}} {
    set vvp [compile_model $root $dir]
    set args [list +rb_pa_params=$params +band=$band +vpa=$vpa +vdrv=$vdd +temp_c=$temp]
    if {[llength $sweep]} {
        lassign $sweep lo hi n
        lappend args +vpa_lo=$lo +vpa_hi=$hi +vpa_n=$n
    }
    return [open |[list vvp -n $vvp {*}$args 2>@1] r]
}

proc ::blocks::model_finish {channel dir {sweep {}}} {
    set out [read $channel]
    if {[catch {close $channel} message]} {
        return -code error "vvp (model rb_pa): $out $message"
    }
    write_file [file join $dir model.log] $out
    set rows {}
    set one [dict create]
    foreach line [split $out \n] {
        if {[regexp {^rb_pa:} $line]} continue
        if {[regexp {^sweep band=(\d) vpa=(\S+) pout_dbm=(\S+) eff_pct=(\S+) pdc_mw=(\S+) von_pct=(\S+)$} $line -> b v p e d o]} {
            foreach x [list $v $p $e $d $o] {
                if {![string is double -strict $x]} { return -code error "model: unread sweep line \"$line\"" }
            }
            lappend rows [dict create band $b vpa $v pout_dbm $p eff_pct $e pdc_mw $d von_pct $o]
        } elseif {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> key value]} {
            if {![string is double -strict $value]} { return -code error "model: $key = $value is not a number" }
            dict set one $key $value
        } elseif {[string trim $line] ne ""} {
            return -code error "model: unread line \"$line\" (see [file join $dir model.log])"
        }
    }
    if {[llength $sweep]} {
        if {[llength $rows] != 2 * [lindex $sweep 2]} {
            return -code error "model: the sweep printed [llength $rows] points, not [expr {2 * [lindex $sweep 2]}]"
        }
        return $rows
    }
    foreach key {pout_dbm eff_pct pdc_mw von_pct} {
        if {![dict exists $one $key]} { return -code error "model: printed no $key (see [file join $dir model.log])" }
    }
    return $one
}

proc ::blocks::run_model {root dir params band vpa vdd temp {sweep {}}} {
    return [model_finish [model_start $root $dir $params $band $vpa $vdd $temp $sweep] $dir $sweep]
}

# THE WHOLE CIRCUIT: bench pa's deck as signoff builds it: its title dropped, its project includes read
# in, the listed cells' own copies dropped, hierarchical probes below an extracted cell flattened, $ROOT
# set, d_cosim's files linked into the run folder; then the corner's parameters again (the last .param
# wins) and meas/pa_post.tcl on its raw file.
proc ::blocks::inline {path root {depth 0}} {
    if {$depth > 8} { return -code error "includes nest too deep at $path" }
    set text [string map [list {${ROOT}} $root {$ROOT} $root] [read_file $path]]
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.(include|inc)\s+['"]?([^'"\s]+)} $line -> kw name]} {
            set name [string map [list {${ROOT}} $root {$ROOT} $root] $name]
            set candidate [file join [file dirname $path] $name]
            if {![file exists $candidate]} { set candidate [file join $root $name] }
            if {[regexp {libs\.tech|\$PDK_ROOT} $name]} {
                return -code error "$path includes the kit's models ($name); a deck takes them from the header"
            }
            if {![file exists $candidate]} { return -code error "$path: .include $name: no such file" }
            lappend out "* (read in: $name)" [inline $candidate $root [expr {$depth + 1}]]
        } elseif {[regexp -nocase {^\s*\.lib\s} $line]} {
            return -code error "$path: '$line': a deck has no .lib of its own"
        } elseif {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        } else {
            lappend out $line
        }
    }
    return [join $out \n]
}

proc ::blocks::drop_cells {text} {
    variable cells
    set out {}
    set skip 0
    foreach line [split $text \n] {
        if {!$skip && [regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && [lsearch -exact $cells [string tolower $name]] >= 0} {
            set skip 1
            continue
        }
        if {$skip} {
            if {[regexp -nocase {^\s*\.ends} $line]} { set skip 0 }
            continue
        }
        lappend out $line
    }
    return [join $out \n]
}

# xtop.xcore.xm1r0.n -> xtop.xcore.xm1r0_n once rb_core is extracted (its inner hierarchy is flat)
proc ::blocks::flat_nodes {text} {
    variable extracted
    foreach cell $extracted {
        set instances {}
        foreach line [split $text \n] {
            if {[regexp -nocase "^\\s*(x\\S*)\\s.*\\s$cell\\s*$" $line -> inst]} { lappend instances $inst }
        }
        foreach inst [lsort -unique $instances] {
            set out {}
            set rest $text
            set re "(?i)(^|\[^\\w.\])([quotemeta $inst]\\.)((?:x\[\\w\\\[\\\]\]*\\.)+)"
            while {[regexp -indices $re $rest -> pre head deeper]} {
                append out [string range $rest 0 [lindex $head 1]]
                append out [string map {. _} [string range $rest {*}$deeper]]
                set rest [string range $rest [expr {[lindex $deeper 1] + 1}] end]
            }
            set text "$out$rest"
        }
    }
    return $text
}

proc ::blocks::quotemeta {s} {
    return [regsub -all {[][{}()*+?.\\^$|]} $s {\\&}]
}

# d_cosim (Icarus): ngspice lowers the case of a path in sim_args, so the file is linked into the run
# folder; a compiled controller that isn't built yet is compiled there from rtl/NAME.sv.
proc ::blocks::cosim_files {text folder root} {
    set out {}
    set n 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\s*\.model\s.*ivlng.*sim_args\s*=\s*\[\s*")([^"]+)(".*)$} $line -> pre path post]} {
            set target $path
            if {[file pathtype $target] ne "absolute"} { set target [file join $root $target] }
            if {![file exists $target]} {
                set source [file join $root rtl [file rootname [file tail $target]].sv]
                if {![file exists $source]} {
                    return -code error "the deck's d_cosim file $path is missing, and so is $source"
                }
                set target [file join $folder [file tail $target]]
                if {[catch {exec iverilog -g2012 -o $target $source 2>@1} message]} {
                    return -code error "iverilog $source: $message"
                }
            }
            set link [file join $folder cosim$n]
            file delete $link
            file link -symbolic $link [file normalize $target]
            lappend out "$pre./cosim$n$post"
            incr n
        } else {
            lappend out $line
        }
    }
    return [join $out \n]
}

proc ::blocks::run_pa {root dir header netlist band} {
    set folder [file join $dir pa]
    file mkdir $folder
    set deck [file join $root benches pa.sp]
    set lines [split [inline $deck $root] \n]
    # signoff drops a deck's title line
    if {![string match .* [string trim [lindex $lines 0]]]} { set lines [lrange $lines 1 end] }
    set body [cosim_files [flat_nodes [drop_cells [join $lines \n]]] $folder $root]
    set params {}
    foreach line [split [read_file $header] \n] {
        if {[regexp -nocase {^\.param\s+(vdd|vpa|band)\s*=} $line]} { lappend params $line }
    }
    set spare ".param [join [lmap k [lrange {0 1 2 3 4 5 6 7 8 9} 0 end] { format signoff_spare%d=0 $k }] { }]"
    set text "[head $header $netlist {bench model, the whole circuit: benches/pa.sp}]$body\n[join $params \n]\n$spare\n.end\n"
    ngspice $folder pa $text {}
    if {![file exists [file join $folder pa.raw]]} {
        return -code error "the whole-circuit run wrote no pa.raw; see [file join $folder pa.log]"
    }
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_BAND) $band
    set rc [catch {exec tclsh [file join $root meas pa_post.tcl] 2>@1} out]
    array set ::env $saved
    write_file [file join $folder post.log] $out
    if {$rc} { return -code error "meas/pa_post.tcl: $out" }
    set figs [dict create]
    foreach line [split $out \n] {
        if {![regexp {^([a-z_0-9]+) = (\S+)$} $line -> key value] || ![string is double -strict $value]} {
            return -code error "meas/pa_post.tcl printed \"$line\""
        }
        dict set figs $key $value
    }
    foreach key {pout_dbm eff_pct pdc_mw von_pct} {
        if {![dict exists $figs $key]} { return -code error "meas/pa_post.tcl printed no $key" }
    }
    return $figs
}
