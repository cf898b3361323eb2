# Tcl package index for rbmeas, the Rose Band waveform measurement library.
package ifneeded rbmeas 1.0 [list source -encoding utf-8 [file join $dir rbmeas.tcl]]
