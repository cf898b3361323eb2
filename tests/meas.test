package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set post [file join $root meas pa_post.tcl]
lappend auto_path [file join $root meas]
package require rbmeas 1.0

set PI [expr {acos(-1.0)}]

# HELPERS

# A missing ngspice or a failing deck fails the tests rather than skipping them.
proc spice {} {
    global cases spice_done
    if {[info exists spice_done]} {
        return
    }
    set old [pwd]
    cd $cases
    try {
        foreach f [glob -nocomplain sine_*.raw] {
            file delete $f
        }
        set status [catch {exec ngspice -b sine.sp 2>@1} log]
        foreach f {sine_1v sine_1v_ascii sine_2v sine_h2 sine_band1 sine_rev_vpa sine_rev_vdrv} {
            if {![file exists $f.raw]} {
                error "ngspice did not write $f.raw (status $status):\n$log"
            }
        }
    } finally {
        cd $old
    }
    set spice_done 1
}

proc case {name} {
    global cases
    return [file join $cases $name]
}

# post script as a process
proc runpost {envset args} {
    global post

    # SIGNOFF environment
    set saved {}
    foreach key {SIGNOFF_DIR SIGNOFF_BAND} {
        if {[info exists ::env($key)]} {
            dict set saved $key $::env($key)
            unset ::env($key)
        }
    }
    dict for {key value} $envset {
        if {$value ne "-unset"} {
            set ::env($key) $value
        }
    }
    try {
        lassign [chan pipe] rerr werr
        set fd [open |[list [info nameofexecutable] $post {*}$args 2>@ $werr] r]
        close $werr
        set out [read $fd]
        set err [read $rerr]
        close $rerr
        set status 0
        if {[catch {close $fd} msg opts]} {
            set code [dict get $opts -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        }
    } finally {
        foreach key {SIGNOFF_DIR SIGNOFF_BAND} {
            unset -nocomplain ::env($key)
        }
        dict for {key value} $saved {
            set ::env($key) $value
        }
    }

    # figure lines
    set figs [dict create]
    set lines {}
    foreach line [split $out \n] {
        if {[string match "*= *" $line]} {
            lappend lines $line
        }
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figs $name $value
        }
    }
    return [dict create status $status out $out err $err figs $figs lines $lines]
}

# run that must pass
proc figures {args} {
    set r [runpost {} {*}$args]
    if {[dict get $r status] != 0} {
        error "pa_post failed: [dict get $r err]"
    }
    return [dict get $r figs]
}

# run that must fail
proc failure {envset args} {
    set r [runpost $envset {*}$args]
    return [list status=[expr {[dict get $r status] != 0}] lines=[llength [dict get $r lines]] \
        [string trim [dict get $r err]]]
}

proc near {value want reltol} {
    expr {abs($value - $want) <= $reltol * abs($want)}
}

# raw file as ngspice writes it
proc writeraw {file vectors {form binary}} {
    set names [dict keys $vectors]
    set n [llength $names]
    set npoints [llength [dict get $vectors [lindex $names 0]]]
    set head "Title: rbmeas test\nDate: Thu Jan  1 00:00:00  1970\nPlotname: Transient Analysis\n"
    append head "Flags: real\nNo. Variables: $n\nNo. Points: $npoints\nVariables:\n"
    set i 0
    foreach name $names {
        set type [expr {$i == 0 ? "time" : [string match i(* $name] ? "current" : "voltage"}]
        append head "\t$i\t$name\t$type\n"
        incr i
    }
    set columns [dict values $vectors]
    set fd [open $file wb]
    if {$form eq "binary"} {
        puts -nonewline $fd "${head}Binary:\n"
        set flat {}
        for {set k 0} {$k < $npoints} {incr k} {
            foreach c $columns {
                lappend flat [lindex $c $k]
            }
        }
        puts -nonewline $fd [binary format q* $flat]
    } else {
        puts -nonewline $fd "${head}Values:\n"
        for {set k 0} {$k < $npoints} {incr k} {
            set row " $k"
            foreach c $columns {
                append row "\t[lindex $c $k]\n"
            }
            puts $fd $row
        }
    }
    close $fd
}

# gate pulse, duty above half swing
proc gate {t f {tr 40e-12} {tf 20e-12} {d 0.4}} {
    set T [expr {1.0 / $f}]
    set ph [expr {fmod($t, $T)}]
    set pw [expr {$d * $T - ($tr + $tf) / 2.0}]
    if {$ph < $tr} {
        return [expr {1.8 * $ph / $tr}]
    } elseif {$ph < $tr + $pw} {
        return 1.8
    } elseif {$ph < $tr + $pw + $tf} {
        return [expr {1.8 * (1.0 - ($ph - $tr - $pw) / $tf)}]
    }
    return 0.0
}

# synthetic bench-pa run
proc synth {file nper over {ppp 200} {form binary}} {
    set f 2.4e9
    set w [expr {2.0 * $::PI * $f}]
    set vecs [dict create \
        time          {{t p} {return $t}} \
        v(v_rf)       [list {t p} "expr {sin($w * \$t)}"] \
        v(v_drain)    [list {t p} "expr {1.0 + sin($w * \$t)}"] \
        v(v_gsw)      [list {t p} "gate \$t $f"] \
        v(v_vcas)     {{t p} {return 3.3}} \
        v(vs_vpa)     {{t p} {return 1.5}} \
        i(is_vpa)     {{t p} {return -0.01}} \
        v(vs_vdrv)    {{t p} {return 1.8}} \
        i(is_vdrv)    {{t p} {return -0.002}} \
        v(st_thin_a)  {{t p} {return 1.0}} \
        v(st_thick_a) {{t p} {return 3.0}}]
    # lambdas of t and period p
    dict for {name lambda} $over {
        if {$lambda eq ""} {
            dict unset vecs $name
        } else {
            dict set vecs $name $lambda
        }
    }
    set npoints [expr {$nper * $ppp + 1}]
    set T [expr {1.0 / $f}]
    set out [dict create]
    dict for {name lambda} $vecs {
        set values {}
        for {set k 0} {$k < $npoints} {incr k} {
            set t [expr {$k * $T / $ppp}]
            lappend values [apply $lambda $t [expr {$k / $ppp}]]
        }
        dict set out $name $values
    }
    writeraw $file $out $form
}

# KNOWN TONES, SUPPLIES AND GATE

test meas-1.1 {a 1 V sine into 50 ohms is 10 mW (ngspice binary raw, band 0)} -body {
    spice
    set r [runpost [list SIGNOFF_DIR $cases SIGNOFF_BAND 0.0] -raw [case sine_1v.raw]]
    set p [expr {10 ** ([dict get $r figs pout_dbm] / 10.0)}]
    list [dict get $r status] [near $p 10.0 1e-3]
} -result {0 1}

test meas-1.2 {DC supplies of known power: pdc 20 mW, driver 5 mW, efficiency 50 %} -body {
    spice
    set g [figures -raw [case sine_1v.raw] -freq 2.4e9]
    list [near [dict get $g pdc_mw] 20.0 1e-3] [near [dict get $g pdrv_mw] 5.0 1e-3] \
        [near [dict get $g eff_pct] 50.0 1e-3]
} -result {1 1 1}

test meas-1.3 {SIGNOFF_DIR alone finds pa.raw in the run folder} -body {
    spice
    set dir [case run_band0.raw]
    file delete -force $dir
    file mkdir $dir
    file copy [case sine_1v.raw] [file join $dir pa.raw]
    set r [runpost [list SIGNOFF_DIR $dir SIGNOFF_BAND 0.0]]
    list [dict get $r status] [near [dict get $r figs pout_dbm] 10.0 5e-4]
} -result {0 1}

test meas-1.4 {band 1 is 1.95 GHz: its tone gives 10 dBm there and not at 2.4 GHz} -body {
    spice
    set r1 [runpost {SIGNOFF_BAND 1.0} -raw [case sine_band1.raw]]
    set r0 [runpost {SIGNOFF_BAND 0.0} -raw [case sine_band1.raw]]
    list [dict get $r1 status] [near [dict get $r1 figs pout_dbm] 10.0 5e-4] \
        [expr {abs([dict get $r0 figs pout_dbm] - 10.0) > 3.0}]
} -result {0 1 1}

test meas-1.5 {the ASCII raw file of the same run gives the same figures as the binary one} -body {
    spice
    set b [figures -raw [case sine_1v.raw] -freq 2.4e9]
    set a [figures -raw [case sine_1v_ascii.raw] -freq 2.4e9]
    set diff {}
    dict for {name value} $b {
        if {![near [dict get $a $name] $value 1e-9]} {
            lappend diff $name
        }
    }
    list [dict size $b] $diff
} -result {13 {}}

test meas-2.1 {the amplitude doubled reads +6.02 dB} -body {
    spice
    set g1 [figures -raw [case sine_1v.raw] -freq 2.4e9]
    set g2 [figures -raw [case sine_2v.raw] -freq 2.4e9]
    set step [expr {[dict get $g2 pout_dbm] - [dict get $g1 pout_dbm]}]
    expr {abs($step - 20.0 * log10(2.0)) < 0.01}
} -result 1

test meas-6.1 {a second harmonic at -20 dBc reads within 0.05 dB; the pure tone reads far lower} -body {
    spice
    set h [figures -raw [case sine_h2.raw] -freq 2.4e9]
    set p [figures -raw [case sine_1v.raw] -freq 2.4e9]
    list [expr {abs([dict get $h h2_dbc] + 20.0) < 0.05}] [expr {[dict get $p h2_dbc] < -60}] \
        [near [dict get $h pout_dbm] 10.0 5e-4]
} -result {1 1 1}

test meas-6.2 {gate: 10-90 % rise of a 40 ps ramp is 32 ps (the 20 ps fall is not taken); duty 40 %} -body {
    spice
    set g [figures -raw [case sine_1v.raw] -freq 2.4e9]
    list [near [dict get $g gsw_rise_ps] 32.0 1e-3] [near [dict get $g gsw_duty_pct] 40.0 1e-3]
} -result {1 1}

test meas-6.3 {von: v_drain = 1 + sin(wt) at the rising 0.4 V crossing, over its 2 V peak} -body {
    spice
    set g [figures -raw [case sine_1v.raw] -freq 2.4e9]
    set tc [expr {0.4 / 1.8 * 40e-12}]
    set want [expr {100.0 * (1.0 + sin(2.0 * $PI * 2.4e9 * $tc)) / 2.0}]
    near [dict get $g von_pct] $want 1e-3
} -result 1

test meas-6.4 {stress maxima, cascode ripple and the period count of the ngspice run} -body {
    spice
    set g [figures -raw [case sine_1v.raw] -freq 2.4e9]
    list [near [dict get $g vds_thin_v] 2.0 1e-4] [near [dict get $g vdg_thick_v] 3.305 1e-4] \
        [near [dict get $g vmim_max_v] 1.8 1e-4] [near [dict get $g vcas_ripple_mv] 10.0 1e-3] \
        [dict get $g periods] [dict exists $g lbank_vgs_max_v] [dict exists $g pw_dnw_max_v]
} -result {1 1 1 1 10 0 0}

# REVERSED SUPPLY CURRENT

test meas-3.1 {vpa current sign reversed: an error that names the sign, no figure} -body {
    spice
    failure {} -raw [case sine_rev_vpa.raw] -freq 2.4e9
} -match glob -result {status=1 lines=0 {*supply vpa delivers a negative mean power*reversed*}}

test meas-3.2 {vdrv current sign reversed: an error that names the sign, no figure} -body {
    spice
    failure {} -raw [case sine_rev_vdrv.raw] -freq 2.4e9
} -match glob -result {status=1 lines=0 {*supply vdrv delivers a negative mean power*reversed*}}

# MISSING AND BROKEN RAW FILES

test meas-4.1 {missing raw file in the run folder: non-zero exit, message, no figure} -body {
    set dir [case run_empty.raw]
    file delete -force $dir
    file mkdir $dir
    failure [list SIGNOFF_DIR $dir SIGNOFF_BAND 0.0]
} -match glob -result {status=1 lines=0 {pa_post: error: raw file */pa.raw does not exist}}

test meas-4.2 {binary raw file cut short by 100 bytes: truncated, no figure} -body {
    spice
    set fd [open [case sine_1v.raw] rb]
    set data [read $fd]
    close $fd
    set fd [open [case cut_data.raw] wb]
    puts -nonewline $fd [string range $data 0 end-100]
    close $fd
    failure {SIGNOFF_BAND 0.0} -raw [case cut_data.raw]
} -match glob -result {status=1 lines=0 {*is truncated: the header promises 7216 points*}}

test meas-4.3 {raw file cut inside its header: truncated, no figure} -body {
    spice
    set fd [open [case sine_1v.raw] rb]
    set data [read $fd]
    close $fd
    set fd [open [case cut_head.raw] wb]
    puts -nonewline $fd [string range $data 0 [string first "v(v_gsw)" $data]]
    close $fd
    failure {SIGNOFF_BAND 0.0} -raw [case cut_head.raw]
} -match glob -result {status=1 lines=0 {*truncated file?*}}

test meas-4.4 {empty raw file: an error, no figure} -body {
    close [open [case empty.raw] w]
    failure {SIGNOFF_BAND 0.0} -raw [case empty.raw]
} -match glob -result {status=1 lines=0 {*is empty}}

test meas-4.5 {ASCII raw file with its last point missing: truncated} -body {
    spice
    set fd [open [case sine_1v_ascii.raw] r]
    set text [read $fd]
    close $fd
    set fd [open [case cut_ascii.raw] w]
    puts -nonewline $fd [string range $text 0 [string last " 7215\t" $text]-1]
    close $fd
    failure {} -raw [case cut_ascii.raw] -freq 2.4e9
} -match glob -result {status=1 lines=0 {*is truncated*}}

test meas-4.6 {SIGNOFF_BAND missing or not 0/1, SIGNOFF_DIR missing: errors, no figure} -body {
    spice
    list \
        [failure {SIGNOFF_BAND -unset} -raw [case sine_1v.raw]] \
        [failure {SIGNOFF_BAND 2.0} -raw [case sine_1v.raw]] \
        [failure {SIGNOFF_BAND 0.5} -raw [case sine_1v.raw]] \
        [failure {SIGNOFF_DIR -unset SIGNOFF_BAND 0.0}] \
        [failure {} -raw [case sine_1v.raw] -freq 2.4e9 -bogus 1]
} -match glob -result {{status=1 lines=0 {*SIGNOFF_BAND is not set*}}\
    {status=1 lines=0 {*SIGNOFF_BAND is "2.0"*}} {status=1 lines=0 {*SIGNOFF_BAND is "0.5"*}}\
    {status=1 lines=0 {*SIGNOFF_DIR is not set*}} {status=1 lines=0 {*unknown option "-bogus"*}}}

test meas-4.7 {a required vector missing, or no st_thin_* at all: an error naming them} -body {
    synth [case no_vcas.raw] 14 {v(v_vcas) "" v(st_thin_a) ""}
    failure {} -raw [case no_vcas.raw] -freq 2.4e9
} -match glob -result {status=1 lines=0 {*lacks the vector(s) v_vcas, st_thin_\*}}

test meas-4.8 {no rising v_gsw crossing in the window: an error} -body {
    synth [case gsw_flat.raw] 14 {v(v_gsw) {{t p} {expr {$p < 4 ? [gate $t 2.4e9] : 0.2}}}}
    failure {} -raw [case gsw_flat.raw] -freq 2.4e9
} -match glob -result {status=1 lines=0 {*v_gsw never rises through 0.4 V in the window*}}

test meas-4.9 {no fundamental (v_rf flat zero): an error} -body {
    synth [case rf_zero.raw] 14 {v(v_rf) {{t p} {return 0.0}}}
    failure {} -raw [case rf_zero.raw] -freq 2.4e9
} -match glob -result {status=1 lines=0 {*no fundamental at 2.4e+09 Hz*}}

# WORST-OF PICKS

test meas-5.1 {stress max: peak 1.7 V in the first vector, in start-up; the second stays 1.2 V} -body {
    synth [case st_first.raw] 14 {
        v(st_thin_a) {{t p} {expr {$p == 0 ? 1.7 : 1.0}}}
        v(st_thin_b) {{t p} {return 1.2}}
    }
    dict get [figures -raw [case st_first.raw] -freq 2.4e9] vds_thin_v
} -result 1.7

test meas-5.2 {stress max: the first vector stays 1.2 V, the peak 1.7 V is late in the second} -body {
    synth [case st_second.raw] 14 {
        v(st_thin_a) {{t p} {return 1.2}}
        v(st_thin_b) {{t p} {expr {$p == 13 ? 1.7 : 1.0}}}
    }
    dict get [figures -raw [case st_second.raw] -freq 2.4e9] vds_thin_v
} -result 1.7

test meas-5.3 {every stress group takes its own maximum; absent optional groups print nothing} -body {
    synth [case st_groups.raw] 14 {
        v(st_thick_a) {{t p} {expr {$p == 1 ? 4.4 : 3.0}}}
        v(st_thick_b) {{t p} {return 4.1}}
        v(st_mim_a)   {{t p} {return 2.2}}
        v(st_mim_b)   {{t p} {expr {$p == 12 ? 2.6 : 0.0}}}
        v(st_lbvgs_a) {{t p} {return 3.1}}
        v(st_pwdn_a)  {{t p} {expr {$p == 0 ? 1.9 : 0.5}}}
    }
    set g [figures -raw [case st_groups.raw] -freq 2.4e9]
    synth [case st_bare.raw] 14 {}
    set bare [figures -raw [case st_bare.raw] -freq 2.4e9]
    list [dict get $g vdg_thick_v] [dict get $g vmim_max_v] [dict get $g lbank_vgs_max_v] \
        [dict get $g pw_dnw_max_v] [dict exists $bare vmim_max_v] \
        [dict exists $bare lbank_vgs_max_v] [dict exists $bare pw_dnw_max_v]
} -result {4.4 2.6 3.1 1.9 0 0 0}

# The window of 14 periods is periods 4 to 13, so a bump in period 1 must not count.
proc drain_with {bumps} {
    # period -> drain at turn-on
    set f 2.4e9
    set T [expr {1.0 / $f}]
    return [list {t p} [format {
        set ph [expr {fmod($t, %.17g) / %.17g}]
        set b [dict create %s]
        if {$ph < 0.1 && [dict exists $b $p]} {
            return [dict get $b $p]
        }
        return [expr {$ph > 0.5 && $ph < 0.9 ? 0.1 + 2.9 * (1.0 - abs($ph - 0.7) / 0.2) : 0.1}]
    } $T $T $bumps]]
}

test meas-5.4 {von worst period: 0.9 V early in the window, 0.6 V late: 30 %} -body {
    synth [case von_early.raw] 14 [list v(v_drain) [drain_with {1 2.0 4 0.9 13 0.6}]]
    set g [figures -raw [case von_early.raw] -freq 2.4e9]
    near [dict get $g von_pct] 30.0 1e-6
} -result 1

test meas-5.5 {von worst period: 0.6 V early in the window, 0.9 V late: 30 %} -body {
    synth [case von_late.raw] 14 [list v(v_drain) [drain_with {1 2.0 4 0.6 13 0.9}]]
    set g [figures -raw [case von_late.raw] -freq 2.4e9]
    near [dict get $g von_pct] 30.0 1e-6
} -result 1

# SHORT RUN

test meas-7.1 {16.8 periods in the run: 14 periods (needs 16) pass} -body {
    spice
    dict get [figures -raw [case sine_1v.raw] -freq 2.4e9 -periods 14] periods
} -result 14

test meas-7.2 {16.8 periods in the run: 15 periods (needs 17) fail, saying why} -body {
    spice
    failure {} -raw [case sine_1v.raw] -freq 2.4e9 -periods 15
} -match glob -result {status=1 lines=0 {*the run holds 16.800 periods*15 whole periods*2 more*}}

test meas-7.3 {a bad -periods value: an error} -body {
    spice
    failure {} -raw [case sine_1v.raw] -freq 2.4e9 -periods 0
} -match glob -result {status=1 lines=0 {*-periods must be a whole number*}}

test meas-7.4 {-rload 25: the same tone is twice the power, +3.01 dB; a bad -rload is an error} -body {
    spice
    set g50 [figures -raw [case sine_1v.raw] -freq 2.4e9]
    set g25 [figures -raw [case sine_1v.raw] -freq 2.4e9 -rload 25]
    list [near [expr {[dict get $g25 pout_dbm] - [dict get $g50 pout_dbm]}] [expr {10.0 * log10(2.0)}] 1e-4] \
        [failure {} -raw [case sine_1v.raw] -freq 2.4e9 -rload 0] \
        [failure {} -raw [case sine_1v.raw] -freq 2.4e9 -rload ohm]
} -match glob -result {1 {status=1 lines=0 {*-rload must be a positive resistance*}} {status=1 lines=0 {*-rload must be a positive resistance*}}}

# GARBLED FILES

proc edit_ascii {from to map} {
    set fd [open [case $from] r]
    set text [read $fd]
    close $fd
    set fd [open [case $to] w]
    puts -nonewline $fd [string map $map $text]
    close $fd
}

test meas-8.1 {a header line not understood: an error naming it} -body {
    spice
    edit_ascii sine_1v_ascii.raw garbled_head.raw {"No. Points: 7216" "No. Pints: 7216"}
    failure {} -raw [case garbled_head.raw] -freq 2.4e9
} -match glob -result {status=1 lines=0 {*header line * not understood: "No. Pints: 7216"}}

test meas-8.2 {a non-numeric ASCII value: an error naming it} -body {
    spice
    edit_ascii sine_1v_ascii.raw garbled_value.raw {"\n 100\t" "\n 100\t1.0e-1x\n\t"}
    # The edit adds a value, and the point's last value is dropped to keep the count.
    set fd [open [case garbled_value.raw] r]
    set text [read $fd]
    close $fd
    set k [string first "\n 101\t" $text]
    set cut [string last "\n\t" $text $k-1]
    set fd [open [case garbled_value.raw] w]
    puts -nonewline $fd [string range $text 0 $cut-1][string range $text $k end]
    close $fd
    failure {} -raw [case garbled_value.raw] -freq 2.4e9
} -match glob -result {status=1 lines=0 {*value "1.0e-1x" of point 100, variable 0, is not a number}}

test meas-8.3 {a complex plot and a header promising more variables than it lists: errors} -body {
    spice
    edit_ascii sine_1v_ascii.raw complex.raw {"Flags: real" "Flags: complex"}
    edit_ascii sine_1v_ascii.raw more_vars.raw {"No. Variables: 13" "No. Variables: 14"}
    list [failure {} -raw [case complex.raw] -freq 2.4e9] \
        [failure {} -raw [case more_vars.raw] -freq 2.4e9]
} -match glob -result {{status=1 lines=0 {*flag "complex" not supported*}}\
    {status=1 lines=0 {*variable line * not understood (variable 13 expected)*}}}

test meas-8.4 {a NaN in a binary raw file: an error} -body {
    synth [case nan.raw] 14 {v(v_rf) {{t p} {if {$t > 2e-9 && $t < 2.01e-9} {return NaN}; return 1.0}}}
    failure {} -raw [case nan.raw] -freq 2.4e9
} -match glob -result {status=1 lines=0 {*vector v_rf holds a value that is not a finite number (NaN at point*}}

# LIBRARY

test rbmeas-1.1 {slice interpolates the window start: the trapezoid mean of y = t on a coarse grid} -body {
    # steps 0.3 and 0.7
    set t {}
    set x 0.0
    for {set k 0} {$k < 20} {incr k} {
        lappend t $x
        set x [expr {$x + ($k % 2 ? 0.7 : 0.3)}]
    }
    set ts 2.05
    set tw [rbmeas::slice $t $t $ts]
    set m [rbmeas::mean $tw $tw]
    list [lindex $tw 0] [expr {abs($m - ($ts + [lindex $t end]) / 2.0) < 1e-12}]
} -result {2.05 1}

test rbmeas-1.2 {Fourier amplitude on an uneven fine grid, exactly 7 periods: 0.8 V at k = 1} -body {
    expr {srand(7)}
    set f 1e9
    set t {}
    set y {}
    set x 0.0
    for {set k 0} {$k < 100000 && $x < 9e-9} {incr k} {
        lappend t $x
        lappend y [expr {0.3 + 0.8 * cos(2.0 * $PI * $f * $x + 0.4)}]
        set x [expr {$x + (0.2 + 0.8 * rand()) * 4e-12}]
    }
    set tw [rbmeas::slice $t $t [expr {[lindex $t end] - 7.0 / $f}]]
    set yw [rbmeas::slice $t $y [lindex $tw 0]]
    list [near [rbmeas::harmonic $tw $yw $f 1] 0.8 1e-4] [near [rbmeas::mean $tw $yw] 0.3 1e-4] \
        [expr {[rbmeas::harmonic $tw $yw $f 2] < 1e-4}]
} -result {1 1 1}

test rbmeas-2.1 {rise time counts from the last rise through 10 % before 90 %: a foot that dips back} -body {
    # foot past 10 %, ramp 0.1 to 1.8
    set t {0 1 2 3 20 21}
    set y {0.0 0.3 0.1 0.1 1.8 1.8}
    set r [rbmeas::risetimes $t $y 0.18 1.62]
    list [llength $r] [expr {abs([lindex $r 0] - (1.52 - 0.08) / 1.7 * 17.0) < 1e-9}]
} -result {1 1}

test rbmeas-2.2 {crossings: rising and falling instants by linear interpolation} -body {
    set t {0 1 2 3 4}
    set y {0.0 1.0 0.0 1.0 0.0}
    list [rbmeas::crossings $t $y 0.25 rise] [rbmeas::crossings $t $y 0.25 fall]
} -result {{0.25 2.25} {1.75 3.75}}

# DRIFT BETWEEN THE LAST TWO WINDOWS

test meas-10.1 {a steady run drifts by nothing} -body {
    synth [case drift_none.raw] 24 {}
    set g [figures -raw [case drift_none.raw] -freq 2.4e9 -drift 1]
    lmap name {drift_pout_db drift_eff_pts drift_stress_v} { expr {abs([dict get $g $name]) < 1e-6} }
} -result {1 1 1}

# The MIM steps a period after the window's start: the window before ends on that start's sample.
test meas-10.2 {v_rf up 10 % and a MIM up 0.1 V in the last window: +0.828 dB, +11.29 points, +0.1 V} -body {
    synth [case drift_step.raw] 24 [list \
        v(v_rf)     [list {t p} "expr {(\$p >= 14 ? 1.1 : 1.0) * sin(2.0 * $::PI * 2.4e9 * \$t)}"] \
        v(st_mim_a) {{t p} {expr {$p >= 15 ? 2.1 : 2.0}}}]
    set g [figures -raw [case drift_step.raw] -freq 2.4e9 -drift 1]
    list [near [dict get $g drift_pout_db] [expr {20.0 * log10(1.1)}] 1e-3] \
        [near [dict get $g drift_eff_pts] [expr {100.0 * 0.21 * 0.01 / 0.0186}] 1e-3] \
        [near [dict get $g drift_stress_v] 0.1 1e-6] [dict exists [figures -raw [case drift_step.raw] -freq 2.4e9] drift_pout_db]
} -result {1 1 1 0}

test meas-10.3 {21 periods hold no two windows of 10 with their lead: an error, no figure} -body {
    synth [case drift_short.raw] 21 {}
    failure {} -raw [case drift_short.raw] -freq 2.4e9 -drift 1
} -match glob -result {status=1 lines=0 {*2 window(s) need 20 whole periods*22 in all*}}

test meas-10.4 {a bad -drift value: an error} -body {
    synth [case drift_none.raw] 24 {}
    failure {} -raw [case drift_none.raw] -freq 2.4e9 -drift yes
} -match glob -result {status=1 lines=0 {*-drift must be 0 or 1*}}

# SPEED

# time recorded, never checked
test meas-9.1 {a 30,000-point raw file of 15 vectors, its time printed} -body {
    synth [case big.raw] 150 {
        v(st_thin_b) {{t p} {return 1.1}}
        v(st_thick_b) {{t p} {return 3.1}}
        v(st_mim_a) {{t p} {return 1.0}}
        v(st_pwdn_a) {{t p} {return 0.5}}
    }
    set t0 [clock milliseconds]
    set g [figures -raw [case big.raw] -freq 2.4e9]
    set ms [expr {[clock milliseconds] - $t0}]
    puts "    pa_post on big.raw: $ms ms"
    dict get $g periods
} -result 10

cleanupTests
