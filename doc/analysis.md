# Turn-on share of the switch (rows von_ratio and von_mismatch)

The rows ask that the drain sit at no more than 15% of its peak when the switch turns on (v_gsw rising
through 0.4 V), at every corner and over the mismatch samples. Band 0 misses by far: the committed point
turns on at 67-86% of the peak at the corners (runs/corners.txt) and 82-85% over mismatch (signoff run,
extracted core). Band 1 turns on at 20-45%. We looked at what the switch can carry, what the network allows with a perfect
switch, and then tried three ways to bring band 0 down. The rows stay unmet, and the best figures are at
the end of this note.

## What the switch offers

Zero-voltage switching needs the switch to take the whole load current while the drain is held near
0 V. For a class-E stage at duty 0.5 the switch's peak current over the shunt capacitance is a fixed
multiple of w*VPA: 8.99 w*VPA with a large choke (from the usual idealised design values, peak switch
current 1.651 VPA/R and C = 0.1836/(w*R)), and about 5.2 w*VPA with the finite DC feed of q = 1.41 that
the design uses (the 106 mA/pF at 1.35 V and 2.4 GHz of the revision-2 review, scaled and not recomputed
here). The switch offers its saturation current at 1.5 V over its off-state drain capacitance at 1.5 V.
Both are DC and small-signal figures of bench iv, on the schematic (`make iv`, runs/iv.txt) and on the
drawn core's extraction (`make iv-drawn`, runs/iv_drawn.txt).

| corner | VPA (V) | Ron (ohm) | Id at 1.5 V (mA) | Cd at 1.5 V, schematic / drawn (pF) | offered, schematic / drawn (mA/pF) | needed at 2.4 GHz, q 1.41 / large choke (mA/pF) | needed at 1.95 GHz, q 1.41 / large choke (mA/pF) |
|---|---|---|---|---|---|---|---|
| tt | 1.50 | 1.11 | 409 | 5.77 / 7.74 | 71 / 53 | 118 / 203 | 96 / 165 |
| ss_hot | 1.35 | 1.63 | 246 | 6.06 / 8.06 | 41 / 31 | 106 / 183 | 86 / 149 |
| ss_cold | 1.65 | 1.14 | 294 | 5.96 / 7.97 | 49 / 37 | 130 / 224 | 105 / 182 |
| ff_hot | 1.65 | 1.16 | 488 | 7.89 / 9.72 | 62 / 50 | 130 / 224 | 105 / 182 |
| ff_cold_lowdrv | 1.65 | 0.81 | 446 | 5.38 / 7.35 | 83 / 61 | 130 / 224 | 105 / 182 |

The drawn core offers 28-47% of what zero-voltage class E needs at 2.4 GHz and 35-58% at 1.95 GHz
(runs/iv_drawn.txt, made again on the redrawn core). Its extraction adds 1.30 pF between the drain and
the middle node, which is why the drawn core's drain capacitance at 1.5 V is 23-37% above the
schematic's. Widening M2 scales the
current and the junction capacitance alike, so it does not move the ratio. Below vcas - Vth the drain
also takes M2's channel and the middle node: 26-29 pF at 0 V on the drawn core against 7.3-7.9 pF at
4.5 V, and this charge must be removed in the last volt before turn-on.

## What the network allows with a perfect switch

Bench bound (benches/bound.sp, run by `make bound` through benches/drawn.toml) keeps bench pa's network
files, the drawn core held off for its drain capacitance and the drain bank, and puts an ideal switch
(a conductance of 1/Ron at the corner's Ron, ramped over 25-ps edges) on the drain at duty 0.5. The load
bank is replaced by its off state (0.25 pF across C0 and its 50-kohm bias of x), because with the ideal
switch x swings past 8 V and the bank's floating wells stop the run (doc/failures.md, 32). The efficiency
below is drain efficiency, because the bench has no driver. Extracted core (redrawn), band 0, the network
as committed before the sweep's new pick (low-pass match, H 8, C0 0.9 pF), runs/bound.txt:

| corner | Ron (ohm) | Pout (dBm) | Pdc (mW) | drain eff (%) | von (%) |
|---|---|---|---|---|---|
| tt | 1.11 | 18.98 | 215.6 | 36.7 | 49.3 |
| ss_hot | 1.63 | 17.23 | 156.0 | 33.9 | 51.8 |
| ss_cold | 1.14 | 19.80 | 244.3 | 39.1 | 44.2 |
| ff_hot | 1.16 | 19.72 | 262.8 | 35.7 | 49.6 |
| ff_cold_lowdrv | 0.81 | 20.40 | 260.9 | 42.0 | 37.2 |

With no current limit the committed network still turns on at 37-52% of the peak, so it is not a
zero-voltage tuning for this drain capacitance. With bench pa's driver power added (26 mW at tt) the
ideal switch would give about 33% overall at tt.

The bound says two things. First, the turn-on share of the committed point is mostly the network's, not
the device's, so retuning is the first thing to try. Second, the network's own loss (L0 at a loaded Q of
5 against an unloaded Q of 20, the choke, Lm and the bank) caps the drain efficiency near 34-42% even with
a perfect switch, so every retuning that costs the real switch efficiency has little to give.

## What was tried

Each attempt is recorded under runs/attempts/ with its trial files, commands and every printed figure.
All runs are bench pa on the extracted core in band 0 (the other blocks schematic).

| record | what was changed | best figure reached | why it stops |
|---|---|---|---|
| von_ratio_a | H, C0, match and L0 retuned for a zero-voltage turn-on | tt 13.9% at 15.74 dBm; corners 6.5-23.2% | under 15% only below 16 dBm at tt; ss corners 21-23% at 11.2-12.6 dBm |
| von_ratio_b | faster gsw edge and shorter on time (driver) with H 9.5-11 | tt 9.5% at 16.20 dBm (12-um trial) | that driver stops switching at ss_hot and ss_cold; the 15-um one gives 18-21% at tt and ss |
| von_ratio_c | M1 doubled (2400 um) with H 8-12 | tt 16.5% at 16.95 dBm, Pdc 219.7 mW | slower gsw edge and longer duty undo the extra current |
| von_mismatch_a | r1 of attempt A over the 8 mismatch samples | 12.8-15.1% (7 of 8 under 15) at 15.73-15.75 dBm | one sample over 15%, Pout under 16 dBm |
| von_mismatch_b | the 15-um driver with H 10.5 over the 8 samples, rerun on the current circuit | 12.1-13.6% (8 of 8) at 15.79-15.81 dBm | Pout under 16 dBm and 20.7-20.9% overall |
| von_mismatch_c | M1 doubled with H 12 over the 8 samples, rerun on the current circuit | 10.2-12.7% (8 of 8) at 16.68-16.71 dBm | Pdc 236-239 mW over the 220-mW row, 19.7% overall |

## Why the rows stay out of reach

A turn-on under 15% of the peak needs the switch to take the load current while the drain is near
0 V, and the drawn core gives 28-47% of the current per pF that takes at 2.4 GHz (31-37 mA/pF at the ss
corners). Every attempt moved the turn-on share by trading something the other rows need:

- A smaller choke and a larger C0 bring the turn-on forward, but the switch then saturates through more
  of its on time, and Pout at tt falls under 16 dBm before the share falls under 15%. At the ss corners
  the same tuning no longer switches at zero voltage.
- A shorter on time is the strongest lever (13.5% at 16.5 dBm at tt), but a duty set by one device's
  strength moves by 6 points over the corners, and at 45% nominal the driver stops at ss.
- A larger M1 gives current, but its gate charge slows the edge and lengthens the duty on the same driver.

Band 1 is nearer (13-21% at the corners in the CI run) because the same current per pF goes further at
1.95 GHz. We did not run band 1 in these attempts. What would change the picture is a drain with less
capacitance per ampere, together with a duty set by a delay rather than a device's strength. The
redrawn core (1.30 pF between drain and middle node instead of 2.3 pF) is a first step on the first.

The attempts above ran on the core as first drawn and with the high-pass match. The committed point
has since changed (redrawn core, low-pass match, and the sweep's H 7 and C0 0.85 pF, which put
efficiency at the slow corners first): it turns on at 67-86% of the peak in band 0 and 20-45% in
band 1 (runs/corners.txt), which does not change the conclusion. Attempts B and C of von_mismatch were
rerun in full on the current circuit and meet 15% on every sample, but at points that miss Pout (B)
or the DC row (C).

## Efficiency at the slow corners (row eff_overall)

The picked point (make sweep, H 7, C0 0.85 pF, lb_c_w 32) misses 25% overall in band 1 at ss_hot
(22.6%) and ss_cold (24.5%), and in band 0 at ss_hot by 0.01 point (24.99%, runs/signoff_values.csv,
which runs/corners.txt rounds to 25.0%); band 0 meets it at every other corner.

In band 0 the network itself allows little more. With an ideal switch of the ss_hot on-resistance the
network gives 33.9% drain efficiency and 17.2 dBm (bench bound above); with bench pa's 20 mW of driver
power at ss_hot that is about 30% overall. The real switch offers 31 mA/pF there against 106 needed, so
it turns on late and gives up a further 5 points.

Band 1 lost 12 points between tt and ss_hot at the earlier point (H 8), where band 0 lost 4. The
load bank is not where the power goes (runs/attempts/eff_overall_d): with a probe on every terminal
of rb_lbank the on-state bank dissipates 3.0 mW at ss_hot out of 97 mW from VPA, and its gates driven
from an ideal 3.6 V gain only 0.3 dB and 1 point. An ideal bank in its place gains 10 points, so the
bank's capacitance to ground, through its wells, detunes band 1's class-E waveform at the slow corners
and the switch core takes the loss. The choke ratio retunes it. In band 1 at ss_hot the efficiency
rises from 16.6% at H 8 to 22-27% at H 6-7, while band 0 peaks at H 7.5-8 and falls under 16 dBm at
tt below H 7 (runs/ab_sweep_2g4.csv, runs/ab_sweep_1g95.csv). One choke serves both bands, so the
sweep picks H 7, the best worst-corner efficiency of the joint points (runs/ab_sweep_joint.csv).

Four attempts are recorded under runs/attempts/: the low-pass match (band1_network, kept: band 1 at
ss_hot from 9.8 dBm and 7% to 12.7 dBm and 17%), a load bank of twice the width (eff_overall_b,
dropped: its capacitance costs more than its resistance saves), a retuning of C0 and the bank at
ss_hot at H 8 and 9 (eff_overall_c, at most 17.7% in band 1) and the gate drive above VDRV with the
diagnosis that led to the choke ratio (eff_overall_d). What would close band 1 is a band-switched
choke ratio (a second feed switched with the band) or a bank with less capacitance to ground per pF
of change.
