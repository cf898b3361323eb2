# ab_sweep.tcl: the A/B sweep of the class-E technique, and the band banks it sizes.
#
# The technique (Antonova, Hristov, Gadjeva, "Application of general-purpose circuit simulators to
# automated design and investigation of class E power amplifiers", section 2): the switch's own junction
# capacitance Cj0/(1+v/Vbi)^m is most of the shunt capacitance Cs, and the two ratios
#     A = f0/f   (f0 = 1/(2*pi*sqrt(L0*C0)), the series branch's own resonance)
#     B = C0/Cj0 (Cj0 = the zero-bias value of the whole shunt capacitance's junction law)
# are found per band by a sweep that minimises |v_s * i_cs| at the switch's turn-on, where
# i_cs = Cs(v_s) * dv_s/dt is the current in the shunt capacitance.
#
# For each band, one ngspice session runs the whole transistor circuit (rb_driver, rb_core, rb_bias and
# the lumped network) over A x B, with C0 and the drain bank as continuous capacitances: C0 from A and
# L0, the drain bank cdb = C0/B - Cj0(switch) (a point that would need cdb < 0 is recorded as
# infeasible). Cj0, Vbi and m of the switch come from a small-signal probe of rb_core in the same
# session (drain capacitance at 1.5, 3 and 4.5 V, switch off, fitted to the junction law).
# Each point's |v_s*i_cs| at turn-on (the last period's gsw rising through 0.4 V), total output power,
# drain efficiency, von share and drain peak are written, failed runs too, to runs/ab_sweep_BAND.csv.
# The pick is the least |v_s*i_cs| among the points whose output power reaches -pmin (dBm; a minimum
# with too little power is no design) and whose turn-on drain voltage is at most -vonmax percent of the
# peak: |v_s*i_cs| also vanishes where the switch turns on at the drain's crest (dv_s/dt = 0), which is
# no class-E point. When no point with that power meets the von bound, the bound is raised in steps of
# 5 points until one does (at most 60%), and the record says so.
# Then spice/rb_banks.spice is written (generated, its first line names this script): the fixed C0 and
# the sizes of the load-bank and drain-bank capacitors and switches that realise the two bands' picks.
#
# Usage (from the project root; make sweep):
#   tclsh sweep/ab_sweep.tcl ?-bands {0 1}? ?-h 5? ?-pmin 16.8? ?-vonmax 15? ?-out runs? ?-tag ""? ?-write 1?
#       ?-banksonly 0? ?-trim 0?
#       ?-agrid {0.70 1.10 0.04}? ?-bgrid {0.20 0.70 0.05}? ?-periods 26?
# -h sets H = L0/Lc for the run (the comparison of H = 1.5, 3, 5 uses -tag and -write 0; H = 5 was
# chosen from it, runs/ab_sweep_2g4_h*.csv). -pmin 16.8 dBm leaves 0.8 dB over the typical row for
# what the sweep leaves out: the real banks' loss (the load bank's on-state resistance takes about
# 4.5 mW, 0.4 dB, in band 1), the harmonics (the sweep's power is the total in the load) and a margin. -banksonly 1 runs no sweep:
# it reads the rows of runs/ab_sweep_2g4.csv and runs/ab_sweep_1g95.csv, picks anew and writes the banks.
# -trim 1 runs no A/B sweep: with the real banks of spice/rb_banks.spice in the whole rb_top (whose
# load bank, unlike the sweep's continuous C0, also loads x and o to ground through its wells), it
# sweeps the fixed C0 in band 0, then the load bank's MIM side in band 1, then C0 in band 0 again,
# picks each as the sweep does, records runs/trim_*.csv and rewrites those two values in the file.
# Never run by CI: about a minute and a half a band on one core.

set root [file normalize [file join [file dirname [info script]] ..]]

proc usage {} {
    puts stderr "usage: tclsh sweep/ab_sweep.tcl ?-bands {0 1}? ?-h H? ?-pmin DBM? ?-vonmax PCT? ?-out DIR? ?-tag T?\
        ?-write 0|1? ?-banksonly 0|1? ?-trim 0|1? ?-agrid {FROM TO STEP}? ?-bgrid {FROM TO STEP}? ?-periods N?"
    exit 2
}

set opt [dict create -bands {0 1} -h 5 -pmin 16.8 -vonmax 15 -out runs -tag "" -write 1 -banksonly 0 -trim 0 \
    -agrid {0.70 1.10 0.04} -bgrid {0.10 0.70 0.05} -periods 26]
if {[llength $argv] % 2} usage
foreach {k v} $argv {
    if {![dict exists $opt $k]} usage
    dict set opt $k $v
}
foreach b [dict get $opt -bands] {
    if {$b ni {0 1}} { puts stderr "ab_sweep: band must be 0 or 1, not '$b'"; exit 2 }
}
foreach k {-h -pmin -vonmax -periods} {
    if {![string is double -strict [dict get $opt $k]] || [dict get $opt $k] <= 0 && $k ne "-pmin"} {
        puts stderr "ab_sweep: $k needs a positive number"; exit 2
    }
}

# The band's carrier and its corner (the sweep runs at typical: 1.8 V, VPA 1.5 V, 27 C).
set carrier {0 2.4e9 1 1.95e9}
set vdd 1.8
set vpa 1.5
set pdk $::env(PDK_ROOT)
set kitlib [file join $pdk sky130A libs.tech combined sky130.lib.spice]
if {![file exists $kitlib]} { puts stderr "ab_sweep: no kit library at $kitlib"; exit 1 }

proc grid {spec} {
    lassign $spec from to step
    set out {}
    set n [expr {int(round(($to - $from) / $step))}]
    for {set i 0} {$i <= $n} {incr i} { lappend out [format %.4f [expr {$from + $i * $step}]] }
    return $out
}

# The network's fixed parameters, read from spice/rb_network.spice (L0 and the match).
proc network_param {root name} {
    set f [open [file join $root spice rb_network.spice]]
    set text [read $f]
    close $f
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "ab_sweep: spice/rb_network.spice has no .param $name"
    }
    return $value
}
proc spice_number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp -nocase {^([-+0-9.eE]+)([fpnumk]?)} $text -> mant suffix]} {
        error "ab_sweep: can't read the number '$text'"
    }
    set v $mant
    if {$suffix ne ""} { set v [expr {$mant * [dict get $scale [string tolower $suffix]]}] }
    return $v
}
set L0 [spice_number [network_param $root rb_l0]]

# The deck of one band's session: the circuit, the probe of Cj0, then the loop over the points.
# mode ab: the A/B sweep (C0 and the drain bank as continuous capacitances; points {A B c0 cdb}).
# mode trim: the whole rb_top with the real banks of spice/rb_banks.spice (points {param value}).
proc write_deck {dir band points {mode ab}} {
    global root kitlib vdd vpa carrier opt L0
    set fc [dict get $carrier $band]
    set tp [expr {1.0 / $fc}]
    set ten 1e-9
    set tstop [expr {$ten + [dict get $opt -periods] * $tp}]
    set d {}
    append d "* ab_sweep session, band $band (written by sweep/ab_sweep.tcl)\n"
    append d ".lib $kitlib tt\n.temp 27\n"
    append d ".param vdd=$vdd vpa=$vpa\n"
    set blocks [expr {$mode eq "ab" ? {rb_driver rb_core rb_bias} : {rb_driver rb_core rb_bias rb_lbank rb_bankdrv rb_top}}]
    foreach block $blocks {
        append d ".include [file join $root spice $block.spice]\n"
    }
    # the network, with this run's H in place of the file's
    set f [open [file join $root spice rb_network.spice]]
    set net [read $f]
    close $f
    if {![regsub -line {^\.param rb_h = .*$} $net ".param rb_h = [dict get $opt -h]" net]} {
        error "ab_sweep: spice/rb_network.spice has no '.param rb_h = ' line"
    }
    append d $net
    if {$mode eq "ab"} {
        # the drain bank inside rb_core is made negligible here: the sweep's drain bank is cdb below
        append d ".param db_c_w = 2\n"
        append d ".param c0 = 1p cdb = 0\n.param rb_c0 = {c0}\n"
    } else {
        append d ".include [file join $root spice rb_banks.spice]\n"
    }
    append d "vdrv vdrv 0 {vdd}\nvpa vpa 0 {vpa}\n"
    append d "vlo lo 0 pulse(0 {vdd} [expr {$tp/2}] 25p 25p [expr {$tp/2 - 25e-12}] $tp)\n"
    append d "rlo lo carrier 50\n"
    append d "ven enp 0 pwl(0 0 $ten 0 [expr {$ten + 25e-12}] {vdd})\nren enp en 1k\n"
    if {$mode eq "ab"} {
        append d "vgd gd 0 0\n"
        append d "xdrv carrier en gsw vdrv 0 rb_driver\n"
        append d "xcore drain gsw vcas gd 0 rb_core\n"
        append d "xbias vdrv vcas 0 rb_bias\n"
        append d "cw_gsw gsw 0 50f\ncw_drain drain 0 150f\ncw_x x 0 120f\ncw_o o 0 120f\n"
        append d "cdbank drain 0 {cdb}\n"
        append d "ro o 0 3e3\n"
        set gsw gsw
    } else {
        # as bench pa: the band pin through 1 kohm, the whole IP
        append d "vbank bankp 0 [expr {$band * $vdd}]\nrbank bankp bank 1k\n"
        append d "xtop carrier en bank drain x o vdrv 0 rb_top\n"
        set gsw xtop.gsw
    }
    append d "xnet vpa drain x o rf 0 rb_network fb=$fc\n"
    append d "rload rf 0 50\n"
    # probe: a second, separate rb_core, switch off, its drain on a small-signal source
    append d "vpr pdrain 0 dc 1.5 ac 1\nvprg pgsw 0 0\nvprgd pgd 0 0\n"
    append d "xpbias vdrv pvcas 0 rb_bias\nxprobe pdrain pgsw pvcas pgd 0 rb_core\n"
    append d ".options method=gear[expr {$mode eq "trim" ? " reltol=1e-4" : ""}]\n"
    append d ".control\nset num_threads=1\n"
    foreach v {1.5 3 4.5} tag {a b c} {
        append d "alter vpr dc=$v\nac lin 1 1e8 1e8\nlet cp = imag(-i(vpr))/(2*pi*1e8)\n"
        append d "echo \"PROBE $v \$&cp\"\ndestroy all\n"
    }
    foreach p $points {
        if {$mode eq "ab"} {
            lassign $p A B c0 cdb
            append d "alterparam c0 = $c0\nalterparam cdb = $cdb\nreset\n"
        } else {
            lassign $p A B
            append d "alterparam $A = $B\nreset\n"
        }
        append d "tran 0.5p $tstop 0 1p\n"
        set t1 [expr {$tstop - 10 * $tp}]
        append d "let prf = v(rf)*v(rf)/50\nmeas tran pav avg prf from=$t1 to=$tstop\n"
        append d "meas tran ipa avg i(vpa) from=$t1 to=$tstop\n"
        append d "meas tran vdpk max v(drain) from=$t1 to=$tstop\n"
        append d "let dvd = deriv(v(drain))\n"
        append d "meas tran tson when v($gsw)=0.4 rise=last\n"
        append d "meas tran vson find v(drain) at=\$&tson\n"
        append d "meas tran dvson find dvd at=\$&tson\n"
        append d "echo \"POINT $A $B \$&pav \$&ipa \$&vdpk \$&vson \$&dvson \$&tson\"\n"
        append d "destroy all\n"
    }
    append d "echo \"DONE\"\n.endc\n.end\n"
    set f [open [file join $dir sweep.sp] w]
    puts -nonewline $f $d
    close $f
}

# Junction law C(v) = Cj0/(1+v/Vbi)^m through three points: Vbi by bisection, then m and Cj0.
proc fit_junction {pts} {
    lassign $pts p1 p2 p3
    lassign $p1 v1 c1
    lassign $p2 v2 c2
    lassign $p3 v3 c3
    if {!($c1 > $c2 && $c2 > $c3 && $c3 > 0)} {
        error "ab_sweep: the probe's capacitance does not fall with voltage: $pts"
    }
    set target [expr {log($c1 / $c2) / log($c1 / $c3)}]
    set lo 0.05
    set hi 50.0
    set f {apply {{vbi v1 v2 v3} {expr {log((1+$v2/$vbi)/(1+$v1/$vbi)) / log((1+$v3/$vbi)/(1+$v1/$vbi))}}}}
    set flo [expr {[{*}$f $lo $v1 $v2 $v3] - $target}]
    set fhi [expr {[{*}$f $hi $v1 $v2 $v3] - $target}]
    if {$flo * $fhi > 0} {
        # no Vbi fits the three points: keep the reference's Vbi and fit m on the outer two
        set vbi 0.69
    } else {
        for {set i 0} {$i < 100} {incr i} {
            set mid [expr {0.5 * ($lo + $hi)}]
            set fm [expr {[{*}$f $mid $v1 $v2 $v3] - $target}]
            if {$fm * $flo > 0} { set lo $mid; set flo $fm } else { set hi $mid }
        }
        set vbi [expr {0.5 * ($lo + $hi)}]
    }
    set m [expr {log($c1 / $c3) / log((1 + $v3/$vbi) / (1 + $v1/$vbi))}]
    set cj0 [expr {$c1 * pow(1 + $v1/$vbi, $m)}]
    return [list $cj0 $vbi $m]
}

# The pick: least |v_s*i_cs| among the points with enough power and von within the bound; when no such
# point exists the bound is raised in steps of 5 points (at most 10 steps) and the reason says so.
# Returns {row reason}; row is empty when no point ran.
proc choose {okrows pmin vonmax} {
    set best {}
    set bound $vonmax
    for {set step 0} {$step < 10 && $best eq ""} {incr step} {
        foreach row $okrows {
            lassign $row A B c0 cdb status vi pout eff von
            if {$pout < $pmin || $von > $bound} continue
            if {$best eq "" || $vi < [lindex $best 5]} { set best $row }
        }
        if {$best eq ""} { set bound [expr {$bound + 5}] }
    }
    set why "least |v_s*i_cs| at turn-on among the points with pout >= $pmin dBm and von <= $bound%"
    if {$bound != $vonmax} { append why " (no point with that power had von <= $vonmax%)" }
    if {$best eq ""} {
        foreach row $okrows {
            if {$best eq "" || [lindex $row 6] > [lindex $best 6]} { set best $row }
        }
        set why "no point reached $pmin dBm with von <= $bound%: the point of most power"
    }
    return [list $best $why]
}

# One point's figures from its POINT line: the six measures, checked; returns {ok vi pout eff von vdpk
# pdc} or {failed reason}. Cs(v_s) is the switch's junction law plus the extra capacitance cdb.
proc point_figures {rest cj0 vbi mj cdb} {
    global vpa
    set vals [split [string trim $rest]]
    if {[llength $vals] != 6} { return [list failed "a measure failed: $rest"] }
    foreach x $vals { if {![string is double -strict $x]} { return [list failed "a measure failed: $rest"] } }
    lassign $vals pav ipa vdpk vson dvson tson
    set pdc [expr {-$ipa * $vpa}]
    if {$pav <= 0 || $pdc <= 0} { return [list failed "no power: $rest"] }
    set cs [expr {$cj0 * pow(1 + max($vson, 0) / $vbi, -$mj) + $cdb}]
    return [list ok [expr {abs($vson * $cs * $dvson)}] [expr {10 * log10($pav / 1e-3)}] \
        [expr {100 * $pav / $pdc}] [expr {100 * $vson / $vdpk}] $vdpk $pdc]
}

# Writes the rows of a record to the open channel f; returns those that ran.
proc record_rows {f rows} {
    set okrows {}
    dict for {key row} $rows {
        puts $f [join $row ,]
        if {[lindex $row 4] eq "ok"} { lappend okrows $row }
    }
    return $okrows
}

# One ngspice session; returns the lines it printed. A session that ends early leaves its points unrun.
proc run_session {dir} {
    set log [file join $dir sweep.log]
    set rc [catch {exec ngspice -b [file join $dir sweep.sp] > $log 2>@1} err]
    set f [open $log]
    set lines [split [read $f] \n]
    close $f
    return [list $rc $lines]
}

set csvdir [file join $root [dict get $opt -out]]
file mkdir $csvdir

# ---- trim with the real banks (-trim 1) ----
proc banks_value {name} {
    global root
    set f [open [file join $root spice rb_banks.spice]]
    set t [read $f]
    close $f
    if {![regexp -line "^\\.param $name = (\\S+)\$" $t -> v]} { error "ab_sweep: rb_banks.spice has no .param $name" }
    return $v
}
proc banks_set {name value note} {
    global root
    set fn [file join $root spice rb_banks.spice]
    set f [open $fn]
    set t [read $f]
    close $f
    if {![regsub -line "^\\.param $name = \\S+\$" $t "* $note\n.param $name = $value" t]} {
        error "ab_sweep: rb_banks.spice has no .param $name"
    }
    set f [open $fn w]
    puts -nonewline $f $t
    close $f
}
# One trim sweep: band, the parameter and its values; records runs/trim_TAG.csv; returns the pick's value.
proc trim_sweep {band param values tag} {
    global root opt csvdir vpa
    set dir [file join $root build sweep trim_$tag]
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $f
    # the points in four parallel sessions (one thread each), then their lines together
    set nses 4
    set chunks {}
    for {set k 0} {$k < $nses} {incr k} { lappend chunks {} }
    set k 0
    foreach v $values {
        lset chunks [expr {$k % $nses}] [concat [lindex $chunks [expr {$k % $nses}]] [list [list $param $v]]]
        incr k
    }
    set pids {}
    set logs {}
    for {set k 0} {$k < $nses} {incr k} {
        set sdir [file join $dir s$k]
        file mkdir $sdir
        file copy -force [file join $dir .spiceinit] [file join $sdir .spiceinit]
        write_deck $sdir $band [lindex $chunks $k] trim
        lappend logs [file join $sdir sweep.log]
        lappend pids [exec sh -c "cd '$sdir' && exec ngspice -b sweep.sp > sweep.log 2>&1" &]
    }
    # wait for the sessions: a poll every 2 s, at most 1800 polls
    for {set n 0} {$n < 1800} {incr n} {
        set alive 0
        foreach pid $pids {
            # a session still running (an ended one may linger as a zombie until reaped)
            if {![catch {open /proc/$pid/stat} f]} {
                set st [lindex [split [read $f]] 2]
                close $f
                if {$st ne "Z"} { incr alive }
            }
        }
        if {!$alive} break
        after 2000
    }
    set lines {}
    foreach log $logs {
        set f [open $log]
        lappend lines {*}[split [read $f] \n]
        close $f
    }
    set probe {}
    foreach l $lines {
        if {[regexp {^PROBE (\S+) (\S+)} $l -> v c]} { lappend probe [list $v $c] }
    }
    # every session probes the same switch: take the first session's three points
    set probe [lrange $probe 0 2]
    if {[llength $probe] != 3} { puts stderr "ab_sweep: trim $tag: no probe answer (see $dir/s0/sweep.log)"; exit 1 }
    lassign [fit_junction $probe] cj0 vbi mj
    set rows [dict create]
    foreach v $values { dict set rows $v [list $param $v "" "" "not run" "" "" "" "" "" "" "the session ended first"] }
    foreach l $lines {
        if {![regexp {^POINT (\S+) (\S+) (.*)$} $l -> name v rest]} continue
        set r [point_figures $rest $cj0 $vbi $mj 0]
        if {[lindex $r 0] ne "ok"} {
            dict set rows $v [list $param $v "" "" failed "" "" "" "" "" "" [lindex $r 1]]
        } else {
            dict set rows $v [list $param $v "" "" {*}$r ""]
        }
    }
    set csv [file join $csvdir trim_$tag.csv]
    set f [open $csv w]
    puts $f "# trim with the real banks, band $band, tt 1.8 V VPA 1.5 V 27 C, H = [dict get $opt -h]:\
        $param swept, the other bank values of spice/rb_banks.spice; written by sweep/ab_sweep.tcl -trim 1"
    puts $f "# vi uses the switch's junction law alone (Cj0 [format %.4e $cj0] F, m [format %.4f $mj]); pout_dbm is the total power in the load"
    puts $f "param,value,-,-,status,vi_turnon_w,pout_dbm,eff_pct,von_pct,vd_peak_v,pdc_w,note"
    set okrows [record_rows $f $rows]
    lassign [choose $okrows [dict get $opt -pmin] [dict get $opt -vonmax]] best why
    if {$best eq ""} { close $f; puts stderr "ab_sweep: trim $tag: no point ran (see $dir/sweep.log)"; exit 1 }
    puts $f "# pick: [join $best ,] ($why)"
    close $f
    puts "trim $tag: $param = [lindex $best 1]: pout [format %.2f [lindex $best 6]] dBm, eff\
        [format %.1f [lindex $best 7]]%, von [format %.1f [lindex $best 8]]% ($why); record $csv"
    return [list [lindex $best 1] $why]
}
if {[dict get $opt -trim]} {
    # C0 from 0.3 to 1.5 times the sized value, Cb's side from 0.76 to 1.24 times
    set c00 [banks_value rb_c0]
    set c0vals {}
    for {set i 3} {$i <= 15} {incr i} { lappend c0vals [format %.3e [expr {$c00 * $i / 10.0}]] }
    set lb0 [banks_value lb_c_w]
    set lbvals {}
    for {set i -4} {$i <= 4} {incr i} { lappend lbvals [format %.2f [expr {$lb0 * (1 + 0.06 * $i)}]] }
    lassign [trim_sweep 0 rb_c0 $c0vals 2g4_c0_a] v why
    banks_set rb_c0 $v "trimmed in band 0 with the real banks (runs/trim_2g4_c0_a.csv): $why"
    lassign [trim_sweep 1 lb_c_w $lbvals 1g95_lb] v why
    banks_set lb_c_w $v "trimmed in band 1 with the real banks (runs/trim_1g95_lb.csv): $why"
    set c00 [banks_value rb_c0]
    set c0vals {}
    for {set i 7} {$i <= 13} {incr i} { lappend c0vals [format %.3e [expr {$c00 * $i / 10.0}]] }
    lassign [trim_sweep 0 rb_c0 $c0vals 2g4_c0_b] v why
    banks_set rb_c0 $v "trimmed again in band 0 for the new load bank (runs/trim_2g4_c0_b.csv): $why"
    puts "rewrote rb_c0 and lb_c_w in spice/rb_banks.spice"
    exit 0
}
set picks [dict create]
if {[dict get $opt -banksonly]} {
    # the picks of a recorded sweep, chosen anew from its rows with this run's -pmin and -vonmax; the
    # record's pick line is rewritten to say so
    foreach band {0 1} name {2g4 1g95} {
        set csv [file join $csvdir ab_sweep_$name[dict get $opt -tag].csv]
        if {[catch {open $csv} f]} { puts stderr "ab_sweep: no record $csv"; exit 1 }
        set lines [split [string trimright [read $f] \n] \n]
        close $f
        set okrows {}
        set keep {}
        foreach l $lines {
            if {[string match "# pick:*" $l]} continue
            lappend keep $l
            set row [split $l ,]
            if {[lindex $row 4] eq "ok" && [llength $row] == 12} { lappend okrows $row }
        }
        lassign [choose $okrows [dict get $opt -pmin] [dict get $opt -vonmax]] best why
        if {$best eq ""} { puts stderr "ab_sweep: $csv holds no point that ran"; exit 1 }
        set f [open $csv w]
        puts $f [join $keep \n]
        puts $f "# pick: [join $best ,] ($why; chosen by -banksonly from the rows above)"
        close $f
        lassign $best A B c0 cdb status vi pout eff von
        puts "band $band: pick A=$A B=$B C0=[format %.3e $c0] cdb=[format %.3e $cdb]\
            pout=[format %.2f $pout] dBm eff=[format %.1f $eff]% von=[format %.1f $von]% ($why)"
        dict set picks $band [dict create c0 $c0 cdb $cdb A $A B $B]
    }
    dict set opt -bands {}
}
foreach band [dict get $opt -bands] {
    set fc [dict get $carrier $band]
    set w [expr {2 * acos(-1) * $fc}]
    set dir [file join $root build sweep band$band[dict get $opt -tag]]
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $f
    # first session: the probe alone (no points), for Cj0
    write_deck $dir $band {}
    lassign [run_session $dir] rc lines
    set probe {}
    foreach l $lines {
        if {[regexp {^PROBE (\S+) (\S+)} $l -> v c]} { lappend probe [list $v $c] }
    }
    if {[llength $probe] != 3} {
        puts stderr "ab_sweep: band $band: the Cj0 probe gave no answer (see $dir/sweep.log)"
        exit 1
    }
    lassign [fit_junction $probe] cj0 vbi mj
    puts [format "band %d: switch junction law Cj0 = %.3f pF, Vbi = %.3f V, m = %.3f (from %s)" \
        $band [expr {$cj0 * 1e12}] $vbi $mj $probe]
    # the points: C0 from A and L0, cdb from B
    set points {}
    set rows {}
    foreach A [grid [dict get $opt -agrid]] {
        foreach B [grid [dict get $opt -bgrid]] {
            set c0 [expr {1.0 / ($L0 * pow($A * $w, 2))}]
            set cdb [expr {$c0 / $B - $cj0}]
            if {$cdb < 0} {
                dict set rows "$A $B" [list $A $B $c0 $cdb infeasible "" "" "" "" "" "" \
                    "needs less shunt capacitance than the switch's own"]
            } else {
                lappend points [list $A $B $c0 $cdb]
                dict set rows "$A $B" [list $A $B $c0 $cdb "not run" "" "" "" "" "" "" ""]
            }
        }
    }
    # run the points, restarting after a session that ended early (at most 5 sessions)
    set todo $points
    for {set s 0} {$s < 5 && [llength $todo]} {incr s} {
        write_deck $dir $band $todo
        lassign [run_session $dir] rc lines
        set done {}
        foreach l $lines {
            if {![regexp {^POINT (\S+) (\S+) (.*)$} $l -> A B rest]} continue
            lassign [dict get $rows "$A $B"] - - c0 cdb
            lappend done "$A $B"
            set r [point_figures $rest $cj0 $vbi $mj $cdb]
            if {[lindex $r 0] ne "ok"} {
                dict set rows "$A $B" [list $A $B $c0 $cdb failed "" "" "" "" "" "" [lindex $r 1]]
            } else {
                dict set rows "$A $B" [list $A $B $c0 $cdb {*}$r ""]
            }
        }
        set left {}
        foreach p $todo {
            lassign $p A B
            if {"$A $B" ni $done} { lappend left $p }
        }
        if {[llength $left] && [llength $left] == [llength $todo]} {
            # no progress: the session's first point ends it; record that and go on without it
            lassign [lindex $left 0] A B
            lassign [dict get $rows "$A $B"] - - c0 cdb
            dict set rows "$A $B" [list $A $B $c0 $cdb failed "" "" "" "" "" "" "the ngspice session ended on this point"]
            set left [lrange $left 1 end]
        }
        set todo $left
    }
    # the record: every point
    set csv [file join $csvdir ab_sweep_[expr {$band ? "1g95" : "2g4"}][dict get $opt -tag].csv]
    set f [open $csv w]
    puts $f "# A/B sweep, band $band ($fc Hz), tt 1.8 V VPA 1.5 V 27 C, H = [dict get $opt -h], L0 = $L0 H;\
        written by sweep/ab_sweep.tcl"
    puts $f [format "# switch junction law: Cj0 = %.4e F, Vbi = %.4f V, m = %.4f; probe points (V F): %s" \
        $cj0 $vbi $mj $probe]
    puts $f "# pout_dbm is the total power in the 50-ohm load (all harmonics), eff_pct = pout/P(VPA) (drain only)"
    puts $f "A,B,c0_f,cdb_f,status,vi_turnon_w,pout_dbm,eff_pct,von_pct,vd_peak_v,pdc_w,note"
    set okrows [record_rows $f $rows]
    lassign [choose $okrows [dict get $opt -pmin] [dict get $opt -vonmax]] best why
    if {$best eq ""} {
        close $f
        puts stderr "ab_sweep: band $band: no point ran (see $dir/sweep.log and $csv)"
        exit 1
    }
    puts $f "# pick: [join $best ,] ($why)"
    close $f
    puts "band $band: pick A=[lindex $best 0] B=[lindex $best 1] C0=[format %.3e [lindex $best 2]]\
        cdb=[format %.3e [lindex $best 3]] vi=[format %.3e [lindex $best 5]] pout=[format %.2f [lindex $best 6]] dBm\
        eff=[format %.1f [lindex $best 7]]% von=[format %.1f [lindex $best 8]]% ($why); record $csv"
    dict set picks $band [dict create c0 [lindex $best 2] cdb [lindex $best 3] A [lindex $best 0] B [lindex $best 1]]
}

if {![dict get $opt -write]} exit
if {[llength [dict keys $picks]] != 2} {
    puts stderr "ab_sweep: the banks need both bands' picks; run with -bands {0 1}"
    exit 1
}
source [file join $root sweep banks.tcl]
set text [banks::realise [dict get $picks 0] [dict get $picks 1] [dict get $opt -h]]
set f [open [file join $root spice rb_banks.spice] w]
puts -nonewline $f $text
close $f
puts "wrote spice/rb_banks.spice"
