# von_mismatch, attempt C: the larger switch under mismatch

## Change

M1 doubled (von_ratio attempt C, 24 more units of 50 um added to the extracted core) with H 12, C0 1.0 pF
and the 9-ohm high-pass match of von_ratio attempt A, the committed driver, over the row's 8 fixed-seed
mismatch samples at tt.

These runs were made on the current design, whose rb_core layout has drain straps on metal 5 and slotted
M2 bands, and whose load bank feeds its deep n-wells from the peak detector with their MIMs returned to
VDRV. The earlier record ran on a base that had neither. The trial core is the new extraction with
m1_units.spice added before its .ends, and its nets (mid, gsw, vss) are unchanged.

One part was adapted. benches/pa.sp now computes the loaded Q from the low-pass match's rb_lms and rb_cms,
which the trial network does not define, so the trial deck build/try/vm_c/pa.sp takes back the bench's
earlier loaded-Q lines for a high-pass match (rb_lm, rb_cm). Only the ql_loaded figure depends on them.
The trial core is given to signoff as rb_core's schematic with no layout entry, so signoff lists rb_core
among the schematic cells.

## Command and figures

runs.txt holds the commands, what signoff printed and each run's post.log. The nominal run and all 8
samples ran to the end (7 min 27 s with two ngspice runs at a time).

| run | von (%) | Pout (dBm) | overall eff (%) | Pdc (mW) | vds_thin / vdg_thick (V) | gsw duty (%) |
|---|---|---|---|---|---|---|
| nominal | 11.34 | 16.70 | 19.70 | 237.3 | 1.45 / 3.51 | 51.00 |
| sample 1 | 10.16 | 16.68 | 19.74 | 236.0 | 1.45 / 3.50 | 50.37 |
| sample 2 | 11.82 | 16.70 | 19.68 | 237.8 | 1.45 / 3.51 | 51.23 |
| sample 3 | 10.79 | 16.69 | 19.71 | 236.8 | 1.45 / 3.51 | 50.73 |
| sample 4 | 12.66 | 16.71 | 19.66 | 238.6 | 1.45 / 3.51 | 51.57 |
| sample 5 | 11.23 | 16.70 | 19.71 | 237.2 | 1.45 / 3.51 | 50.95 |
| sample 6 | 10.38 | 16.68 | 19.71 | 236.3 | 1.45 / 3.50 | 50.52 |
| sample 7 | 11.37 | 16.70 | 19.70 | 237.4 | 1.45 / 3.51 | 51.01 |
| sample 8 | 10.78 | 16.69 | 19.72 | 236.8 | 1.45 / 3.51 | 50.73 |

On the earlier base the partial record gave 16.47% at 16.95 dBm and 219.7 mW nominal, and 14.8-17.1% over
samples 1-3.

## Verdict

The row itself is met: every one of the 8 samples turns on under 15% (10.16-12.66%, sigma 0.81), and Pout
holds the 16-dBm pout_mismatch row on every sample (16.68-16.71 dBm). The turn-on share moves by about
2 points for each point of the driver's duty, which spans 50.4-51.6% over the samples.

The point does not serve, however. Pdc is 236-239 mW on every sample, over the 220-mW row, overall
efficiency is 19.7% against 25%, and H2 is -20.4 dBc against -30 dBc. The driver takes 36.2-36.4 mW. The
stress rows hold. The corners were not run.
