# eff_overall, attempt C: the slow corner from the network's tuning

## Change

At ss_hot the switch offers its least current (28 mA/pF on the drawn core, doc/analysis.md) at the
lowest drain supply (1.35 V), and both bands miss 25% there. A smaller C0 moves the series branch
toward a lower excess reactance, which lets the weak switch's late turn-on cost less, and a different
H changes how much of the choke's current the switch must sink at turn-on. We searched at ss_hot and
checked each candidate at tt:

- band 0: H 7, 8 and 9 with C0 0.85-1.05 pF, at L0 3.36 and 3.49 nH,
- band 1: the load-bank side from 20 to 32 um at C0 0.9 and 0.95 pF.

## Commands and figures

Every command and all it printed is in runs.txt (bench pa, extracted core):

| point | band | corner | Pout (dBm) | overall eff (%) | von (%) |
|---|---|---|---|---|---|
| committed (runs/corners.txt) | 0 | ss_hot | 13.59 | 24.5 | 57.0 |
| L0 3.49n, H 8, C0 0.85p | 0 | ss_hot | 13.73 | 24.9 | 60.5 |
| L0 3.49n, H 8, C0 0.85p | 0 | tt | stopped | | |
| L0 3.36n, H 8, C0 0.9p | 0 | ss_hot | 13.86 | 24.6 | 53.6 |
| L0 3.36n, H 9, C0 0.9p | 0 | ss_hot | 13.44 | 20.3 | 34.7 |
| committed (runs/corners.txt) | 1 | ss_hot | 12.73 | 16.6 | 16.8 |
| C0 0.9p, lb_c_w 20 | 1 | ss_hot | 12.66 | 17.7 | 15.8 |
| C0 0.9p, lb_c_w 24 | 1 | ss_hot | 12.78 | 17.2 | 16.3 |

## Verdict

Not met. The best band-0 point reaches 24.9% at ss_hot, 0.1 point short, and its tt run stopped with
"timestep too small" before its window, so it was not taken. In band 1 no tuning lifts ss_hot past
17.7% or 12.8 dBm: the loss there is not the tuning's (see doc/analysis.md, "Efficiency at the slow
corner").
