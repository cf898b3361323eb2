# von_mismatch, attempt B: the shorter-duty driver under mismatch

## Change

The 15-um driver of von_ratio attempt B (faster last stage, inv1n's pfet at 15 um) with H 10.5, the
drawn core and the committed match, over the row's mismatch samples at tt. The mismatch of the driver's
thresholds moves its duty, which was the strongest lever on the turn-on share.

## Command and figures

runs.txt holds the command and each finished run's figures. The command was stopped at the session's
time limit after the nominal run and samples 1-5, so samples 6-8 were not run.

| figure | nominal | samples 1-5 |
|---|---|---|
| von (%) | 19.17 | 18.17-20.39 |
| Pout (dBm) | 16.61 | 16.60-16.63 |
| overall eff (%) | 24.78 | 24.68-24.89 |
| Pdc (mW) | 185.1 | 183.8-186.4 |
| vds_thin / vdg_thick (V) | 1.43 / 3.85 | 1.43 / 3.84-3.85 |

## Verdict

Not met: every sample that ran turns on at 18-20%, with Pout kept at 16.6 dBm. The duty of this driver
moves by about 0.6 points with mismatch (48.8% in sample 1 against 49.4% nominal), and the turn-on share
follows it by about 1 point in each direction. The record is incomplete (5 of 8 samples).
