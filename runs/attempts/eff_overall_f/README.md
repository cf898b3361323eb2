# eff_overall, attempt F: the match bank

## Change

The L-match's shunt Cms (3.28 pF at rf) is a compromise between the bands, and an ideal probe had shown
that 2.8 pF in band 1 alone lifts band 1 at the slow corners. We tried it as a switched bank on rf: a
MIM from rf to a grounded thick-oxide switch (nfet_g5v0d10v5, L 0.5, units of 100 um in their own
instances), on in band 0 and off in band 1. The fixed Cms is reduced so that band 0 sees 3.28 pF and
band 1 2.8 pF, where band 1's remainder is the MIM in series with the off switch.

- A 91k res_high_po holds the switch's drain at 0 V, as in the drain bank.
- The gate is an inverter of gd fed from vdrv, so it sits at VDRV in band 0 and at 0 V in band 1.
- We tried three widths, 600, 1200 and 2400 um (rb_network_mbank6.spice, rb_network_mbank12.spice,
  rb_network_mbank24.spice). Each is a trial copy of spice/rb_network.spice with Cms reduced and the
  bank added.

| width (um) | MIM side (um) | Cms (pF) | bank on, 2.4 GHz (pF) | bank off, 1.95 GHz (pF) | Ron at ss_hot (ohm) |
|---|---|---|---|---|---|
| 600 | 19.4 | 2.52 | 0.757 | 0.276 | 9.49 |
| 1200 | 21.4 | 2.35 | 0.925 | 0.448 | 4.77 |
| 2400 | 24.2 | 2.10 | 1.183 | 0.703 | 2.39 |

The capacitances are small-signal at tt with the drain at 0 V (bank_ac.tcl). At the ss corners the kit's
high cap corner raises the bank's on-state capacitance by 0.09 to 0.14 pF, while the lumped Cms stays.

The bank needs vdrv and gd, and bench pa's network instance has neither. The plainest way in was to
leave every port list alone: the trial network file adds the bank as a top-level instance on the
bench's rf node, wired to `xtop.gd` and `vdrv` by name. Adopting it would also need an rf pad, and
that pad and its bond wire are not modelled here.

The landed point and every trial ran on bench pa's circuit with the extracted core of 34a645c, 60
periods and vcas settled, at tt, ss_hot and ss_cold in both bands.

## Commands and figures

Every command and its output is in runs.txt. We ran the points through mbank_points.tcl here and not
through sweep/grid.tcl. That script prints neither H2 nor vmim, and run as it is, session.tcl cannot
run bench pa (see below). mbank_points.tcl takes session.tcl's deck and changes three things. It fills
in `$ROOT`, and it runs each point with bench pa's own control sequence. With `-bank` it also adds the
bank's switch (drain to gate) and MIM to the groups that give vdg_thick_v and vmim_max_v.

```
taskset -c 4,5 make layout rtl
taskset -c 4,5 signoff extract signoff/rb_core.toml rb_core
taskset -c 4,5 tclsh runs/attempts/eff_overall_f/mbank_points.tcl CORNER BAND 1 NAME landed 'rb_cms 3.28p'
taskset -c 4,5 tclsh runs/attempts/eff_overall_f/mbank_points.tcl CORNER BAND 1 NAME \
    -bank runs/attempts/eff_overall_f/rb_network_mbankN.spice trial 'rb_cms CMS'
taskset -c 4,5 tclsh runs/attempts/eff_overall_f/bank_ac.tcl CORNER TRIALFILE SIDE ...
```

Bench pa, extracted core, schematic network (all 24 runs of mbank_points.tcl as committed):

| run | band | corner | Pout (dBm) | overall eff (%) | H2 (dBc) | von (%) | Pdc (mW) | vdg_thick (V) | vmim (V) |
|---|---|---|---|---|---|---|---|---|---|
| landed (no bank) | 0 | tt | 15.98 | 25.55 | -40.04 | 81.7 | 155.2 | 3.81 | 2.04 |
| landed (no bank) | 0 | ss_hot | 13.45 | 22.91 | -45.11 | 80.0 | 96.6 | 3.21 | 1.66 |
| landed (no bank) | 0 | ss_cold | 15.92 | 29.68 | -43.01 | 72.4 | 131.6 | 3.73 | 2.19 |
| landed (no bank) | 1 | tt | 16.02 | 27.46 | -29.86 | 29.9 | 145.8 | 2.21 | 2.31 |
| landed (no bank) | 1 | ss_hot | 13.04 | 19.00 | -31.67 | 24.1 | 105.9 | 1.68 | 1.67 |
| landed (no bank) | 1 | ss_cold | 15.23 | 20.15 | -32.07 | 18.8 | 165.5 | 2.50 | 2.17 |
| bank, 600 um | 0 | tt | 15.78 | 24.59 | -39.94 | 81.7 | 153.8 | 3.77 | 2.03 |
| bank, 600 um | 0 | ss_hot | 13.04 | 21.15 | -43.85 | 79.1 | 95.3 | 3.20 | 1.66 |
| bank, 600 um | 0 | ss_cold | 15.61 | 27.86 | -42.24 | 70.9 | 130.6 | 3.75 | 2.22 |
| bank, 600 um | 1 | tt | 15.66 | 27.48 | -27.59 | 31.3 | 133.8 | 2.27 | 2.17 |
| bank, 600 um | 1 | ss_hot | 13.05 | 20.25 | -29.01 | 24.9 | 99.7 | 1.68 | 1.68 |
| bank, 600 um | 1 | ss_cold | 15.31 | 21.88 | -29.25 | 18.3 | 155.1 | 2.52 | 2.13 |
| bank, 1200 um | 0 | tt | 15.83 | 24.85 | -39.86 | 81.8 | 154.1 | 3.78 | 2.03 |
| bank, 1200 um | 0 | ss_hot | 13.12 | 21.46 | -44.22 | 78.6 | 95.6 | 3.22 | 1.66 |
| bank, 1200 um | 0 | ss_cold | 15.67 | 28.11 | -42.38 | 70.5 | 131.2 | 3.77 | 2.23 |
| bank, 1200 um | 1 | tt | 15.65 | 27.46 | -27.53 | 31.3 | 133.8 | 2.26 | 2.17 |
| bank, 1200 um | 1 | ss_hot | 13.05 | 20.18 | -28.80 | 24.9 | 100.0 | 1.68 | 1.68 |
| bank, 1200 um | 1 | ss_cold | 15.31 | 21.80 | -29.07 | 18.4 | 155.6 | 2.51 | 2.13 |
| bank, 2400 um | 0 | tt | 15.86 | 24.97 | -39.87 | 81.7 | 154.4 | 3.79 | 2.04 |
| bank, 2400 um | 0 | ss_hot | 13.14 | 21.53 | -44.13 | 77.8 | 95.7 | 3.24 | 1.66 |
| bank, 2400 um | 0 | ss_cold | 15.68 | 28.07 | -42.31 | 69.8 | 131.8 | 3.80 | 2.25 |
| bank, 2400 um | 1 | tt | 15.66 | 27.45 | -27.48 | 31.2 | 134.1 | 2.26 | 2.17 |
| bank, 2400 um | 1 | ss_hot | 13.05 | 20.08 | -28.66 | 24.8 | 100.5 | 1.68 | 1.68 |
| bank, 2400 um | 1 | ss_cold | 15.30 | 21.67 | -28.92 | 18.4 | 156.5 | 2.51 | 2.13 |

The landed figures agree with those known for 34a645c. Compared with the landed
point, the bank does this in each band:

| width (um) | band 1 ss_hot (points) | band 1 ss_cold (points) | band 0 ss_hot (points) | tt band 0 Pout (dB) | tt band 1 Pout (dB) | worst corner (%) |
|---|---|---|---|---|---|---|
| none | | | | 15.98 | 16.02 | 19.00 |
| 600 | +1.25 | +1.73 | -1.76 | -0.20 | -0.36 | 20.25 |
| 1200 | +1.18 | +1.65 | -1.45 | -0.15 | -0.37 | 20.18 |
| 2400 | +1.08 | +1.52 | -1.38 | -0.12 | -0.36 | 20.08 |

The worst corner is band 1 at ss_hot in every case.

## Rows

We checked the rows that the landed point meets at these three corners.

- pout_typ in band 1 is met today at 16.02 dBm, and every trial takes it to 15.65-15.66 dBm.
- pout_min holds. Band 0 at ss_hot reads 13.04 dBm with the 600-um switch, which leaves 0.04 dB.
- h2 in band 0, pdc_total, vds_thin, vdg_thick and vmim all stay met. The bank's switch and MIM are in
  the last two figures, and the highest values are 3.80 V and 2.25 V.
- The tt band-0 point is already under 16.05 dBm at 15.98 dBm. The trials take it down to
  15.78-15.86 dBm.
- h2 in band 1 is missed today at -29.86 dBc, and the bank makes it worse, at -27.5 dBc.

We did not run the ff corners, so the trials' pout_min, vdg_thick and vds_thin there are unknown.

## What did not work

- The first gate inverter (16/32 um) left the off bank with 7.8 ohm of series resistance, against
  0.9 ohm with the gate tied to ground. The off switch's Cgd returns its RF through the inverter's
  n-side. We fixed it with an n-side of 8 um for each 100-um unit, which gives 2.5 ohm at 1200 um.
- The switch width hardly matters. Going from 600 to 2400 um gains band 0 at ss_hot 0.4 point and
  loses band 1 0.2 point. Band 0 at ss_hot loses 1.4-1.8 points, more than the 0.6 point that the
  on switch's loss of about 50*R*(w*C)^2 predicts. We did not find out how much of that comes from the
  bank's capacitance rising at the high cap corner.
- Band 1 gains 1.1-1.25 points at ss_hot and 1.5-1.7 at ss_cold, less than the ideal probe's 1.8 and
  2.6. We did not measure the off switch's large-signal capacitance, so band 1's real remainder is not
  known.
- sweep/session.tcl (and so sweep/grid.tcl) cannot run bench pa as committed. It leaves `$ROOT` in the
  d_cosim line, so the controller never starts and the run fails ("v_gsw never rises", after 15.6 min).
  It also keeps only the bench's vector lines. With `$ROOT` filled in, a point then runs the 2-us
  wait at the fine step and takes 19 min, against 2-3.5 min with the bench's control sequence, and both
  ways gave the same figures at tt. mbank_points.tcl works around both, and session.tcl is unchanged.

## Verdict

Dropped. The best trial is the 600-um switch. It lifts the worst corner from 19.00% to 20.25% (band 1
at ss_hot), but every width takes tt band-1 Pout from 16.02 to about 15.65 dBm and so breaks pout_typ,
a row the landed point meets. It also costs band 0 at ss_hot 1.4-1.8 points. Band 1 stays more than
4.7 points short of 25% at ss_hot.
