# Rose Band

Rose Band is a dual-band (2.4 GHz / 1.95 GHz) class-E power amplifier, hard IP on SKY130 (sky130A), for
the transmitter of a radio SoC. A tapered CMOS driver switches a cascoded switch (thin-oxide nfet_01v8
under a thick-oxide nfet_g5v0d10v5 common-gate device) into a lumped choke, a series L0-C0 resonator and
a high-pass L-match to 50 ohm. The technique: class E with the switch's own nonlinear junction
capacitance Cj0/(1+v/Vbi)^m as most of the shunt capacitance, a finite DC-feed choke, and the ratios
A = f0/f and B = C0/Cj0 found per band by a two-variable sweep that minimises v_s*i_cs at turn-on. One
band pin switches MIM banks on the drain and across C0; a power-down pin holds the driver low.

This is step 2 in progress: the revised operating point (C0 and the load bank ahead of L0, a 7-ohm
match, M2 at 9600 um, a smaller driver) on transistors at every corner, with rb_core drawn in Magic and
its extracted netlist in every bench. Band 1 and the cold corners do not yet run to the end in ngspice,
and several rows are unmet: every such row and every part not built stands in `signoff/pending`.

## Block diagram

```
            VDRV (1.62-1.98 V)                                 VPA (1.35-1.65 V)
              |                                                    |
 carrier -50R-+-> rb_driver --gsw--> +------ rb_core (drawn) -----+ Lc = L0/H (lumped, Q 20, H 6.5)
 (0..VDRV)      NAND + 3 inverters,  | M1 nfet_01v8 1200 um       |
                stuck-high guard     | M2 g5v0d10v5 9600 um (vcas)|
                     ^ en            | drain bank: 2 MIM + switch +-- drain
 pd (en = NOT pd) ---+               +----------------------------+     |
 band ------> rb_bankdrv --gd--> drain bank switch                      = C0 0.85 pF || rb_lbank
                          \--gl--> rb_lbank (3 MIMs toward the drain,   |  (x biased by the bank, 50k)
                                   2 deep-n-well switches toward x)     x
 rb_bias: 64 res_high_po units, 63/64 VDRV + 100 pF MIM -> vcas         L0 3.36 nH (Q 20, loaded Q 5)
                                                                        o
                                                                        = Cm 3.82 pF (series)
                                                                        rf ---+--- 50 ohm load
                                                                              Lm 1.34 nH (shunt, Q 20)
```

Blocks (one file each in `spice/`): `rb_driver`, `rb_core`, `rb_bias`, `rb_lbank`, `rb_bankdrv`;
`rb_top.spice` wires them with the pads and trunks outside the core; `rb_network.spice` is the lumped
network; `rb_banks.spice` holds the picked H, C0 and load-bank MIM side. `layout/rb_core.tcl` draws the
core (picture below).

![rb_core layout](doc/rb_core_layout.png)

## Results

All figures are schematic simulations (ngspice, sky130A models; nothing is drawn or extracted yet),
from `signoff run signoff/rose_band.toml` (bench pa, the whole circuit on transistors, and
`meas/pa_post.tcl`), the run that `make test` and CI make; the same tt values are in
`runs/confirm.txt`. "Worst" is over the five corners and both bands.

| row | limit | tt, 2.4 GHz | tt, 1.95 GHz | worst over corners | status |
|---|---|---|---|---|---|
| pout_typ: Pout into 50 ohm at typical | >= 16 dBm | 16.70 | 16.72 | (tt only) | met |
| pout_min: Pout, every corner | >= 13 dBm | 16.70 | 16.72 | 12.57 (ss_hot, 1.95 GHz) | missed at ss_hot: pending |
| eff_overall: Pout/(Pdc+Pdriver) | >= 25 % | 22.1 | 22.4 | 14.4 (ss_hot, 1.95 GHz) | missed: pending |
| von_ratio: drain at turn-on / peak | <= 15 % | 42.8 | 64.8 | 84.6 (ff_hot, 1.95 GHz) | missed: pending |
| vds_thin: M1 peak Vds | <= 1.98 V | 1.48 | 1.48 | 1.68 (ff_hot) | met |
| vdg_thick: thick devices' peak Vdg | <= 5.5 V | 4.38 | 2.67 | 4.90 (ff_hot, 2.4 GHz) | met |
| pdc_total: DC power, driver included | <= 220 mW | 212.1 | (2.4 GHz only) | (tt only) | met |
| pout_mismatch: 8 fixed-seed samples | >= 16 dBm | 16.67-16.76 over 16 runs | | | met |
| von_mismatch: 8 fixed-seed samples | <= 15 % | 41.5-65.6 over 16 runs | | | missed: pending |
| vmim (project row): MIM peak voltage | <= 5 V | 3.46 | 2.72 | 3.88 (ff_hot, 2.4 GHz) | met |
| h2 (stretch) | <= -30 dBc | -24.5 | -28.3 | (tt only) | missed (stretch) |
| eff_typ (stretch) | >= 35 % | 22.1 | 22.4 | (tt only) | missed (stretch) |
| model_agreement, logic_bench, logic_reset, flow_* | | | | | not built yet: pending |

Also from that run, at tt, 2.4 / 1.95 GHz: driver supply 34.6 / 28.4 mW, gsw rise 51 ps, duty 50.8 /
50.9 %, vcas ripple 97 / 92 mV, loaded Q 5.0 / 5.5. One bench pa run takes 17.4 s (2.4 GHz) and 21.3 s
(1.95 GHz) on one core (ngspice alone, tt). The A/B sweep (runs/ab_sweep_*.csv) reached 17.4 dBm with
continuous capacitances; the real banks cost about 0.7 dB (runs/trim_*.csv, doc/failures.md).

## Commands

On a fresh machine of this kind (Debian, as root, with ngspice, the sky130A kit under `$PDK_ROOT` and
the `signoff` command; `setup.sh` installs the rest and says what is missing):

    bash setup.sh && make sim     # the main job: bench pa at tt in both bands, and its results table
    bash setup.sh && make test    # the tests, as CI runs them: make unit, signoff run, the pending list

CI (`.ci/run`, which runs `bash setup.sh && make test`) took 75 s on a clean clone with an empty HOME on
this machine's 8 cores (runs/ci_time.txt), ending SIGNOFF OPEN; about 26 bench pa runs of 17-21 s on one
core each, so roughly 4 minutes on 2 cores.

Other targets: `make unit` (the measurement's tests), `make layout` (rb_core's GDS in build/, never
committed; `make layout-png` redraws its picture), `make sweep` (the A/B sweep and its pick; recorded,
never in CI), `make iv` (DC Id-Vd, drain capacitance and mA per pF of the core at every corner),
`make crossings` and `make robust` (recorded block and whole-circuit runs; see `runs/README.md`).

## Sign-off

The project needs `signoff`, the machine's sign-off command. `signoff run signoff/rose_band.toml` judges
every row of the specification (the locked limits in `signoff/rose_band.limits.toml`) from the benches,
with the extracted core; `signoff run signoff/rb_core.toml` judges the drawn core alone: DRC, LVS,
extraction, its row core_vdg_thick, and a planted layout fault (`tests/faults/`).
Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list `signoff/pending`, which CI prints: it is the one list of what is not met or not built.

## Layout of the repository

- `spice/` blocks; `layout/rb_core.tcl` the drawn core; `benches/pa.sp` the whole-circuit bench,
  `benches/core.sp` the core's bench; the other benches are block and recorded benches (design
  configurations `benches/blocks.toml` and `benches/crossings.toml`, not sign-off configurations).
- `meas/` the efficiency measurement (Tcl, product code), `tests/` its tcltest tests, `tests/cases/`
  their inputs, `tests/faults/` planted faults.
- `sweep/` the A/B sweep and its session runner; `runs/` recorded runs (see `runs/README.md`).
- `signoff/` the two configurations, the locked limits and the pending list.
- `doc/design_review.rst` the review's findings and what covers each; `doc/failures.md` design failures.
