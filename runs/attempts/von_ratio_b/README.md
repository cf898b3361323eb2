# von_ratio, attempt B: a faster turn-on edge and a shorter on time

## Change

The drain is still falling when the switch turns on. A shorter on time leaves the off-state resonance
more time to bring the drain down, and a faster gsw edge lets the switch take the load current sooner.
The trial drivers (rb_driver_*.spice here, each a copy of spice/rb_driver.spice) change three things:

- two more last-stage pfet rows (310 to 516 um) for a faster rising edge of gsw,
- a second inv2 nfet row (75 to 150 um) to pull n3 down for that edge,
- inv1n's pfet cut from 19 um to 8, 12 or 15 um, so that the rising path lags and the duty falls.

Each driver was tried with the committed network and with the smaller choke that attempt A found
(H 9.5-11). The point taken to the corners is the 12-um driver with H 10.5 (C0 0.95 pF, 7-ohm match),
then the 15-um driver with the same network.

## Commands and figures

Every command and all it printed is in runs.txt. The main figures (bench pa, extracted core, band 0):

| driver | network | corner | duty (%) | gsw rise (ps) | Pout (dBm) | overall eff (%) | von (%) | Pdc (mW) |
|---|---|---|---|---|---|---|---|---|
| committed | H 8 | tt | 50.2 | 106 | 16.68 | 30.6 | 68.9 | 152.0 |
| 8 um | H 8 | tt | 28.9 | 67 | 14.69 | 28.8 | 29.0 | 102.3 |
| 8 um | H 11, C0 1.1p, 9 ohm | tt | 28.9 | 67 | 12.69 | 14.9 | 17.0 | 124.8 |
| 12 um | H 8 | tt | 45.2 | 72 | 16.50 | 30.9 | 52.3 | 144.6 |
| 12 um | H 9.5 | tt | 45.2 | 72 | 16.64 | 29.1 | 23.8 | 158.8 |
| 12 um | H 10.5 | tt | 45.1 | 71 | 16.50 | 25.4 | 13.5 | 175.9 |
| 12 um | H 11, C0 1.0p, 9 ohm | tt | 45.0 | 69 | 16.20 | 23.6 | 9.5 | 176.7 |
| 12 um | H 10.5 | ss_hot | 24.5 | 67 | -35.89 | 0.0 | 99.7 | 13.3 |
| 12 um | H 10.5 | ss_cold | | | no value: gsw never rises through 0.4 V | | | |
| 12 um | H 10.5 | ff_hot | 48.9 | 63 | 17.93 | 26.4 | 23.4 | 235.3 |
| 12 um | H 10.5 | ff_cold_lowdrv | | | no value: the run stopped after 8 periods | | | |
| 15 um | H 10.5 | tt | 49.4 | 70 | 16.61 | 24.8 | 19.2 | 185.1 |
| 15 um | H 10.5 | ss_hot | 43.4 | 79 | 12.35 | 14.8 | 20.6 | 116.2 |
| 15 um | H 10.5 | ss_cold | 43.2 | 85 | 13.41 | 14.0 | 18.1 | 156.4 |

## Verdict

Not met. The duty is the strongest lever found: at tt, 45% duty with H 10.5 meets von (13.5%), Pout
(16.50 dBm) and Pdc (176 mW) together, and H 11 with a 9-ohm match reaches 9.5% at 16.20 dBm. The
duty comes from a weak pfet, however, and it does not hold over the corners. With the 12-um pfet the
driver no longer switches at ss_hot and ss_cold, because inv1n must now drive two inv2 nfet rows and
cannot lift n2n within the half period at 1.62 V. At ff_hot its duty returns to 49%, and the turn-on
share to 23%. The 15-um pfet switches at every corner tried, but its duty is 49% at tt (turn-on at 19%)
and 43% at the ss corners, where Pout misses 13 dBm at ss_hot (12.35 dBm) and the turn-on share is
18-21%. A duty set by a delay that tracks the carrier, not by a device's strength, is the next thing to
try, and the ss corners would still lack the current (28-34 mA/pF).
