# eff_overall, attempt E: the drain bank as band 1's own A

## Change

The drain bank's size became two parameters of spice/rb_banks.spice, `db_units` (25-um MIM units in
parallel at each of the two stack positions) and `db_rows` (rows of four 100-um switch units). The
layout script draws them, layout/dbank.tcl writes the schematic's DRAIN BANK section for them, and
`session::core_variant` (sweep/session.tcl) draws and extracts any size in build/sweep/core_U_R without
touching the work tree. make sweep ran band 1 at the landed 1 x 3 and at 2 x 6 (about twice the
capacitance and twice the switch), and the joint stage at both.

## Commands

    make sweep            # signoff extract, then tclsh sweep/ab_sweep.tcl -jobs N
    # as run here: taskset -c 0-3,6,7 tclsh sweep/ab_sweep.tcl -jobs 6 -reuse 1 -write 1

## Figures

Every figure is in runs/ab_sweep_1g95_d2x6.csv (stage 1, tt and ss_hot) and runs/ab_sweep_joint.csv
(points j3-j5 and j9-j11, tt, ss_hot and ss_cold in both bands); extracted core, bench pa with the
switch-path metal and the VPA supply, 60 periods, vcas started settled.

| band 1, H, side 30 um | tt Pout (dBm) / eff (%) / h2 (dBc), 1 x 3 | the same, 2 x 6 | ss_hot eff (%), 1 x 3 / 2 x 6 |
|---|---|---|---|
| H 6.5, C0 0.9 pF | 15.98 / 29.0 / -30.9 | 15.83 / 28.4 / -32.1 | 22.7 / 23.3 |
| H 7 | 16.01 / 27.7 / -29.9 | 15.89 / 27.7 / -31.0 | 19.6 / 20.9 |
| H 7.5 | 15.97 / 25.5 / -29.1 | 15.89 / 26.0 / -30.1 | 16.0 / 17.7 |

## Verdict

Not picked. The larger bank gives band 1 about 1 dB more margin on h2 and up to 1.7 points at ss_hot,
and costs 0.08-0.15 dB of band 1's Pout at tt, which is already under 16 dBm. No joint point at either
size meets eff_overall in all six runs (doc/analysis.md).
