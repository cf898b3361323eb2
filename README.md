# Rose Band

Rose Band is a dual-band (2.4 GHz / 1.95 GHz) class-E power amplifier, hard IP on SKY130 (sky130A), for
the transmitter of a radio SoC. A tapered CMOS driver switches a cascoded switch (thin-oxide nfet_01v8
under a thick-oxide nfet_g5v0d10v5 common-gate device) into a lumped choke, a series C0-L0 resonator and
a low-pass L-match to 50 ohm. The technique: class E with the switch's own nonlinear junction
capacitance Cj0/(1+v/Vbi)^m as most of the shunt capacitance, a finite DC-feed choke, and the ratios
A = f0/f and B = C0/Cj0 found per band by a two-variable sweep that minimises v_s*i_cs at turn-on. One
band pin switches MIM banks on the drain and across C0; a power-down pin holds the driver low.

A small controller, rb_ctrl (synthesisable SystemVerilog, routed on sky130hd), sequences power-down, the
band change and the driver enable from a clock of up to 50 MHz. A real-number SystemVerilog model,
rb_pa, gives Pout and overall efficiency against band, VPA, VDRV and temperature from block runs of the
extracted core and the driver. The datasheet is `doc/datasheet.md`.

With the switch path's metal and the VPA supply (bond wire and on-chip decoupling) in every bench,
Pout at tt is 15.8-15.9 dBm in both bands, under the 16-dBm row, and overall efficiency is 22-23% at
ss_hot (both bands) and ff_hot (band 0) and 24.4% at tt in band 0, against 25%. The stress rows, the DC
row, h2, pout_min and the logic and flow rows are met. The turn-on share is far over its limit. The IP
is rated for a 2:1 load at tt, ff_hot and ss_cold (below). Every row not met, and every part not built,
stands in `signoff/pending`.

## Block diagram

```
            VDRV (1.62-1.98 V)                                 VPA (1.35-1.65 V)
              |                                                    | bond wire 1 nH; pad: rb_vpadc 200 pF, damped
 carrier -50R-+-> rb_driver --gsw--> +------ rb_core (drawn) -----+ Lc = L0/H - 30 pH (Q 20, H 6.5)
 (0..VDRV)      NAND + 3 inverters,  | M1 nfet_01v8 1200 um       |
                stuck-high guard     | M2 g5v0d10v5 9600 um (vcas)|
                     ^ drv_en        | drain bank: 2 MIM + switch +-- drain
 pd ------> rb_ctrl -+               +----------------------------+     |
 band ----> (RTL, 100-clock wait)                                       = C0 0.85 pF || rb_lbank (30-um MIMs)
 clk, rst_n ->  |                                                       |  (x biased by the bank, 50k;
                +--bank--> rb_bankdrv --gd--> drain bank switch         |   deep n-wells from a peak
                                 \--gl--> rb_lbank (3 MIMs,             |   detector on the drain)
                                          2 deep-n-well switches,       x
                                          n-wells on a drain peak       L0 3.49 nH (Q 20, loaded Q 4.9)
                                          detector)                     o
 rb_bias: 64 res_high_po units, 63/64 VDRV + 100 pF MIM -> vcas         L 1.37 nH (series, Q 20)
                                                                        = 20 pF DC block
                                                                        rf ---+--- 50 ohm load
                                                                              = 3.28 pF (shunt)
```

Blocks (one file each in `spice/`): `rb_driver`, `rb_core`, `rb_bias`, `rb_lbank`, `rb_bankdrv`;
`rtl/rb_ctrl.sv` the controller; `model/rb_pa.sv` the model;
`rb_top.spice` wires them with the pads and trunks outside the core; `rb_network.spice` is the lumped
network; `rb_banks.spice` holds the picked H, C0 and load-bank MIM side. `layout/rb_core.tcl` draws the
core (picture below).

![rb_core layout](doc/rb_core_layout.png)

## Results

From CI's `signoff run signoff/rose_band.toml` of ece3143 (2026-12-24, runs/signoff_values.csv): bench pa
with the extracted rb_core (Magic, capacitance only), the switch-path metal (0.19 ohm) and the VPA
supply, the other blocks as schematics, 60 periods after drv_en with vcas started settled. Band 0 is
2.4 GHz, band 1 is 1.95 GHz. `doc/datasheet.md` gives every row with its margin.

| row | limit | band | tt | ss_hot | ss_cold | ff_hot | ff_cold_lowdrv | status |
|---|---|---|---|---|---|---|---|---|
| Pout (pout_typ at tt, pout_min everywhere) | >= 16 / 13 dBm | 0 | 15.86 | 13.36 | 15.82 | 17.06 | 17.12 | pout_typ pending |
| | | 1 | 15.80 | 13.35 | 15.80 | 16.47 | 16.77 | pout_typ pending |
| eff_overall | >= 25 % | 0 | 24.42 | 22.12 | 29.47 | 22.88 | 31.88 | pending |
| | | 1 | 28.51 | 22.73 | 26.53 | 26.41 | 33.13 | pending |
| von_ratio | <= 15 % | 0 | 88.3 | 88.3 | 81.9 | 90.5 | 73.3 | pending, out of reach |
| | | 1 | 48.0 | 38.8 | 30.8 | 54.0 | 27.9 | pending, out of reach |
| vds_thin | <= 1.98 V | both | 1.43 | 1.32 | 1.07 | 1.67 | 1.17 | met |
| vdg_thick | <= 5.5 V | 0 | 3.78 | 3.19 | 3.72 | 4.12 | 3.81 | met |
| | | 1 | 2.20 | 1.67 | 2.47 | 2.52 | 2.91 | met |
| vmim (project row) | <= 5 V | 0 | 2.03 | 1.66 | 2.24 | 2.50 | 2.66 | met |
| | | 1 | 2.25 | 1.71 | 2.51 | 2.75 | 3.00 | met |
| model_agreement | <= 1 dB | 0 / 1 | 0.28 / 0.27 | 0.36 / 0.06 | 0.40 / 0.13 | 0.26 / 0.35 | 0.33 / 0.37 | met |
| pdc_total | <= 220 mW | 0 | 157.9 | | | | | met |
| h2 | <= -30 dBc | 0 / 1 | -40.5 / -30.8 | | | | | met |

The same run read pout_mismatch 15.78-15.89 dBm over the 8 mismatch samples at tt in both bands (a
spread of 0.1 dB, all under 16 because the nominal point is) and von_mismatch 46-89%. The logic and
flow rows are met.

The sweep's rule keeps every met row first, with Pout at tt at least 0.05 dB over 16 dBm, then the
highest worst-corner efficiency. No point of the sweep kept pout_typ in both bands, so it took the
point with the fewest missed rows (two, pout_typ in each band) and the highest worst efficiency. The
drain bank at twice its size (attempt E, in the sweep) and a switched match bank (attempt F,
runs/attempts/eff_overall_f) both stayed below 25% at ss_hot. doc/analysis.md gives the joint-band
limit. The sweep ran with the deep n-wells fed through 10k; the 5k that mends the stop under a 2:1 load
(doc/failures.md, 43) costs 0.006-0.016 dB and 0.05-0.08 point at tt.

Bench pa holds vcas at its own DC value for the first periods after drv_en, so M2's gate charge does not
leave vcas low for a microsecond, and measures the 10 periods that end 60 periods after drv_en. It prints
the change from the window before (0.002-0.008 dB at the pick). Against the same deck run ten times as
long (`make settling`, runs/settling.txt, 2026-12-24, extracted core) it reads Pout 0.011-0.034 dB,
efficiency up to 0.15 point and vmim up to 0.16 V low, over the 0.02 dB, 0.1 point and 0.05 V aims:
vhi's peak detector takes 80-140 periods (pending, settling).

rb_core alone (`signoff run signoff/rb_core.toml`): DRC clean, LVS match, 34,849 um2, the layout fault
caught by LVS, SIGNOFF PASS. Its straps meet the kit's electromigration ratings with margin 1.5 or more at
ff_hot (hand estimate, doc/analysis.md). The drain bank's size is set by `db_units` and `db_rows` in
`spice/rb_banks.spice` and drawn by `layout/rb_core.tcl`; rb_core signs off at 1 x 3 (34,849 um2),
2 x 6 (36,839 um2) and 3 x 8 (42,851 um2).

The VPA decoupling (rb_vpadc in `spice/rb_network.spice`): 200 pF of MIM units with a 2-ohm, 600-pF
damping branch, 457,000 um2, not drawn. Against an ideal supply it moves Pout by under 0.1 dB but costs
0.70 and 0.86 point of efficiency at tt (doc/analysis.md), over the 0.5-point aim.

## Load mismatch

Rating: **VSWR 2:1**. At ff_cold_lowdrv in band 0 a 2:1 load fails at 300 to 330 degrees: the run stops
a few nanoseconds after drv_en with the load bank's x-side p-well forward-biased to x and its deep
n-well under the substrate (bench vswr, extracted core; doc/failures.md, 44). Into a 2:1 load at eight
phases of its reflection, at tt, ff_hot and ss_cold in both bands, every run finishes and every stress
row holds (`make vswr`, runs/vswr.txt, 2026-12-24, extracted core, 48 runs): thick drain-gate at most
5.22 V (limit 5.5, the off load bank's x-side switch, ff_hot, band 0, 315 degrees), thin Vds 1.67 V
(1.98), MIM 3.13 V (5). The rating stops under 2.5:1: there the same switch reaches 5.55 V at ff_hot
(runs/vswr_2p5.txt). Under a 2:1 load Pout into the load is 14.6-17.2 dBm and the supplies draw up to
249 mW at ff_hot in band 0, over the 220-mW DC row, which the specification sets into 50 ohm at tt.
Before the deep n-wells were fed through 5k, a 2:1 load at tt stopped the simulator (doc/failures.md,
43; runs/vswr_10k.txt).

## Commands

On a fresh machine of this kind (Debian, as root, with ngspice, the sky130A kit under `$PDK_ROOT` and
the `signoff` command; `setup.sh` installs the rest and says what is missing):

    bash setup.sh && make sim     # the main job: bench pa at tt in both bands, and its results table
    bash setup.sh && make test    # the tests, as CI runs them: make unit, signoff run, the pending list

CI (`.ci/run`, which runs `bash setup.sh && make test`) on a clean clone with an empty HOME on this
machine's 8 cores took 2662 s (runs/ci_time.txt, 2026-12-24, ece3143): unit 50 passed, rb_core SIGNOFF
PASS, rose_band SIGNOFF OPEN with 11 of 16 spec items passed and all 3 planted faults caught. That is
over the 30-minute aim: the faults rerun bench pa for each planted slip (1318 s). One bench pa run takes
about 175 s of one core at tt (a sweep point, build/grid, 2026-12-24), over the 60-s aim; both stay open
in `signoff/pending` (ci_time). On 2026-12-25 CI of 3e6f962, beside a copy of shared/ with CI=true, took 6682 s on a
machine of this kind where bench pa at tt took 420-508 s of one core (runs/ci_time.txt).

Other targets: `make unit` (the measurement's tests), `make layout` (rb_core's GDS in build/, never
committed; `make layout-png` redraws its picture), `make sweep` (the A/B sweep and its pick on
the extracted core; recorded, never in CI), `make corners` (bench pa at every corner and band,
runs/corners.txt), `make iv` and `make iv-drawn` (DC Id-Vd, drain capacitance and mA per pF of the
core at every corner, schematic and drawn), `make bound` (band 0 with an ideal switch, doc/analysis.md),
`make crossings` and `make robust` (recorded block and whole-circuit runs; see `runs/README.md`),
`make model-sweep` (bench model at every corner and the model against VPA, recorded), `make settling`
(bench pa against its deck run ten times as long, recorded), `make vswr` (bench pa into a 2:1 load
at eight phases and the rating, recorded; `VSWR="2 2.5"` for more ratios), `make rtl`
(rb_ctrl for Icarus), `make values` (signoff's values into runs/signoff_values.csv) and
`make datasheet` (doc/datasheet.md and its plots, from runs/ and a bench pa run at tt).

## Sign-off

The project needs `signoff`, the machine's sign-off command. `signoff run signoff/rose_band.toml` judges
every row of the specification (the locked limits in `signoff/rose_band.limits.toml`) from the benches,
with the extracted core; `signoff run signoff/rb_core.toml` judges the drawn core alone: DRC, LVS,
extraction, its row core_vdg_thick, and a planted layout fault (`tests/faults/`). The planted faults of
rose_band are a logic slip (pd only through the synchroniser, caught by bench logic) and two circuit
slips (the load bank's gate fed from the wrong stage, and rb_bias's top unit typed ten times long,
which moves the model's block runs), each caught by pout_min at ss_hot.
Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list `signoff/pending`, which CI prints: it is the one list of what is not met or not built.

## Layout of the repository

- `spice/` blocks; `layout/rb_core.tcl` the drawn core, `layout/dbank.tcl` its drain bank's schematic section; `benches/pa.sp` the whole-circuit bench,
  `benches/core.sp` the core's bench; the other benches are block and recorded benches (design
  configurations `benches/blocks.toml`, `benches/crossings.toml` and `benches/drawn.toml`, not sign-off
  configurations).
- `rtl/rb_ctrl.sv` the controller, `benches/logic/` its self-checking bench and reset test,
  `flow/rb_ctrl/` its flow settings on sky130hd (`benches/flow.tcl`); `model/rb_pa.sv` the real-number
  model, `benches/model.tcl` its bench.
- `meas/` the efficiency measurement (Tcl, product code), `tests/` its tcltest tests, `tests/cases/`
  their inputs, `tests/faults/` planted faults.
- `sweep/` the A/B sweep and its session runner; `runs/` recorded runs (see `runs/README.md`).
- `signoff/` the two configurations, the locked limits and the pending list.
- `doc/design_review.rst` the review's findings and what covers each; `doc/failures.md` design failures;
  `doc/datasheet.md` the datasheet (generated by `doc/datasheet.tcl`).
