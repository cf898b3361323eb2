source [file join [file dirname [info script]] simpool.tcl]

set config benches/crossings.toml
set corners {ss_cold ff_hot_lowsup tt_rc_high tt_rc_low}
set benches {driver rb_driver bias rb_bias bankdrv rb_bankdrv lbank rb_lbank iv rb_core}
set options [simpool::options {-jobs 3 -out runs/crossings.txt} $argv \
    "tclsh benches/crossings.tcl ?-jobs N? ?-out FILE?"]

# JUDGEMENT
# Each rule is a figure, a bound and what the block must do; a figure missing or not a number misses.
set rules {
    driver {
        {gsw_duty_pct >= 47 "gsw duty 47-53%"}
        {gsw_duty_pct <= 53 "gsw duty 47-53%"}
        {cin_ff < 30 "carrier input under 30 fF"}
        {guard_margin_v > 0 "guard does not trip in normal running"}
    }
    bias {
        {vcas_share >= 0.95 "vcas 0.95-0.99 of VDRV"}
        {vcas_share <= 0.99 "vcas 0.95-0.99 of VDRV"}
    }
    bankdrv {
        {high_share_gd >= 0.9 "gd rail to rail within 10%"}
        {low_share_gd <= 0.1 "gd rail to rail within 10%"}
        {high_share_gl >= 0.9 "gl rail to rail within 10%"}
        {low_share_gl <= 0.1 "gl rail to rail within 10%"}
    }
    lbank {
        {jsd_fwd_max_v <= 0.5 "no terminal junction forward above 0.5 V"}
        {pw_dnw_max_v <= 0.5 "no p-well/deep-n-well junction forward above 0.5 V"}
        {dnw_sub_fwd_max_v <= 0.5 "no deep-n-well/substrate junction forward above 0.5 V"}
        {vgs_max_v < 0.3 "gates off: none more than 0.3 V over the lower of its drain and source"}
    }
    iv {
        {id_1v5_ma > 0 "iv figures recorded"}
        {ron_ohm > 0 "iv figures recorded"}
        {coss_1v5_pf > 0 "iv figures recorded"}
    }
}

proc judge {rules figures} {
    set misses {}
    foreach rule $rules {
        lassign $rule name op bound what
        if {![dict exists $figures $name]} {
            lappend misses "$name missing ($what)"
            continue
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value] || ![expr [list $value $op $bound]]} {
            lappend misses "$name = $value, needs $op $bound ($what)"
        }
    }
    return $misses
}

# RUNS
set jobs {}
foreach {bench cell} $benches {
    foreach corner $corners {
        lappend jobs $bench/$corner $bench [list signoff sim $config $bench --corner $corner \
            --out build/crossings/${bench}_$corner]
    }
}
set started [clock seconds]
set results [simpool::run $jobs [dict get $options -jobs]]

# RECORD
set empty 0
set lines {}
set verdicts {}
foreach {bench cell} $benches {
    foreach corner $corners {
        lassign [dict get $results $bench/$corner] status output figures
        lappend lines [simpool::line "$bench $corner" $status $output $figures]
        if {[dict size $figures] == 0} {
            incr empty
            lappend verdicts [format "%-10s %-8s %-14s MISS no figures: %s" $cell $bench $corner \
                [simpool::reason $output]]
            continue
        }
        set misses [judge [dict get $rules $bench] $figures]
        if {[llength $misses]} {
            lappend verdicts [format "%-10s %-8s %-14s MISS %s" $cell $bench $corner [join $misses {; }]]
        } else {
            lappend verdicts [format "%-10s %-8s %-14s ok" $cell $bench $corner]
        }
    }
}
simpool::record [dict get $options -out] \
    "Block benches at the crossings, schematic (benches/crossings.toml, make crossings)." $started \
    "; corners:" [list {
        "  ss_cold        ss, VDRV 1.62 V, VPA 1.65 V, -40 C, res and cap high"
        "  ff_hot_lowsup  ff, VDRV 1.62 V, VPA 1.35 V, 85 C, res and cap low"
        "  tt_rc_high     tt, VDRV 1.8 V, VPA 1.5 V, 27 C, res and cap high"
        "  tt_rc_low      tt, VDRV 1.8 V, VPA 1.5 V, 27 C, res and cap low"
    } [list FIGURES [join $lines \n]] [list VERDICTS [join $verdicts \n]]]
puts [join $verdicts \n]

if {$empty} {
    puts stderr "crossings: $empty run(s) gave no figures"
    exit 1
}
