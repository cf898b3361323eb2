# von_mismatch, attempt B: the shorter-duty driver under mismatch

## Change

The 15-um driver of von_ratio attempt B (faster last stage, inv1n's pfet at 15 um) with its trial banks
file (H 10.5, C0 0.95 pF, load-bank side 40 um), the drawn core and the committed network, over the row's
8 fixed-seed mismatch samples at tt. The mismatch of the driver's thresholds moves its duty, which was the
strongest lever on the turn-on share.

These runs were made on the current design, with the low-pass match and its DC block (L0 3.49 nH), the
rb_core layout with drain straps on metal 5 and slotted M2 bands, and the load bank's deep n-wells fed
from the peak detector with their MIMs returned to VDRV. The earlier record ran on a base that had none of
these, with the high-pass 7-ohm match as the committed network. No trial part needed a change, because
rb_driver's port list is the same.

## Command and figures

runs.txt holds the command, what signoff printed and each run's post.log. The nominal run and all 8
samples ran to the end (9 min 13 s with two ngspice runs at a time).

| run | von (%) | Pout (dBm) | overall eff (%) | Pdc (mW) | vds_thin / vdg_thick (V) | gsw duty (%) |
|---|---|---|---|---|---|---|
| nominal | 12.73 | 15.80 | 20.81 | 182.6 | 1.43 / 3.66 | 49.26 |
| sample 1 | 12.05 | 15.79 | 20.90 | 181.4 | 1.43 / 3.67 | 48.67 |
| sample 2 | 13.06 | 15.80 | 20.76 | 183.1 | 1.43 / 3.67 | 49.53 |
| sample 3 | 12.34 | 15.79 | 20.85 | 182.0 | 1.43 / 3.67 | 48.94 |
| sample 4 | 13.60 | 15.81 | 20.72 | 183.8 | 1.43 / 3.66 | 49.90 |
| sample 5 | 12.90 | 15.80 | 20.80 | 182.8 | 1.43 / 3.66 | 49.41 |
| sample 6 | 12.05 | 15.79 | 20.89 | 181.4 | 1.43 / 3.67 | 48.66 |
| sample 7 | 12.70 | 15.79 | 20.80 | 182.5 | 1.43 / 3.66 | 49.24 |
| sample 8 | 12.42 | 15.79 | 20.83 | 182.1 | 1.43 / 3.67 | 49.01 |

On the earlier base the partial record gave 19.17% at 16.61 dBm nominal and 18.2-20.4% over samples 1-5.

## Verdict

The row itself is met: every one of the 8 samples turns on under 15% (12.05-13.60%, sigma 0.54). The
turn-on share follows the driver's duty closely, by about 1.2 points for each point of duty, and sample 4
(49.9% duty) is the worst.

The point does not serve, however. Pout is 15.79-15.81 dBm on every sample, under the 16-dBm
pout_mismatch row, and overall efficiency is 20.7-20.9% against 25%. Pdc (181-184 mW), H2 (-33.5 dBc) and
the stress rows hold. The corners were not run. On the earlier base this driver gave 12.35 dBm at ss_hot
(von_ratio attempt B).
