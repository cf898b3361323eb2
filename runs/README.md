# Recorded runs

Every file here was written by a command of the project, named below; none is edited by hand. All are
ngspice runs with the sky130A models of revision 2 (C0 and the load bank ahead of L0, M2 at 9600 um).
Files that name the extracted core ran with the layout of their date. The records of the first
operating point were removed with the generator options that made them; they are in the history.

| file | made by | what |
|---|---|---|
| ab_sweep_2g4.csv, ab_sweep_1g95.csv | `make sweep` (`tclsh sweep/ab_sweep.tcl -jobs 4 -write 0`) | the A/B sweep at tt, every point of H x C0 x extra drain capacitance in band 0 and of the load bank's MIM side in band 1, each point's bench pa figures and v_s*i_cs at turn-on, the ss_hot runs of the band-0 candidates and the pick with its rule. Band 1 found no pick: three of its six points stopped with "timestep too small" (doc/failures.md, 28). Their closing comment lines were written by an earlier draft of the script, which put commas between words |
| corners.txt | `signoff sim signoff/rose_band.toml pa --corner C --at band=B --samples 0` for every corner and band | bench pa on the committed point with the extracted core, the figures of the README's table |
| retrim_extracted.txt | `tclsh sweep/grid.tcl ...` (commands in the file) | bench pa at tt with the extracted core: H and C0 in band 0, the load bank's MIM side in band 1; spice/rb_banks.spice was picked from it before the low-pass match (runs/attempts/band1_network holds the later pick) |
| iv.txt | `make iv` | DC Id-Vd, drain capacitance and saturation current per pF of rb_core (schematic) at every corner |
| iv_drawn.txt | `make iv-drawn` | bench iv on the drawn core's extraction (benches/drawn.toml) at every corner |
| bound.txt | `make bound` | bench bound: band 0 with an ideal switch of each corner's Ron from iv_drawn.txt, the committed network and the drawn drain (doc/analysis.md) |
| attempts/ | the commands in each record's runs.txt (runs/attempts/points.tcl, signoff sim on trial configurations) | three recorded attempts each for von_ratio, von_mismatch and eff_overall (band1_network, eff_overall_b, eff_overall_c), with trial files, every printed figure and a verdict; extracted core |
| ci_time.txt | `.ci/run` on a clean clone | CI's time |
| crossings.txt | `make crossings` (benches/crossings.tcl) | each block's shortest bench at the four crossings of benches/crossings.toml, every figure and a verdict for each block and crossing |
| robust.txt | `make robust` (benches/robust.tcl) | bench robust, the whole circuit through a stuck carrier, a band change and a power-down, at every corner of benches/blocks.toml in both bands |

crossings.txt and robust.txt were made on the committed circuit of 2026-12-23 17:22 UTC (low-pass match,
deep n-wells on vhi); each names its own time.
