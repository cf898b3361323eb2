# Recorded runs

Every file here was written by a command of the project, named below; none is edited by hand. All are
schematic simulations (ngspice with the sky130A models; nothing is drawn or extracted yet).

| file | made by | what |
|---|---|---|
| ab_sweep_2g4_h1.5.csv, ab_sweep_2g4_h3.csv | `tclsh sweep/ab_sweep.tcl -bands 0 -h H -write 0 -tag _hH` | the comparison of H = 1.5 and 3 in band 0 (every point, failed ones too) |
| ab_sweep_2g4.csv, ab_sweep_1g95.csv | `tclsh sweep/ab_sweep.tcl -bands B -h 5 -write 0` (the same sweep as `make sweep`, one band a process) | the A/B sweep at H = 5, every point, and its pick; also H = 5 of the comparison |
| ab_sweep_*.log | the same commands | what each printed |
| banks.log | `tclsh sweep/ab_sweep.tcl -banksonly 1` | the bank sizing from the two picks; it wrote spice/rb_banks.spice |
| confirm.txt | `signoff sim signoff/rose_band.toml pa --corner tt --at band=0,1 --samples 0` | the confirmation run with the real banks |
| iv.txt | `make iv` | DC Id-Vd and drain capacitance of rb_core at tt, ss_hot, ss_cold |
| driver.txt, lbank.txt | `signoff sim benches/blocks.toml driver|lbank --corner C` | block benches at the corners |
| ci_time.txt | `.ci/run` on a clean clone | CI's time |
