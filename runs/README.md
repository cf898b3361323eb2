# Recorded runs

Every file here was written by a command of the project, named below; none is edited by hand. All are
schematic simulations (ngspice with the sky130A models at tt, 1.8 V, VPA 1.5 V, 27 C, unless said);
nothing is drawn or extracted yet. The runs were made in this order, and the circuit changed between
some of them, as said.

| file | made by | what |
|---|---|---|
| ab_sweep_2g4_h1.5.csv, ab_sweep_2g4_h3.csv (.log: ab_sweep_h1.5.log, ab_sweep_h3.log) | `tclsh sweep/ab_sweep.tcl -bands 0 -h H -write 0 -tag _hH` | the comparison of H = 1.5 and 3 in band 0, every point; their pick lines used -pmin 16.5 |
| ab_sweep_2g4.csv, ab_sweep_1g95.csv (ab_sweep_band0.log, ab_sweep_band1.log) | `tclsh sweep/ab_sweep.tcl -bands B -h 5 -write 0` (the sweep of `make sweep`, one band a process) | the A/B sweep at H = 5 (also the H = 5 arm of the comparison), every point; H = 5 gave the most power (17.4 dBm) and the lowest von at 16.5 dBm or more |
| ab_sweep_1g95_ext1.csv, ab_sweep_1g95_ext2.csv | `tclsh sweep/ab_sweep.tcl -bands 1 -write 0 -agrid "1.14 1.18 0.04" (and "1.22 1.26 0.04") -bgrid "0.10 0.25 0.05" -tag _extN` | band 1 at A 1.14-1.26, a C0 near band 0's: at most 15.0 dBm, so a fixed resonator does not serve band 1 (the review's finding m12) |
| banks.log | `tclsh sweep/ab_sweep.tcl -banksonly 1` (-pmin 16.8) | the picks chosen anew from the two records (their pick lines were rewritten so) and the banks sized from them, after rb_lbank's switches were cut to 2000 um |
| trim_2g4_c0_9000um.csv | `tclsh sweep/ab_sweep.tcl -trim 1`, first sweep, with the first cut's 9000-um load-bank switches | no fixed C0 recovers band 0 with that bank: at most 14.2 dBm (doc/failures.md, 17); the run was stopped after this sweep |
| trim_2g4_c0_a.csv, trim_1g95_lb.csv, trim_2g4_c0_b.csv, trim.log | `tclsh sweep/ab_sweep.tcl -trim 1` (the second step of `make sweep`) | the trim with the real banks in the whole circuit: C0 in band 0, Cb's side in band 1, C0 in band 0 again; it wrote rb_c0 and lb_c_w of spice/rb_banks.spice |
| confirm.txt | `signoff sim signoff/rose_band.toml pa --corner tt --at band=0,1 --samples 0` | the confirmation run with the real banks: bench pa, the committed circuit |
| iv.txt | `make iv` | DC Id-Vd and drain capacitance of rb_core at tt, ss_hot, ss_cold |
| ci_time.txt | `.ci/run` on a clean clone | CI's time |

The H comparison ran before rb_driver's large devices were written as tapped units (same sizes; 2-4 ps
faster edges and the same power in benches/driver.sp at the five corners). The A/B sweep of both bands
was run again afterwards with the committed circuit (the records ab_sweep_2g4.csv and ab_sweep_1g95.csv
are that run): both picks came out the same as the ones banks.log and the trims used (band 0 A 0.98,
B 0.20, 16.96 dBm; band 1 A 0.90, B 0.30, 16.82 dBm), so the banks were not sized again. The trims and
the confirmation ran with the committed circuit. The A/B sweep's power is the total in the 50-ohm
load and its efficiency the drain's alone (P(VPA)); bench pa's pout_dbm is the fundamental and its
eff_pct counts the driver's supply too.
