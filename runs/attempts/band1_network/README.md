# eff_overall, attempt A: the band-1 network (low-pass match)

## Change

With the high-pass L-match (series Cm, shunt Lm) the load at o is 7 ohm at 2.4 GHz but 5.45 - j7.0 ohm
at 1.95 GHz, so in band 1 the same series losses (L0, the load bank's on-resistance, the switch) take a
larger share, and band 1 gave 16-18% overall at tt and 7-8% at the ss corners (runs/corners.txt). We
turned the match round: a shunt C at rf and a series L at o (rb_network_lowpass.spice here). It gives the
same 7 ohm at 2.4 GHz and 9.9 - j5.8 ohm at 1.95 GHz, and its shunt C also filters H2. Then we searched
C0 and H for band 0 and the load-bank MIM side for band 1, first with L0 at 3.36 nH (loaded Q 4.86 with
the match's L counted), then at 3.49 nH (loaded Q 5).

Note that the band-0 grids ran with the load-bank side then committed (lb_c_w 40), and the pick changes
it to 28, which moves band 0 a little. runs/corners.txt holds the picked point at every corner.

## Commands and figures

Every command and all it printed is in runs.txt. The main figures (bench pa, extracted core):

| point | band | corner | Pout (dBm) | overall eff (%) | von (%) | Pdc (mW) |
|---|---|---|---|---|---|---|
| high-pass (committed before) | 0 | tt | 16.73 | 30.2 | 56.9 | 156.1 |
| high-pass | 0 | ss_hot | 13.89 | 24.4 | 50.0 | 100.5 |
| high-pass | 1 | tt | 15.34 | 16.2 | 11.7 | 211.2 |
| high-pass | 1 | ss_hot | 9.80 | 7.3 | 20.6 | 130.5 |
| low-pass, L0 3.36n, H 8, C0 0.95p | 0 | tt | 16.36 | 28.7 | 56.7 | 150.6 |
| low-pass, L0 3.36n, H 8, C0 0.9p | 0 | ss_hot | 13.86 | 24.6 | 53.6 | 98.6 |
| low-pass, L0 3.36n, lb_c_w 28 | 1 | tt | 16.33 | 27.4 | 12.2 | 156.9 |
| low-pass, L0 3.36n, lb_c_w 24 | 1 | ss_hot | 12.59 | 15.7 | 15.3 | 115.4 |
| low-pass, L0 3.49n, H 8, C0 0.9p | 0 | tt | 16.11 | 28.1 | 63.0 | 145.5 |
| low-pass, L0 3.49n, H 8, C0 0.9p | 0 | ss_hot | 13.54 | 24.2 | 55.6 | 93.5 |
| low-pass, L0 3.49n, C0 0.9p, lb_c_w 28 | 1 | tt | 16.28 | 28.3 | 15.4 | 150.0 |
| low-pass, L0 3.49n, C0 0.9p, lb_c_w 24 | 1 | ss_hot | 12.78 | 17.2 | 16.3 | 110.4 |

## Verdict

Kept. The low-pass match lifts band 1 at tt from 15.3 dBm and 16% to 16.3 dBm and 28%, and at ss_hot
from 9.8 dBm and 7% to 12.8 dBm and 17%. Band 0 gives up 0.4-0.6 dB and 1-2 points at tt and stays over
16 dBm. Band 1 still misses Pout (13 dBm) and efficiency (25%) at ss_hot, and band 0 misses 25% at
ss_hot by about 1 point. The committed network is the low-pass one with L0 at 3.49 nH, H 8, C0 0.9 pF
and lb_c_w 28 (spice/rb_network.spice, spice/rb_banks.spice).
