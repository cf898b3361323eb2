# von_mismatch, attempt C: the larger switch under mismatch

## Change

M1 doubled (von_ratio attempt C) with H 12, C0 1.0 pF and the 9-ohm match, the committed driver, over
the row's mismatch samples at tt. Its nominal point keeps Pout at 16.95 dBm, the highest of the three
records, with Pdc at 219.7 mW.

## Command and figures

runs.txt holds the command and each finished run's figures. The command was stopped at the session's
time limit after the nominal run and samples 1-3, so samples 4-8 were not run.

| figure | nominal | samples 1-3 |
|---|---|---|
| von (%) | 16.47 | 14.81-17.10 |
| Pout (dBm) | 16.95 | 16.93-16.95 |
| overall eff (%) | 22.54 | 22.52-22.59 |
| Pdc (mW) | 219.7 | 218.6-220.2 |
| vds_thin / vdg_thick (V) | 1.45 / 3.61 | 1.45 / 3.61 |

## Verdict

Not met: one of the three samples turns on under 15% (14.81%), the others at 15.7% and 17.1%, and
sample 2 takes 220.2 mW, over the DC row at tt. The record is incomplete (3 of 8 samples).
