lappend auto_path [file dirname [file normalize [info script]]]
package require rbmeas 1.0

namespace eval ::pa_post {
    variable carrier [dict create 0 2.4e9 1 1.95e9] ;# per band (Hz)
    variable required {time v_rf v_drain v_gsw v_vcas vs_vpa is_vpa vs_vdrv is_vdrv}
    # stress prefix, figure, required
    variable stress {
        st_thin_  vds_thin_v      1
        st_thick_ vdg_thick_v     1
        st_mim_   vmim_max_v      0
        st_lbvgs_ lbank_vgs_max_v 0
        st_pwdn_  pw_dnw_max_v    0
    }
    variable von_level 0.4   ;# turn-on level of v_gsw (V)
    variable lead_periods 2  ;# periods before the window
    variable rload 50.0      ;# shunt load resistance (ohm); -rload for make vswr's loads
    # A fundamental under 1 nV (-187 dBm in 50 ohms) counts as none.
    variable v1_floor 1e-9
}

proc ::pa_post::fail {message} {
    return -code error -errorcode {PA_POST} $message
}

# options over environment defaults
proc ::pa_post::options {argv} {
    variable carrier
    set opt [dict create -raw "" -freq "" -periods 10 -drift 0 -rload 50]
    if {[llength $argv] % 2} {
        fail "usage: tclsh meas/pa_post.tcl ?-raw FILE? ?-freq HZ? ?-periods N? ?-drift 0|1? ?-rload OHM?"
    }
    foreach {key value} $argv {
        if {![dict exists $opt $key]} {
            fail "unknown option \"$key\"\
                (usage: tclsh meas/pa_post.tcl ?-raw FILE? ?-freq HZ? ?-periods N? ?-drift 0|1?\
                ?-rload OHM?)"
        }
        dict set opt $key $value
    }
    if {[dict get $opt -raw] eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            fail "SIGNOFF_DIR is not set and no -raw FILE is given"
        }
        dict set opt -raw [file join $::env(SIGNOFF_DIR) pa.raw]
    }
    if {[dict get $opt -freq] eq ""} {
        if {![info exists ::env(SIGNOFF_BAND)]} {
            fail "SIGNOFF_BAND is not set and no -freq HZ is given"
        }
        set band $::env(SIGNOFF_BAND)
        if {![string is double -strict $band] || ($band != 0 && $band != 1)} {
            fail "SIGNOFF_BAND is \"$band\"; it must be 0.0 (2.4 GHz) or 1.0 (1.95 GHz)"
        }
        dict set opt -freq [dict get $carrier [expr {int($band)}]]
    }
    set f [dict get $opt -freq]
    if {![string is double -strict $f] || !($f > 0) || $f > $::rbmeas::DBL_MAX} {
        fail "-freq must be a positive frequency in Hz, not \"$f\""
    }
    set n [dict get $opt -periods]
    if {![string is digit -strict $n] || $n < 1 || $n > 100000} {
        fail "-periods must be a whole number from 1 to 100000, not \"$n\""
    }
    dict set opt -periods [scan $n %d]
    if {[dict get $opt -drift] ni {0 1}} {
        fail "-drift must be 0 or 1, not \"[dict get $opt -drift]\""
    }
    set r [dict get $opt -rload]
    if {![string is double -strict $r] || !($r > 0) || $r > $::rbmeas::DBL_MAX} {
        fail "-rload must be a positive resistance in ohm, not \"$r\""
    }
    return $opt
}

# fundamental power into the load and mean supply power over ts..te
proc ::pa_post::window_power {vec f ts te} {
    variable rload
    set t [dict get $vec time]
    lassign [rbmeas::window $t [dict get $vec v_rf] $ts $te] tw rf
    set v1 [rbmeas::harmonic $tw $rf $f 1]
    set pdc 0.0
    foreach supply {vpa vdrv} {
        lassign [rbmeas::window $t [dict get $vec vs_$supply] $ts $te] tw vs
        lassign [rbmeas::window $t [dict get $vec is_$supply] $ts $te] tw is
        set pdc [expr {$pdc + [rbmeas::mean $tw [lmap v $vs i $is {expr {-$v * $i}}]]}]
    }
    return [list [expr {$v1 * $v1 / (2.0 * $rload)}] $pdc]
}

# largest change of a stress group's window maximum
proc ::pa_post::stress_drift {vec ts tm te} {
    variable stress
    set t [dict get $vec time]
    set drift 0.0
    foreach {prefix figure needed} $stress {
        set members [rbmeas::group $vec $prefix]
        if {![dict size $members]} continue
        set peaks {}
        foreach {a b} [list $ts $tm $tm $te] {
            lappend peaks [tcl::mathfunc::max {*}[lmap {name y} $members {
                lindex [rbmeas::extremes [lindex [rbmeas::window $t $y $a $b] 1]] 1
            }]]
        }
        set change [expr {[lindex $peaks 1] - [lindex $peaks 0]}]
        if {abs($change) > abs($drift)} { set drift $change }
    }
    return $drift
}

# name value pairs in print order
proc ::pa_post::figures {rawfile f n {drift 0}} {
    variable required
    variable stress
    variable von_level
    variable lead_periods
    variable v1_floor
    variable rload

    set vec [rbmeas::readraw $rawfile]
    set missing [lmap name $required {
        if {[dict exists $vec $name]} continue
        set name
    }]
    foreach {prefix figure needed} $stress {
        if {$needed && [dict size [rbmeas::group $vec $prefix]] == 0} {
            lappend missing ${prefix}*
        }
    }
    if {[llength $missing]} {
        fail "raw file $rawfile lacks the vector(s) [join $missing {, }]"
    }

    # last n whole periods
    set t [dict get $vec time]
    set period [expr {1.0 / $f}]
    set tend [lindex $t end]
    set held [expr {($tend - [lindex $t 0]) / $period}]
    set windows [expr {$drift ? 2 : 1}]
    if {$held < $windows * $n + $lead_periods - 1e-6} {
        fail [format "the run holds %.3f periods of %g Hz; %d window(s) need %d whole periods and\
            the run %d more before them (%d in all)" $held $f $windows [expr {$windows * $n}] \
            $lead_periods [expr {$windows * $n + $lead_periods}]]
    }
    set tstart [expr {$tend - $n * $period}]
    set tw [rbmeas::slice $t $t $tstart]
    set w [dict create]
    foreach name $required {
        dict set w $name [rbmeas::slice $t [dict get $vec $name] $tstart]
    }

    # fundamental and second harmonic
    set v1 [rbmeas::harmonic $tw [dict get $w v_rf] $f 1]
    set v2 [rbmeas::harmonic $tw [dict get $w v_rf] $f 2]
    if {!($v1 >= $v1_floor)} {
        fail [format "no fundamental at %g Hz on v_rf (|V1| = %g V)" $f $v1]
    }
    if {$v2 == 0} {
        fail "the second harmonic of v_rf is exactly zero; h2_dbc would be minus infinity"
    }
    set p1 [expr {$v1 * $v1 / (2.0 * $rload)}]

    # mean delivered supply power
    foreach supply {vpa vdrv} {
        set p [lmap v [dict get $w vs_$supply] i [dict get $w is_$supply] {expr {-$v * $i}}]
        set pmean($supply) [rbmeas::mean $tw $p]
        if {$pmean($supply) < 0} {
            fail [format "supply %s delivers a negative mean power (%g W) in the window: the sign\
                of is_%s is reversed (ngspice gives the current into the + terminal)" \
                $supply $pmean($supply) $supply]
        }
    }
    set pdc [expr {$pmean(vpa) + $pmean(vdrv)}]
    if {!($pdc > 0)} {
        fail "the supplies deliver no power in the window"
    }

    # drain at turn-on, worst period
    set gsw [dict get $w v_gsw]
    set drain [dict get $w v_drain]
    set ons [rbmeas::crossings $tw $gsw $von_level rise]
    if {[llength $ons] == 0} {
        fail "v_gsw never rises through $von_level V in the window"
    }
    set dpeak [lindex [rbmeas::extremes $drain] 1]
    if {!($dpeak > 0)} {
        fail "v_drain has no positive peak in the window (max $dpeak V)"
    }
    set von [tcl::mathfunc::max {*}[lmap tc $ons {
        expr {100.0 * [rbmeas::at $tw $drain $tc] / $dpeak}
    }]]

    # gate rise and duty
    lassign [rbmeas::extremes $gsw] gmin gmax
    set swing [expr {$gmax - $gmin}]
    set rises [rbmeas::risetimes $tw $gsw [expr {$gmin + 0.1 * $swing}] \
        [expr {$gmin + 0.9 * $swing}]]
    if {$swing <= 0 || [llength $rises] == 0} {
        fail "v_gsw has no whole rising edge in the window (swing $swing V)"
    }
    set rise [expr {[tcl::mathop::+ {*}$rises] / [llength $rises]}]
    set wlen [expr {[lindex $tw end] - [lindex $tw 0]}]
    set duty [expr {100.0 * [rbmeas::timeabove $tw $gsw [expr {$gmin + 0.5 * $swing}]] / $wlen}]

    lassign [rbmeas::extremes [dict get $w v_vcas]] cmin cmax

    set out [list \
        pout_dbm     [expr {10.0 * log10($p1 / 1e-3)}] \
        h2_dbc       [expr {20.0 * log10($v2 / $v1)}] \
        pdc_mw       [expr {1e3 * $pdc}] \
        pdrv_mw      [expr {1e3 * $pmean(vdrv)}] \
        eff_pct      [expr {100.0 * $p1 / $pdc}] \
        von_pct      $von]

    # Stress maxima are taken over the whole run, start-up included, and not over the window.
    foreach {prefix figure needed} $stress {
        set members [rbmeas::group $vec $prefix]
        if {[dict size $members]} {
            lappend out $figure [lindex [rbmeas::worst $members] 0]
        }
    }

    lappend out \
        gsw_rise_ps     [expr {1e12 * $rise}] \
        gsw_duty_pct    $duty \
        vcas_ripple_mv  [expr {1e3 * ($cmax - $cmin)}] \
        periods         $n

    # DRIFT, the last window against the one before
    if {$drift} {
        set tprev [expr {$tend - 2 * $n * $period}]
        lassign [window_power $vec $f $tprev $tstart] p1prev pdcprev
        if {!($p1prev > 0 && $pdcprev > 0)} {
            fail "no output or no supply power in the window before the last"
        }
        lappend out \
            drift_pout_db  [expr {10.0 * log10($p1 / $p1prev)}] \
            drift_eff_pts  [expr {100.0 * ($p1 / $pdc - $p1prev / $pdcprev)}] \
            drift_stress_v [stress_drift $vec $tprev $tstart $tend]
    }
    return $out
}

proc ::pa_post::main {argv} {
    set opt [options $argv]
    variable rload [dict get $opt -rload]
    set figs [figures [dict get $opt -raw] [dict get $opt -freq] [dict get $opt -periods] \
        [dict get $opt -drift]]
    # Every figure is formatted before the first is printed, to avoid partial output on error.
    set lines {}
    foreach {name value} $figs {
        if {![string is double -strict $value] || abs($value) > $::rbmeas::DBL_MAX} {
            fail "figure $name is not a finite number ($value)"
        }
        lappend lines [format "%s = %.6g" $name $value]
    }
    puts [join $lines \n]
}

if {[catch {::pa_post::main $argv} message]} {
    puts stderr "pa_post: error: $message"
    exit 1
}
exit 0
