# eff_overall, attempt B: a lower-loss load bank in band 1

## Change

In band 1 the load bank's two series switches carry part of the resonator current, and at ss_hot their
gates see only 1.62 V. Bench lbank gives about 9 mW of loss in the bank at tt in band 1. We doubled both
switches to 4000 um (four rows of ten 100-um units each, wells doubled with them) to halve their
on-resistance, with everything else as committed (low-pass match, L0 3.49 nH, H 8, C0 0.9 pF). The trial
file is rb_lbank_4000um.spice here.

## Commands and figures

Every command and all it printed is in runs.txt (bench pa, extracted core):

| point | band | corner | Pout (dBm) | overall eff (%) | von (%) | Pdc (mW) |
|---|---|---|---|---|---|---|
| committed bank, lb_c_w 28 | 1 | tt | 16.28 | 28.3 | 15.4 | 150.0 |
| 4000-um bank, lb_c_w 28 | 1 | tt | 15.03 | 22.7 | 10.0 | 140.4 |
| committed bank, lb_c_w 24 | 1 | ss_hot | 12.78 | 17.2 | 16.3 | 110.4 |
| 4000-um bank, lb_c_w 24 | 1 | ss_hot | 11.03 | 11.6 | 11.3 | 108.9 |
| 4000-um bank, lb_c_w 28 | 1 | ss_hot | 10.90 | 11.1 | 11.3 | 110.7 |
| committed bank, C0 0.9p | 0 | tt | 16.11 | 28.1 | 63.0 | 145.5 |
| 4000-um bank, C0 0.9p | 0 | tt | 12.65 | 18.0 | 71.2 | 102.1 |

## Verdict

Dropped. The larger switches and wells put more capacitance from the bank's inner nodes to ground on
x, the same loss path as doc/failures.md entry 17, and it costs more than the on-resistance saves: band 1
loses 1.3-1.9 dB and 5-6 points, and band 0 (bank off) loses 3.5 dB.
