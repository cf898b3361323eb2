source [file join [file dirname [info script]] .. .. .. sweep session.tcl]

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh bank_ac.tcl CORNER TRIALFILE SIDE ..."
    exit 2
}
set sides [lassign $argv corner trial]
set trial [file normalize $trial]
set c [dict get [session::corners] $corner]
set dir [file join $session::root build attempt_f bank_ac [file rootname [file tail $trial]]_$corner]
file delete -force $dir
file mkdir $dir

# DECK
# The bank alone on an AC source at rf, gd at 0 (switch on) or at VDRV (switch off). Columns are the
# bank's capacitance and series resistance at 1.95 and 2.4 GHz.
set d [session::header $c]
append d ".include $session::root/spice/rb_banks.spice\n.include $trial\n"
append d "vrf rf 0 dc 0 ac 1\nvgd xtop.gd 0 0\nvdrv vdrv 0 {vdd}\n"
append d ".control\nset num_threads=1\n"
foreach side $sides {
    foreach {state gd} [list on 0 off [dict get $c vdd]] {
        append d "alterparam mb_side = $side\nreset\nalter vgd dc = $gd\nac lin 10 1.95e9 2.4e9\n"
        append d "let cb = -imag(i(vrf))/(2*pi*frequency)\nlet rb = real(-1/i(vrf))\n"
        append d "let c1 = real(cb\[0\])\nlet c2 = real(cb\[9\])\nlet r1 = rb\[0\]\nlet r2 = rb\[9\]\n"
        append d "echo BANK $side $state \$&c1 \$&c2 \$&r1 \$&r2\ndestroy all\n"
    }
}
append d ".endc\n.end\n"

# RUN
set f [open [file join $dir .spiceinit] w]
puts -nonewline $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
close $f
set f [open [file join $dir bank_ac.sp] w]; puts -nonewline $f $d; close $f
if {[catch {exec sh -c "cd '$dir' && exec ngspice -b bank_ac.sp 2>&1"} log]} {}
set n 0
puts "# $corner [file tail $trial]: side state C(1.95G) C(2.4G) R(1.95G) R(2.4G)"
foreach line [split $log \n] {
    if {[regexp {^BANK (.*)$} $line -> rest]} {
        lassign $rest side state c1 c2 r1 r2
        puts [format "%s %-3s %6.3f pF %6.3f pF %6.2f ohm %6.2f ohm" $side $state \
            [expr {$c1 * 1e12}] [expr {$c2 * 1e12}] $r1 $r2]
        incr n
    }
}
if {$n != 2 * [llength $sides]} { puts stderr "bank_ac: $n of [expr {2 * [llength $sides]}] lines; log in $dir"; exit 1 }
