source [file join [file dirname [info script]] simpool.tcl]

set options [simpool::options {-jobs 4 -out runs/corners.txt} $argv \
    "tclsh benches/corners.tcl ?-jobs N? ?-out FILE?"]
set corners {tt ss_hot ss_cold ff_hot ff_cold_lowdrv}
set names {pout_dbm pdc_mw pdrv_mw eff_pct von_pct h2_dbc vds_thin_v vdg_thick_v vmim_max_v pw_dnw_max_v gsw_duty_pct}

# RUNS
set started [clock seconds]
set jobs {}
foreach corner $corners {
    foreach band {0 1} {
        lappend jobs "$corner $band" pa [list signoff sim signoff/rose_band.toml pa --corner $corner \
            --at band=$band --samples 0 --out build/corners/${corner}_band$band]
    }
}
set results [simpool::run $jobs [dict get $options -jobs]]

set lines {}
set fails {}
foreach {key bench command} $jobs {
    lassign $key corner band
    lassign [dict get $results $key] status output
    # bench pa's figures are printed by meas/pa_post.tcl into post.log
    set figures [simpool::figures pa [lindex $command end] post.log]
    set missing [lmap n $names {
        expr {[dict exists $figures $n] && [string is double -strict [dict get $figures $n]] ? [continue] : $n}
    }]
    if {[llength $missing]} {
        lappend fails "FAIL $corner band $band: no [join $missing {, }] (exit $status): [simpool::reason $output]"
        lappend lines [format "%-16s b%s no figures" $corner $band]
        continue
    }
    lappend lines [format "%-16s b%s %s" $corner $band [join [lmap n $names {
        format %s=%.6g $n [dict get $figures $n] }] " "]]
}

# RECORD
set verdict [expr {[llength $fails] ? [join $fails \n] : "Every run gave its figures."}]
set f [open spice/rb_banks.spice]
set banks [lmap l [split [read $f] \n] { expr {[string match .param* $l] ? [lrange $l 1 end] : [continue]} }]
close $f
simpool::record [dict get $options -out] \
    "Bench pa at every corner and band, one run each without mismatch, extracted rb_core, other blocks schematic (make corners)." \
    $started ", [llength $lines] runs; spice/rb_banks.spice: [join $banks {, }]." \
    [list [list "Command: signoff sim signoff/rose_band.toml pa --corner C --at band=B --samples 0"] \
        $lines [list $verdict]]
puts [join $lines \n]
if {[llength $fails]} { puts [join $fails \n]; exit 1 }
