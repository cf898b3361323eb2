# bench vswr: pa_post with the load of gmag at gph degrees (benches/pa.sp, LOAD)
proc fail {message} {
    puts stderr "vswr_post: $message"
    exit 1
}

foreach name {SIGNOFF_GMAG SIGNOFF_GPH} {
    if {![info exists env($name)] || ![string is double -strict $env($name)]} {
        fail "$name is not set to a number"
    }
}
set gmag $env(SIGNOFF_GMAG)
set gph $env(SIGNOFF_GPH)
if {!($gmag >= 0 && $gmag < 1)} { fail "gmag must be from 0 to under 1, not $gmag" }

# the deck's conductance, as ohm
set rad [expr {$gph * acos(-1.0) / 180.0}]
set gre [expr {$gmag * cos($rad)}]
set gim [expr {$gmag * sin($rad)}]
set gden [expr {(1 + $gre) ** 2 + $gim ** 2}]
set rld [expr {50.0 * $gden / (1 - $gmag ** 2)}]
set bld [expr {-2.0 * $gim / $gden / 50.0}]

if {[catch {exec tclsh [file join [file dirname [file dirname [file normalize [info script]]]] meas pa_post.tcl] \
        -rload $rld -drift 1} out]} {
    fail $out
}
puts $out
puts [format "load_r_ohm = %.6g\nload_b_ms = %.6g\nvswr = %.6g" $rld [expr {1e3 * $bld}] \
    [expr {(1 + $gmag) / (1 - $gmag)}]]
