set rules_dir $::env(PDK_ROOT)/sky130A/libs.tech/openlane
set out $::env(STA_OUT)

# LIBRARIES AND DESIGN
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(STA_ODB)

# PARASITICS, MAX RC SLOW, MIN RC FAST
define_process_corner -ext_model_index 0 X
foreach rc {max min} {
    extract_parasitics -ext_model_file $rules_dir/rules.openrcx.sky130A.$rc.calibre
    write_spef $out/rb_ctrl_$rc.spef
}

# CONSTRAINTS AND SPEF
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef -corner slow $out/rb_ctrl_max.spef
read_spef -corner fast $out/rb_ctrl_min.spef

# SLACK AND REPORTS
foreach corner {slow fast} {
    puts "STA $corner setup [worst_slack -corner $corner -max]"
    puts "STA $corner hold [worst_slack -corner $corner -min]"
    report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3 > $out/${corner}_setup.rpt
    report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3 > $out/${corner}_hold.rpt
}

# unconstrained or unclocked points
check_setup -verbose > $out/check_setup.rpt
set channel [open $out/check_setup.rpt]
set text [string trim [read $channel]]
close $channel
puts "STA check_setup [expr {$text eq "" ? "clean" : "warnings"}]"
