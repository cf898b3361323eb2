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
its extracted netlist in every bench. The ff_cold_lowdrv corner does not yet run to the end in ngspice,
band 1 misses power and efficiency, and several rows are unmet: every such row and every part not built stands in `signoff/pending`.

## Block diagram

```
            VDRV (1.62-1.98 V)                                 VPA (1.35-1.65 V)
              |                                                    |
 carrier -50R-+-> rb_driver --gsw--> +------ rb_core (drawn) -----+ Lc = L0/H (lumped, Q 20, H 8)
 (0..VDRV)      NAND + 3 inverters,  | M1 nfet_01v8 1200 um       |
                stuck-high guard     | M2 g5v0d10v5 9600 um (vcas)|
                     ^ en            | drain bank: 2 MIM + switch +-- drain
 pd (en = NOT pd) ---+               +----------------------------+     |
 band ------> rb_bankdrv --gd--> drain bank switch                      = C0 0.95 pF || rb_lbank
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

Bench pa with the extracted rb_core (Magic, capacitance only) and the other blocks as schematics, from
`signoff run signoff/rose_band.toml` in `.ci/run` on a clean clone (2026-12-23, this machine). "no value"
is a run that stopped with "timestep too small" (doc/failures.md, 28). Band 0 is 2.4 GHz, band 1 is
1.95 GHz.

| row | limit | band | tt | ss_hot | ss_cold | ff_hot | ff_cold_lowdrv | status |
|---|---|---|---|---|---|---|---|---|
| Pout (pout_typ at tt, pout_min everywhere) | >= 16 / 13 dBm | 0 | 16.68 | 14.10 | 16.38 | 17.94 | no value | pending |
| | | 1 | 15.65 | 10.46 | 12.16 | 17.60 | no value | pending |
| eff_overall | >= 25 % | 0 | 30.6 | 27.1 | 31.6 | 29.5 | no value | pending |
| | | 1 | 18.1 | 8.6 | 8.5 | 22.5 | no value | pending |
| von_ratio | <= 15 % | 0 | 68.9 | 63.3 | 57.4 | 71.3 | no value | pending |
| | | 1 | 13.0 | 20.5 | 20.5 | 19.9 | no value | pending |
| vds_thin | <= 1.98 V | both | 1.43 | 1.32 | 1.07 | 1.66 | no value | pending |
| vdg_thick | <= 5.5 V | 0 / 1 | 3.93 / 2.50 | 3.28 / 1.68 | 3.79 / 2.44 | 4.37 / 2.94 | no value | pending |
| vmim (project row) | <= 5 V | 0 / 1 | 3.65 / 3.88 | 3.01 / 2.86 | 3.41 / 3.00 | 4.02 / 4.23 | no value | pending |
| pdc_total | <= 220 mW | 0 | 152.0 | | | | | met |
| h2 (stretch) | <= -30 dBc | 0 / 1 | -29.0 / -22.8 | | | | | missed |
| eff_typ (stretch) | >= 35 % | 0 / 1 | 30.6 / 18.1 | | | | | missed |

Mismatch (8 fixed-seed samples at tt): band 0 gives 16.65-16.71 dBm and turn-on at 67-70%, band 1
15.65-15.66 dBm and 12.5-13.6%. rb_core alone (`signoff run signoff/rb_core.toml`, same CI run): DRC clean, LVS match,
34,849 um2, the layout fault caught by LVS; core_vdg_thick 1.6-3.2 V where the bench ran, but 4 of its 10
runs stop. The core gives 41-83 mA of saturation current per pF of drain capacitance over the corners
(runs/iv.txt, schematic), against 106-183 mA/pF for zero-voltage class E at 2.4 GHz, which is why the
turn-on share stays high in band 0.

Band 0 is close to its rows: every row that runs meets its limit except the turn-on share. Band 1 is not:
its load bank was not picked by the sweep, and it misses power and efficiency. ff_cold_lowdrv stops in
both bands.

## Commands

On a fresh machine of this kind (Debian, as root, with ngspice, the sky130A kit under `$PDK_ROOT` and
the `signoff` command; `setup.sh` installs the rest and says what is missing):

    bash setup.sh && make sim     # the main job: bench pa at tt in both bands, and its results table
    bash setup.sh && make test    # the tests, as CI runs them: make unit, signoff run, the pending list

CI (`.ci/run`, which runs `bash setup.sh && make test`) took 1386 s on a clean clone with an empty
HOME on this machine's 8 cores (runs/ci_time.txt), ending SIGNOFF OPEN on both configurations. A bench
pa run with the extracted core takes 1-4 minutes on one core, so a CI run on 2 cores is estimated at
about 1.5 hours (not measured).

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
