# eff_overall, attempt D: band 1 at the slow corners

## Change

Band 1 lost 12 points of overall efficiency between tt (28.3%) and ss_hot (16.6%) where band 0 lost 4.
The plan was a gate drive above VDRV for the load-bank switches, which would lower their on-resistance at
ss without the capacitance of wider switches (attempt B). Before building a level shifter we tried it
with an ideal source, then looked for where the power goes:

- the load-bank gate resistors fed from an ideal 3.0 V or 3.6 V in band 1 in place of gl
  (gate_boost_3v0.diff, gate_boost_3v6.diff),
- the drain bank's gate gd driven to an ideal 3.0 V (drain_bank_gate_3v0.diff),
- the load bank replaced by its MIM stack and an ideal 10-mohm switch without wells (ideal_bank.spice),
- a zero-volt probe on every terminal of every instance in rb_lbank and each instance's average power
  over bench pa's last 10 periods (probe_power.py writes the probed block and the measurement lines,
  which were added to a session deck of runs/attempts/points.tcl).

All runs are bench pa in band 1 with the extracted core, H 8, C0 0.9 pF and lb_c_w 28, on the circuit
before the deep-n-well MIMs moved to VDRV (which leaves bench pa's figures unchanged).

## Commands and figures

Every command and its output is in runs.txt.

| run | corner | Pout (dBm) | overall eff (%) | von (%) |
|---|---|---|---|---|
| committed (runs/corners.txt before this attempt) | ss_hot | 12.73 | 16.6 | 16.8 |
| load-bank gates at 3.0 V | ss_hot | 12.99 | 17.4 | 17.3 |
| load-bank gates at 3.6 V | ss_hot | 13.02 | 17.5 | 17.3 |
| drain-bank gate at 3.0 V | ss_hot | 12.75 | 16.7 | 16.7 |
| ideal on-state bank | ss_hot | 14.05 | 27.1 | 28.8 |
| ideal on-state bank | tt | 15.65 | 30.9 | 30.7 |

The probed bank dissipates 3.0 mW at ss_hot and 5.0 mW at tt, of 97 and 124 mW from VPA. The switch
rows take 2.1 mW and 2.7 mW of it and the two 10k gate resistors 0.46 mW and 1.18 mW.

## Verdict

Dropped. A gate drive above VDRV is worth 0.3 dB and 1 point at ss_hot, so it would not close the row. The
bank burns only 3 mW, yet with an ideal bank in its place ss_hot gains 10 points. The loss is in the switch
core, because the real bank's capacitance to ground moves band 1's class-E tuning at the slow corners. A
lower choke ratio H retunes it. At ss_hot in band 1, H 6 gave 13.67 dBm and 27.7% and H 7 gave
13.58 dBm and 24.0% (lb_c_w 28), against 12.73 dBm and 16.6% at H 8. The operating point was then
picked again over H for both bands together by make sweep (runs/ab_sweep_*.csv).
