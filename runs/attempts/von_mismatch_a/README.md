# von_mismatch, attempt A: the retuned network under mismatch

## Change

The network of von_ratio attempt A, point r1 (H 11, C0 1.1 pF, match to 9 ohm; trial files in
../von_ratio_a/), with the committed driver and the drawn core, over the row's 8 fixed-seed mismatch
samples at tt. The driver's thresholds set the duty and the turn-on instant, so the question is how far
the turn-on share spreads about its nominal 13.9%.

## Command and figures

The command and all it printed is in runs.txt (signoff's own mismatch samples, 8 runs and the nominal).

| figure | nominal | over the 8 samples |
|---|---|---|
| von (%) | 13.92 | 12.82-15.09 (sigma 0.74), 1 sample over 15 |
| Pout (dBm) | 15.74 | 15.73-15.75 |
| overall eff (%) | 20.64 | 20.56-20.74 |
| Pdc (mW) | 181.8 | 180.7-182.9 |
| vds_thin / vdg_thick (V) | 1.43 / 3.39 | 1.43 / 3.39 |

## Verdict

Not met, and by a little: 7 of the 8 samples turn on under 15%, sample 4 at 15.09%. Pout is 15.73-15.75 dBm
against the 16-dBm mismatch row, so even the 7 samples that pass do so at a point that breaks another row.
The spread of 2.3 points means a nominal of about 12.5% is needed, which costs a further 0.2 dB.
