set root [file dirname [file dirname [file normalize [info script]]]]
set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir model_blocks.tcl]

proc fail {message} {
    puts stderr "model: error: $message"
    exit 1
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set: run this bench through signoff (signoff sim CONFIG model)"
    }
    return $::env($name)
}

proc need_number {name value} {
    if {![string is double -strict $value]} {
        fail "$name is \"$value\", not a number"
    }
    return $value
}

set blocks_only [expr {[lsearch -exact $argv -blocks-only] >= 0}]
set dir [need_env SIGNOFF_DIR]
set header [need_env SIGNOFF_HEADER]
set netlist [need_env SIGNOFF_NETLIST]
set corner [need_env SIGNOFF_CORNER]
set vdd [need_number SIGNOFF_VDD [need_env SIGNOFF_VDD]]
set temp [need_number SIGNOFF_TEMP [need_env SIGNOFF_TEMP]]
set vpa [need_number SIGNOFF_VPA [need_env SIGNOFF_VPA]]
set band [need_number SIGNOFF_BAND [need_env SIGNOFF_BAND]]
if {$band != 0 && $band != 1} {
    fail "SIGNOFF_BAND is $band; it must be 0 (2.4 GHz) or 1 (1.95 GHz)"
}
set band [expr {int($band)}]

if {[catch {
    blocks::spiceinit $dir
    # 1. BLOCK RUNS
    set figs [blocks::run_all $dir $header $netlist $vdd $temp $vpa]
    # 2. PARAMETER FILE
    set params [file join $dir rb_pa_params.txt]
    blocks::write_params $params $figs $corner $vdd $temp $vpa \
        "benches/model.tcl (bench model, signoff sim CONFIG model --corner $corner)"
} message]} {
    fail $message
}
if {$blocks_only} {
    puts "model: parameter file $params"
    exit 0
}

# 3. THE MODEL IN ICARUS
if {[catch {
    set model [blocks::run_model $root $dir $params $band $vpa $vdd $temp]
} message]} {
    fail $message
}

# 4. THE WHOLE CIRCUIT ON TRANSISTORS, AS BENCH PA
if {[catch {
    set tr [blocks::run_pa $root $dir $header $netlist $band]
} message]} {
    fail $message
}

# 5. FIGURES
set out [list \
    pout_err_db      [expr {abs([dict get $model pout_dbm] - [dict get $tr pout_dbm])}] \
    model_pout_dbm   [dict get $model pout_dbm] \
    model_eff_pct    [dict get $model eff_pct] \
    tr_pout_dbm      [dict get $tr pout_dbm] \
    tr_eff_pct       [dict get $tr eff_pct] \
    eff_err_pts      [expr {[dict get $model eff_pct] - [dict get $tr eff_pct]}] \
    model_pdc_mw     [dict get $model pdc_mw] \
    tr_pdc_mw        [dict get $tr pdc_mw] \
    model_von_pct    [dict get $model von_pct] \
    tr_von_pct       [dict get $tr von_pct]]
foreach name [blocks::printed $band] {
    lappend out $name [dict get $figs $name]
}
set lines {}
foreach {name value} $out {
    if {![string is double -strict $value]} {
        fail "figure $name is \"$value\", not a number"
    }
    lappend lines [format "%s = %.6g" $name $value]
}
puts [join $lines \n]
exit 0
