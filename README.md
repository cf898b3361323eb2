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

Pout is met at every corner in both bands, as are the typical-corner rows, every stress row, the model's
agreement and the logic and flow rows. Band 1 misses overall efficiency at the slow corners (22.6% and
24.5% against 25%), and the turn-on share is far over its limit. Every such row, and every part not
built, stands in `signoff/pending`.

## Block diagram

```
            VDRV (1.62-1.98 V)                                 VPA (1.35-1.65 V)
              |                                                    |
 carrier -50R-+-> rb_driver --gsw--> +------ rb_core (drawn) -----+ Lc = L0/H (lumped, Q 20, H 7)
 (0..VDRV)      NAND + 3 inverters,  | M1 nfet_01v8 1200 um       |
                stuck-high guard     | M2 g5v0d10v5 9600 um (vcas)|
                     ^ drv_en        | drain bank: 2 MIM + switch +-- drain
 pd ------> rb_ctrl -+               +----------------------------+     |
 band ----> (RTL, 100-clock wait)                                       = C0 0.85 pF || rb_lbank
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

From CI's `signoff run signoff/rose_band.toml` on a clean clone with an empty HOME (2026-12-24 07:05
UTC, this machine, 8 cores; its values in runs/signoff_values.csv, copied by `make values`). Bench pa
and bench model ran the whole circuit with the extracted rb_core (Magic, capacitance only) and the
other blocks as schematics, one run per corner and band, and bench pa 8 mismatch samples at tt. Band 0
is 2.4 GHz, band 1 is 1.95 GHz. `doc/datasheet.md` lists every row with its margin.

| row | limit | band | tt | ss_hot | ss_cold | ff_hot | ff_cold_lowdrv | status |
|---|---|---|---|---|---|---|---|---|
| Pout (pout_typ at tt, pout_min everywhere) | >= 16 / 13 dBm | 0 | 16.19 | 13.67 | 16.07 | 17.43 | 17.41 | met |
| | | 1 | 16.30 | 13.45 | 15.73 | 17.16 | 17.42 | met |
| eff_overall | >= 25 % | 0 | 27.59 | 24.92 | 32.16 | 26.07 | 34.93 | pending (ss_hot) |
| | | 1 | 31.67 | 22.54 | 24.53 | 30.78 | 36.74 | pending |
| von_ratio | <= 15 % | 0 | 83.6 | 82.5 | 75.8 | 86.1 | 67.5 | pending, out of reach |
| | | 1 | 37.7 | 27.8 | 22.1 | 45.8 | 20.6 | pending, out of reach |
| vds_thin | <= 1.98 V | both | 1.43 | 1.32 | 1.07 | 1.67 | 1.17 | met |
| vdg_thick | <= 5.5 V | 0 / 1 | 3.87 / 2.56 | 3.25 / 1.73 | 3.78 / 2.58 | 4.28 / 3.02 | 3.93 / 3.23 | met |
| vmim (project row) | <= 5 V | 0 / 1 | 1.91 / 2.22 | 1.61 / 1.68 | 1.98 / 2.12 | 2.30 / 2.55 | 2.46 / 2.71 | met (4.05 V at most in bench robust, schematic core) |
| pdc_total | <= 220 mW | 0 | 150.8 | | | | | met |
| h2 (stretch) | <= -30 dBc | 0 / 1 | -40.4 / -30.4 | | | | | met |
| eff_typ (stretch) | >= 35 % | 0 / 1 | 27.6 / 31.7 | | | | | missed |
| model_agreement: \|model - transistors\| | <= 1 dB | 0 / 1 | 0.17 / 0.14 | 0.19 / 0.20 | 0.26 / 0.31 | 0.12 / 0.18 | 0.27 / 0.24 | met (model) |
| logic_bench: failures | 0 | | 0 of 38 cases | | | | | met (RTL) |
| logic_reset: unknown outputs | 0 | | 0 | | | | | met (RTL) |
| flow_setup / flow_hold | >= 0 ns | | 10.475 / 0.156 | | | | | met (routed, sky130hd) |
| flow_violations | 0 | | 0 | | | | | met (routed) |

The extraction holds capacitance only, so these figures leave out the switch path's metal. Estimated
by hand at 0.19 ohm (doc/analysis.md), it costs 0.27-0.30 dB and 1.9-2.8 points at tt as trunk
resistors in a trial run, which would put band 0 under pout_typ. It is open in `signoff/pending`
until the operating point is picked again with it in every bench.

Mismatch (the same run, 8 fixed-seed samples at tt): band 0 gives 16.16-16.22 dBm and turn-on at
82.5-84.6%, band 1 16.28-16.31 dBm and 36.0-39.3%, so pout_mismatch is met and von_mismatch is not.
The model comes within 0.12-0.31 dB of the transistors at every corner and band in the same run, and
in `make model-sweep` (runs/model_agreement.txt, the same figures) its efficiency is within 0.6-4.7
points. It gives Pout and efficiency against VPA in runs/model_sweep.csv (doc/model_sweep.png).

Bench pa measures 26 periods after drv_en and prints the change from its window before (drift): 0.01-0.18
dB and 0.14-0.79 points in this run. Run for 1 us (`make settling`, runs/settling.txt, 2026-12-24, the
core before its mend), Pout at tt rises by a further 0.11-0.12 dB, and efficiency falls by 0.25 point
in band 0 and rises by 0.7 point in band 1. At ss_hot band 1 reaches 13.80 dBm and 24.5% (22.6% at 26
periods), and band 0 falls to 24.95%. Bench pa's start from settled slow nodes is open in
`signoff/pending`.

rb_core alone (`signoff run signoff/rb_core.toml`, the same CI run): DRC clean, LVS match, 34,849 um2,
the layout fault caught by LVS, and its bench core ran all 10 runs (both bands, five corners) with the
thick device's drain-gate at 1.63-3.36 V, so rb_core ends SIGNOFF PASS. Its straps meet the kit's
electromigration ratings with margin 1.5 or more at ff_hot (hand estimate, doc/analysis.md).

The drain bank's size is set in `spice/rb_banks.spice`: `db_units` 25-um MIM units in parallel at each of
the two stack positions, and `db_rows` rows of four 100-um switch units (landed at 1 and 3). `make
layout` writes the DRAIN BANK section of `spice/rb_core.spice` for them with `layout/dbank.tcl`, then
draws the same bank. When the switch rows do not fit under the MIM columns, they are drawn as blocks
side by side. For a sweep, `session::core_variant` in `sweep/session.tcl` draws and extracts a size in
`build/sweep/core_U_R/` without touching the work tree. We ran `signoff run signoff/rb_core.toml` at
three sizes (drawn core, extracted capacitance):

| db_units | db_rows | switch blocks | area (um2) | wiring (fF) | core_vdg_thick (V) | verdict |
|---|---|---|---|---|---|---|
| 1 | 3 | 1 | 34,849 | 4,626 | 3.36 | SIGNOFF PASS |
| 2 | 6 | 2 | 36,839 | 5,199 | 3.26 | SIGNOFF PASS |
| 3 | 8 | 3 | 42,851 | 5,626 | 3.16 | SIGNOFF PASS |

`make robust` (runs/robust.txt, schematic core): all 30 runs of a stuck carrier, a band change and a
power-down finish at every corner in both bands, with thick-oxide drain-gate at most 4.34 V, M1's Vds
at most 1.68 V, gsw at most 0.40 V in power-down and every MIM at most 4.05 V once vhi settles.

The turn-on share stays high because the drawn core gives 28-55 mA of saturation current per pF of
drain capacitance over the corners, against 106-130 mA/pF for zero-voltage class E at 2.4 GHz
(doc/analysis.md). The sweep's pick trades turn-on share for efficiency at the slow corners, as its
rule says. Band 1 at the slow corners is set by the choke ratio, which both bands share (H 7 is the
best joint value, runs/ab_sweep_joint.csv). The analysis and the recorded attempts are in
doc/analysis.md and runs/attempts/.

## Commands

On a fresh machine of this kind (Debian, as root, with ngspice, the sky130A kit under `$PDK_ROOT` and
the `signoff` command; `setup.sh` installs the rest and says what is missing):

    bash setup.sh && make sim     # the main job: bench pa at tt in both bands, and its results table
    bash setup.sh && make test    # the tests, as CI runs them: make unit, signoff run, the pending list

CI (`.ci/run`, which runs `bash setup.sh && make test`) took 676-900 s on a clean clone with an empty
HOME on this machine's 8 cores (2026-12-24, runs/ci_time.txt), ending SIGNOFF PASS for rb_core and
SIGNOFF OPEN for rose_band. Pinned to 2 cores (`taskset -c 0,1`) clean-clone runs took 2427-2834 s,
over the 30-minute aim, which stays open in `signoff/pending`. One bench pa run takes 67.8 s of one
core at tt (runs/pa_idle_step.txt): 12 s for the controller's 2-us wait at a coarse step, the rest for 26 carrier
periods.

Other targets: `make unit` (the measurement's tests), `make layout` (rb_core's GDS in build/, never
committed; `make layout-png` redraws its picture), `make sweep` (the A/B sweep and its pick on
the extracted core; recorded, never in CI), `make corners` (bench pa at every corner and band,
runs/corners.txt), `make iv` and `make iv-drawn` (DC Id-Vd, drain capacitance and mA per pF of the
core at every corner, schematic and drawn), `make bound` (band 0 with an ideal switch, doc/analysis.md),
`make crossings` and `make robust` (recorded block and whole-circuit runs; see `runs/README.md`),
`make model-sweep` (bench model at every corner and the model against VPA, recorded), `make settling`
(bench pa for about 1 us at tt and ss_hot, recorded), `make rtl`
(rb_ctrl for Icarus), `make values` (signoff's values into runs/signoff_values.csv) and
`make datasheet` (doc/datasheet.md and its plots, from runs/ and a bench pa run at tt).

## Sign-off

The project needs `signoff`, the machine's sign-off command. `signoff run signoff/rose_band.toml` judges
every row of the specification (the locked limits in `signoff/rose_band.limits.toml`) from the benches,
with the extracted core; `signoff run signoff/rb_core.toml` judges the drawn core alone: DRC, LVS,
extraction, its row core_vdg_thick, and a planted layout fault (`tests/faults/`). The planted faults of
rose_band are a logic slip (pd only through the synchroniser, caught by bench logic) and two circuit
slips (the load bank's gate fed from the wrong stage, and rb_bias's top unit typed ten times long,
which moves the model's block runs), each caught by pout_typ.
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
