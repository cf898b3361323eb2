# Recorded runs

Every file here was written by a command of the project, named below; none is edited by hand. All are
ngspice runs with the sky130A models of revision 2 (C0 and the load bank ahead of L0, M2 at 9600 um).
Files that name the extracted core ran with the layout of their date. The records of the first
operating point were removed with the generator options that made them; they are in the history.

| file | made by | what |
|---|---|---|
| ab_sweep_2g4.csv, ab_sweep_1g95.csv, ab_sweep_joint.csv | `make sweep` (`tclsh sweep/ab_sweep.tcl -jobs 8`) | the A/B sweep on the extracted core: stage 1 runs every point of H x C0 (band 0) and H x load-bank MIM side (band 1) at tt and ss_hot, with v_s*i_cs at turn-on; stage 2 runs the joint point of each H in both bands at tt, ss_hot and ss_cold; the pick rule heads each file and the pick (spice/rb_banks.spice) closes ab_sweep_joint.csv |
| corners.txt | `make corners` (benches/corners.tcl) | bench pa on the committed point with the extracted core at every corner and band, the figures of the README's table |
| retrim_extracted.txt | `tclsh sweep/grid.tcl ...` (commands in the file) | bench pa at tt with the extracted core: H and C0 in band 0, the load bank's MIM side in band 1; an earlier hand pick, before the low-pass match and make sweep on the extracted core |
| iv.txt | `make iv` | DC Id-Vd, drain capacitance and saturation current per pF of rb_core (schematic) at every corner |
| iv_drawn.txt | `make iv-drawn` | bench iv on the drawn core's extraction (benches/drawn.toml) at every corner |
| bound.txt | `make bound` | bench bound: band 0 with an ideal switch of each corner's Ron from iv_drawn.txt, the committed network and the drawn drain (doc/analysis.md) |
| attempts/ | the commands in each record's runs.txt (runs/attempts/points.tcl, signoff sim on trial configurations) | three recorded attempts each for von_ratio and von_mismatch and four for eff_overall (band1_network, eff_overall_b to eff_overall_d), with trial files, every printed figure and a verdict; extracted core |
| ci_time.txt | `.ci/run` on a clean clone | CI's time |
| crossings.txt | `make crossings` (benches/crossings.tcl) | each block's shortest bench at the four crossings of benches/crossings.toml, every figure and a verdict for each block and crossing |
| robust.txt | `make robust` (benches/robust.tcl) | bench robust, the whole circuit through a stuck carrier, a band change and a power-down, at every corner of benches/blocks.toml in both bands |
| pa_idle_step.txt | the commands in the file (signoff sim of bench pa at tt on this deck and on the deck of the commit before the controller) | bench pa with rb_ctrl through d_cosim against the fine-step deck without it: every figure of both bands and one run's CPU time |
| settling.txt, settling_CORNER_bBAND.csv | `make settling` (benches/settling.tcl, bench settle of benches/drawn.toml) | bench pa (60 periods, vcas started settled) against the same deck run for 600 periods at tt and ss_hot in both bands: each row figure from both, and from the long run every 10-period window and when each figure settles |
| settling_1us.txt, settling_1us_CORNER_bBAND.csv | `make settling` before bench pa's settled start (benches/settling.tcl at commit 65a715c) | bench pa run for about 1 us after drv_en at tt and ss_hot in both bands, 26-period bench: Pout, efficiency and the mean of x, vhi and dbm over every 10-period window, and the window from which each stays settled |
| vswr.txt, vswr.csv | `make vswr` (benches/vswr.tcl, bench vswr of benches/drawn.toml; this record: `tclsh benches/vswr.tcl -jobs 4 -corners "tt ff_hot ss_cold"`, copied from its build folder) | bench pa into a 2:1 load at eight phases, tt, ff_hot and ss_cold, both bands: every stress figure, Pout into the load, Pdc and efficiency per run, which runs stopped, and the rating |
| vswr_2p5.txt, vswr_2p5.csv | `tclsh benches/vswr.tcl -jobs 4 -vswr 2.5 -corners ff_hot` | the same at 2.5:1 at ff_hot, the worst corner of 2:1, where the rating stops |
| vswr_10k.txt, vswr_10k.csv | `tclsh benches/vswr.tcl -jobs 3 -corners "tt ff_hot"` on the circuit before doc/failures.md 43 (deep n-wells through 10k) | the 2:1 runs in which tt, band 0, 315 degrees stopped |
| model_agreement.txt | `make model-sweep` (benches/model_sweep.tcl) | bench model at every corner and band: the real-number model (model/rb_pa.sv) from that corner's block runs against the whole circuit on transistors, Pout, efficiency, DC power and turn-on share of both, extracted core |
| model_sweep.csv | `make model-sweep` | the model over VPA 1.35-1.65 V in both bands at each corner's VDRV and temperature, from bench model's parameter file of that corner (plotted in doc/model_sweep.png) |
| model_params_tt.txt | `make model-sweep` (written by benches/model.tcl in bench model's tt run) | the model's parameter file at tt, which bench logic reads |

crossings.txt and robust.txt were made on the committed circuit (H 7, C0 0.85 pF, lb_c_w 32, the wells'
MIMs returned to VDRV); each names its own time.
