# von_ratio, attempt A: the network retuned for a zero-voltage turn-on

## Change

The committed network (H 8, C0 0.95 pF, match to 7 ohm, L0 3.36 nH) turns on at 57% of the drain peak
even with an ideal switch (runs/bound.txt), so it is no zero-voltage tuning for the drawn core's drain
capacitance. A smaller choke (larger H) reverses the feed current before turn-on and a larger C0 moves the
series branch's phase, and both pull the drain down earlier in the off time. We searched at tt:

- H 11 and 14 with C0 1.0-1.2 pF (7-ohm match),
- the match moved to 5.5, 9 and 11 ohm (Cm and Lm of a high-pass L-section at 2.4 GHz), which changes
  the loaded Q too,
- L0 at 2.8 and 4.0 nH with C0 for the same series resonance (loaded Q about 4 and 6).

The point taken to the corners is r1: H 11, C0 1.1 pF, match to 9 ohm (Cm 3.452 pF, Lm 1.554 nH), L0
3.36 nH, the committed driver and core. Its trial files are rb_banks.spice and rb_network.spice here.

## Commands and figures

Every command and all it printed is in runs.txt. The main figures (bench pa, extracted core, band 0):

| point | corner | Pout (dBm) | overall eff (%) | von (%) | Pdc (mW) | vdg_thick (V) |
|---|---|---|---|---|---|---|
| committed (H 8, C0 0.95p) | tt | 16.68 | 30.6 | 68.9 | 152.0 | 3.93 |
| H 11, C0 1.0p | tt | 16.10 | 21.0 | 16.8 | 193.7 | 3.69 |
| H 11, C0 1.05p | tt | 15.75 | 19.4 | 14.5 | 193.6 | 3.61 |
| H 11, C0 1.0p, 9 ohm | tt | 16.27 | 23.4 | 17.6 | 181.1 | 3.49 |
| H 11, C0 1.05p, 11 ohm | tt | 16.09 | 23.6 | 16.6 | 172.2 | 3.29 |
| H 14, C0 1.0p | tt | 13.76 | 9.6 | 14.7 | 248.5 | 3.25 |
| r1 | tt | 15.74 | 20.6 | 13.9 | 181.8 | 3.39 |
| r1 | ss_hot | 11.24 | 10.7 | 21.2 | 123.8 | 2.72 |
| r1 | ss_cold | 12.63 | 9.9 | 23.2 | 186.0 | 2.91 |
| r1 | ff_hot | 17.18 | 22.6 | 16.5 | 230.8 | 3.74 |
| r1 | ff_cold_lowdrv | 16.47 | 18.5 | 6.5 | 240.2 | 3.19 |

Every r1 run keeps the stress rows (vds_thin at most 1.66 V, vdg_thick at most 3.74 V, MIMs at most
3.82 V). Note that r1 ran to the end at ff_cold_lowdrv, where the committed point stops.

## Verdict

Not met. At tt the turn-on share falls under 15% only where Pout falls under 16 dBm: the best point with
16 dBm or more turns on at 16.6%, and every 1 point of turn-on share costs about 0.15 dB. At the ss
corners the tuning is no longer zero-voltage (21-23%), and Pout drops to 11.2-12.6 dBm against the 13-dBm
row, because the switch gives 28-34 mA/pF there. The smaller choke also raises Pdc at the ff corners
above 220 mW and takes overall efficiency from 30.6% to 20.6% at tt.
