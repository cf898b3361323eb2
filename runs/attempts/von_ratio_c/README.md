# von_ratio, attempt C: a larger switch

## Change

M1 doubled from 1200 to 2400 um (m1_units.spice: 24 more units of 50 um, added to the extracted core
with no wiring counted for them). M1 sits under M2, so a lower middle-node voltage gives M2 more gate
drive and the stack more current, while the drain capacitance seen with M2 off does not grow. The
current per pF is what the switch lacks. The price is twice M1's gate charge on the committed driver.
The larger switch was tried with the committed network, with H 10.5, with attempt A's r1 network and
with H 12 (C0 1.0 pF, 9-ohm match, trial files rb_banks.spice here and ../von_ratio_a/rb_network.spice).

## Commands and figures

Every command and all it printed is in runs.txt. The main figures (bench pa, extracted core plus the
trial M1 units, band 0):

| network | corner | duty (%) | gsw rise (ps) | Pout (dBm) | overall eff (%) | von (%) | Pdc (mW) | driver (mW) |
|---|---|---|---|---|---|---|---|---|
| committed core, H 8 | tt | 50.2 | 106 | 16.68 | 30.6 | 68.9 | 152.0 | 26.2 |
| H 8, C0 0.95p | tt | 51.4 | 137 | 17.07 | 29.3 | 80.5 | 174.2 | 37.2 |
| H 10.5, C0 0.95p | tt | 51.5 | 133 | 17.37 | 27.5 | 40.4 | 198.4 | 37.0 |
| H 11, C0 1.1p, 9 ohm (r1) | tt | 51.4 | 132 | 16.63 | 24.0 | 25.0 | 191.8 | 36.9 |
| H 12, C0 1.0p, 9 ohm | tt | 51.2 | 130 | 16.95 | 22.5 | 16.5 | 219.7 | 36.6 |

## Verdict

Not met. The larger M1 adds 0.3-0.9 dB at every network, but it slows the gsw edge from 106 to about
130 ps and lengthens the duty to 51%, and both move the turn-on later on a drain that is still falling:
at the same network the turn-on share rises (r1: 25.0% against 13.9% with the committed core). With the
power it gains, the choke can be made smaller (H 12), which brings the turn-on share to 16.5% at
16.95 dBm, but Pdc then sits at the 220-mW row (219.7 mW) and the driver takes 11 mW more.
The larger switch was run at tt only: no point reached 15% there with 16 dBm and the DC row kept, so the
corners were left for the mismatch record (von_mismatch_c) and not run.
