source [file join [file dirname [info script]] simpool.tcl]

set config benches/blocks.toml
set options [simpool::options {-jobs 3 -out runs/robust.txt -corners {tt ss_hot ss_cold ff_hot ff_cold_lowdrv}
    -bands {0 1} -cases {2 3 1}} $argv \
    "tclsh benches/robust.tcl ?-jobs N? ?-out FILE? ?-corners LIST? ?-bands LIST? ?-cases LIST?"]
foreach case [dict get $options -cases] {
    if {$case ni {1 2 3}} {
        puts stderr "robust: case must be 1, 2 or 3, not \"$case\""
        exit 2
    }
}
set limits {thick 5.5 thin 1.98 gsw 0.4 mim 5}
set casename {1 stuck 2 band 3 pd}

# STRESS VECTORS IN STEP WITH BENCH PA
# The whole-circuit stresses must be the ones bench pa judges, so the deck's "let st_" lines must equal
# pa.sp's, each must be measured, and every node they read must be saved.
proc deck_lines {file} {
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}
proc stress_lets {lines} {
    lmap line $lines {
        if {![regexp {^let\s+st_} $line]} continue
        regsub -all {\s+} [string trim $line] " "
    }
}
set pa [stress_lets [deck_lines benches/pa.sp]]
set deck [deck_lines benches/robust.sp]
set mine [stress_lets $deck]
set problems {}
foreach line $pa {
    if {$line ni $mine} { lappend problems "benches/robust.sp lacks: $line" }
}
foreach line $mine {
    if {$line ni $pa} { lappend problems "benches/pa.sp has no: $line" }
}
set measured {}
set saved {}
foreach line $deck {
    if {[regexp {^foreach\s+vec\s+(.*)$} $line -> names]} { lappend measured {*}$names }
    if {[regexp -nocase {^\.save\s+(.*)$} $line -> nodes]} { lappend saved {*}[string tolower $nodes] }
}
foreach line $mine {
    regexp {^let (st_\w+)} $line -> name
    if {$name ni $measured} { lappend problems "$name is not measured (no foreach vec line names it)" }
    foreach node [regexp -all -inline {v\([^)]+\)} $line] {
        if {[string tolower $node] ni $saved} { lappend problems "$node is read by $name but not saved" }
    }
}
if {[llength $problems]} {
    puts stderr "robust: benches/robust.sp is out of step with benches/pa.sp:\n  [join $problems "\n  "]"
    exit 2
}

# RUNS
# The band changes run longest, so they start first.
set jobs {}
foreach case [dict get $options -cases] {
    foreach corner [dict get $options -corners] {
        foreach band [dict get $options -bands] {
            lappend jobs "$corner $band $case" robust [list signoff sim $config robust --corner $corner \
                --at band=$band --at case=$case --out build/robust/${corner}_band${band}_case$case]
        }
    }
}
set started [clock seconds]
set results [simpool::run $jobs [dict get $options -jobs]]

# JUDGEMENT
proc worst {figures pattern} {
    set values [dict values [dict filter $figures key $pattern]]
    if {![llength $values]} { return "" }
    set top -1e9
    foreach value $values {
        if {![string is double -strict $value]} { return "" }
        set top [expr {max($top, $value)}]
    }
    return $top
}
proc number {value {format %.3f}} {
    if {![string is double -strict $value]} { return - }
    return [format $format $value]
}
proc show {figures name {format %.3f}} {
    if {![dict exists $figures $name]} { return - }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} { return $value }
    return [format $format $value]
}

set fails {}
set lines {}
set table {}
foreach {key bench command} $jobs {
    lassign $key corner band case
    lassign [dict get $results $key] status output figures
    set label "$corner band $band case $case ([dict get $casename $case])"
    lappend lines [simpool::line $label $status $output $figures]
    if {[dict size $figures] == 0} {
        lappend fails "FAIL $label: no figures: [simpool::reason $output]"
        lappend table [format "| %s | %s | %s | no figures | | | | | | |" $corner $band $case]
        continue
    }
    set thick [worst $figures max_st_thick_*]
    set thin [worst $figures max_st_thin_*]
    set gsw [show $figures gsw_pd_max_v %.4f]
    foreach {what value limit} [list "thick-oxide drain-gate" $thick [dict get $limits thick] \
            "M1 Vds" $thin [dict get $limits thin] "gsw in power-down" $gsw [dict get $limits gsw] \
            "MIM" [show $figures vmim_max_v %.4f] [dict get $limits mim]] {
        if {![string is double -strict $value]} {
            lappend fails "FAIL $label: $what not measured"
        } elseif {$value > $limit} {
            lappend fails [format "FAIL %s: %s %.3f V over %.2f V" $label $what $value $limit]
        }
    }
    switch $case {
        1 { set timing "gsw off [show $figures gsw_stuck_off_ns %.2f] ns after sticking,\
                [show $figures gsw_at_pd_v %.2f] V at pd, off [show $figures gsw_pd_off_ns %.2f] ns after" }
        2 { set timing "settle [show $figures drain_settle_ns %.1f]/[show $figures drain_settle_3pct_ns %.1f]\
                ns, gates\
                [show $figures lb_gate1_settled_pct %.0f]/[show $figures lb_gate2_settled_pct %.0f]%,\
                t/m [show $figures lb_t_settled_pct %.0f]/[show $figures lb_m_settled_pct %.0f]%" }
        3 { set timing "off [show $figures gsw_pd_off_ns %.2f] ns, restart [show $figures restart_ns %.2f] ns" }
    }
    lappend table [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s |" $corner $band $case \
        [number $thick] [number $thin] [show $figures vmim_max_v] $gsw [show $figures drain_peak_v] $timing]
}

# RECORD
if {[llength $fails]} {
    set verdict [join $fails \n]
} else {
    set verdict "No limit passed: thick-oxide drain-gate 5.5 V, M1 Vds 1.98 V, gsw in power-down 0.4 V, MIM 5 V."
}
simpool::record [dict get $options -out] \
    "Bench robust, the whole circuit on transistors, schematic (benches/blocks.toml, make robust)." \
    $started ", [expr {[llength $jobs] / 3}] runs." [list {
        "Cases: 1 stuck carrier for 5 ns then pd, 2 band pin changed and 110 ns more, 3 pd for 6 ns then"
        "release. Maxima over the whole run. gsw in power-down: from its first instant under 0.4 V from 0.5 ns"
        "after en falls to the release, and before en first rises; off is en's fall to gsw's last fall under 0.4 V."
    } [list \
        "| corner | band | case | thick Vdg (V) | M1 Vds (V) | MIM (V) | gsw in pd (V) | drain peak (V) | timing |" \
        "|---|---|---|---|---|---|---|---|---|" [join $table \n]] \
    [list FIGURES [join $lines \n]] [list $verdict]]

puts [join $table \n]
if {[llength $fails]} {
    puts [join $fails \n]
    exit 1
}
