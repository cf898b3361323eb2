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

## Switch-path metal resistance

Signoff extracts capacitance only, so no bench holds the resistance of the straps between the drain
pin, M2, the middle node, M1 and the ground pin. We estimated it by hand from layout/rb_core.tcl, with
widths, lengths and cut counts read back from build/layout/rb_core.gds. Nothing here was extracted or
measured on silicon.

Sheet and via resistances are the kit's typical values (libs.tech/ngspice/r+c/res_typical__cap_typical.spice
under sky130A): 0.125 ohm/sq on metal 1 and 2, 0.047 on metal 3 and 4 and 0.0285 on metal 5, and 9.3, 4.5,
3.41, 3.41 and 0.38 ohm a cut for mcon, via, via2, via3 and via4. The electromigration ratings are those of
the kit's technology LEF for the standard cells (libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef,
at Tj 90 C). It gives an average (DC) rating of 2.8, 6.8 and 10.17 mA/um for metal 1-2, 3-4 and 5, an RMS
rating of 6.1, 14.9 and 22.34 mA/um, and an average rating for each cut (0.36 mA for mcon, 0.29 for via,
0.48 for via2 and via3, 2.49 for via4). It has no RMS rating for cuts.

Every resistance below is the power-equivalent value referred to the whole switch current. A strap or
bus that collects equal currents from N taps is summed segment by segment with the current each segment
carries, which comes to about R/3 of the fed length for many taps. The drain and vss buses are taken as
fed at their pins, which sit at the middle of each bus, because the route to the pads is not drawn.
The drain bus covers the top row's drain half as well as the strip above the array (15.1 um of metal 4),
and the route from its pin must take the current over that width.

Inside a unit the three strips of one net carry 1/5, 2/5 and 2/5 of its current. In M2, via1 sits only
over the half of each finger that lies under its net's band, so half of a strip's current runs along
its metal 1 past the middle of the finger. In M1 every strip has via1 (22 cuts) and a metal-2 finger
0.32 um wide over its whole length. Four metal-3 plates cross each M1 unit, drain and source in turn,
and each finger takes via2 (7 cuts) on its own net's two plates. The inner plates reach the mid and vss
buses on metal-4 straps through 12 via3. We found the currents along an M1 strip with a one-dimensional
ladder of its metal 1, via1, metal-2 finger and via2, fed evenly at its 27 mcon cuts (build/em_fix, not
committed). The ladder puts 59% of a net's current on its inner plate, and most of a strip's current
moves into the metal-2 finger, so the finger's peak is the density given for M1's fingers.

The currents come from one run of bench pa at tt in band 0 (extracted core, other blocks schematic), with
0-V sources in series with M2's drains, M2's sources and M1's sources in a copy of the deck (build/straps,
not committed). The bench's
own figures matched the unmodified run (16.19 dBm, 123.8 mW from VPA). Over the 10-period window the
drain straps carry 82.4 mA DC and 160 mA RMS (294 mA peak, the excess being Cs's charge), the mid straps
82.5 and 133 mA, and the ground straps 82.5 and 130 mA (326 mA peak). The ratio of RMS to DC in M1 is
1.58, close to the class-E half-period pulse.

| part | layer | width (um) | squares | cuts | R (mohm) | DC (mA/um) | RMS (mA/um) | rating DC / RMS | margin |
|---|---|---|---|---|---|---|---|---|---|
| drain bus | metal 4 | 15.1 | 4.2 each side | via4, 18 a strap | 33 | 2.74 | 5.32 | 6.8 / 14.9 | 2.5 |
| drain straps (16) | metal 5 | 3.3 | 34 | | 18 | 1.56 | 3.03 | 10.17 / 22.34 | 6.5 (via4 at bus 8.7) |
| M2 drain bands (96) | via4-via2, metal 2 | 0.5 | | 10, 44, 44 a unit | 4 | 0.69 | 1.33 | 2.8 / 6.1 | 4.1 |
| M2 drain fingers | via1, metal 1, mcon | 0.23 | 87 a strip | 84, 165 a unit | 4 | 0.75 | 1.45 | 2.8 / 6.1 | 3.7 |
| mid straps (16) | metal 4, via2-via3 | 3.3 | 38 | 44 + 44 a unit | 39 | 1.56 | 2.52 | 6.8 / 14.9 | 4.4 |
| M2 source bands and fingers | metal 2, via1, metal 1, mcon | 0.23 | 87 a strip | 84, 165 a unit | 6 | 0.75 | 1.45 | 2.8 / 6.1 | 3.7 |
| mid bus | metal 3 and 4 | 6 | lateral only | via3, 4340 | 2 | | | | |
| M1 drain plates and straps (24) | metal 3 and 4, via3 | 1.65 each | 2 | 12 a unit (inner plate) | 9 | 2.08 | 3.37 | 6.8 / 14.9 | 3.3 (via3 2.8) |
| M1 drain fingers | via1, metal 1 and 2, via2, mcon | 0.26 + 0.32 | 17 a strip | 22 and 7 a strip, 81 a unit | 17 | 1.11 | 1.80 | 2.8 / 6.1 | 2.5 (via1 3.1, via2 2.3) |
| M1 source fingers | via1, metal 1 and 2, via2, mcon | 0.26 + 0.32 | 17 a strip | 22 and 7 a strip, 81 a unit | 17 | 1.11 | 1.76 | 2.8 / 6.1 | 2.5 (via1 3.1, via2 2.3) |
| M1 source plates and straps (24) | metal 3 and 4, via3 | 1.65 each | 2 | 12 a unit (inner plate) | 9 | 2.08 | 3.29 | 6.8 / 14.9 | 3.3 (via3 2.8) |
| vss bus | metal 3 and 4 | 6 + 6 | 8 each side | via3, 7042 | 33 | 3.44 | 5.43 | 6.8 / 14.9 | 2.0 |
| total | | | | | 191 | | | | |

The margin is the rating over the density, taken for DC where that is the lower. For M1's straps the
density is that of one strap carrying the unit's whole current, although the metal-3 and metal-4 straps
share it. The total is 0.19 ohm at 30 C, 17% of the 1.1-ohm on-resistance. Of it, 0.06 ohm is on the
drain side (the drain bus 0.03), 0.07 ohm between the devices and 0.06 ohm in the ground return. For a
trunk resistor, 0.13 ohm belongs in series with the drain and 0.06 ohm in the core's ground return. The
share between M2 and M1 can only be placed inside rb_core. Left out of the figure are:

- the licon contacts (182 ohm a cut in the same file, about 0.09 ohm a side for M1 and 0.01 for M2), which
  we take as covered by the device model's fitted source and drain resistance
- the metals' temperature coefficient (3.2-3.5e-3/K over 30 C in the kit's model file, about +19% at 85 C)
- the route from the pins to the pads, and the drain bank's current in the right half of the drain bus

The first drawn core had two parts over the rating at tt in band 0, the 3.5-um drain bus at 11.8 mA/um DC
against 6.8 (margin 0.58) and M1's metal-1 strips at 3.0 mA/um past the middle of the finger against 2.8
(margin 0.94), with 0.32 ohm in all (doc/failures.md, entry 39). Every part now meets its rating at tt.
At ff_hot in band 0 the stage draws 108 mA from VPA (178 mW at 1.65 V, runs/corners.txt), 1.31 times tt,
and with the currents scaled by that factor every margin falls by it. The lowest margins at ff_hot are
then those of the vss bus (1.5), M1's via2 (1.7), the drain bus (1.9 DC and 2.1 RMS) and M1's metal-2
fingers (1.9). M1's metal 1 keeps 2.7 and the via4 between the drain straps and the bus 6.6. Band 1
draws less and was not run.

The plates and the wider bus add capacitance. The extraction puts 7 fF more on the drain (2.22 pF in
all) and 117 fF more between mid and vss, from M1's plates and interleaved metal-2 fingers. Bench pa at
tt moved by less than 0.01 dB and 0.07 points (both runs on the present deck, the earlier one on the core
as committed before the change). The bench does not see the lower resistance, because the extraction
holds capacitance only.

| band | Pout (dBm) | efficiency (%) | vmim_max (V) |
|---|---|---|---|
| 0, before | 16.196 | 27.655 | 1.909 |
| 0, after | 16.192 | 27.587 | 1.908 |
| 1, before | 16.301 | 31.715 | 2.217 |
| 1, after | 16.298 | 31.674 | 2.215 |

We tried the estimate as trunk resistors in rb_top (0.13 ohm in series with the core's drain pin and 0.06
ohm in its ground return) with bench pa at tt on the mended layout (`signoff sim signoff/rose_band.toml
pa --corner tt --at band=0,1 --samples 0`, extracted core, other blocks schematic, 2026-12-24, not
committed):

| band | Pout (dBm) | efficiency (%) |
|---|---|---|
| 0, without the resistors | 16.192 | 27.59 |
| 0, with them | 15.924 | 25.71 |
| 1, without the resistors | 16.298 | 31.67 |
| 1, with them | 16.001 | 28.92 |

The metal costs 0.27-0.30 dB and 1.9-2.8 points at tt. The two resistors are now in rb_top (rtd and
rts), so every bench that holds rb_top carries them, and bench model's core runs add the same two
values from spice/rb_top.spice. make sweep picked the operating point again with them in place.

## Settling of bench pa

Bench pa starts from power-down under rb_ctrl. We ran it for about 1 us at tt and ss_hot in both bands
(runs/settling_1us.txt of 2026-12-24 05:22, extracted core before its electromigration mend, without the
switch-path metal and the VPA supply):

| corner, band | Pout at 26 periods / 1 us (dBm) | efficiency at 26 / 1 us (%) | Pout settled after (periods) |
|---|---|---|---|
| tt, 0 | 16.20 / 16.31 | 27.66 / 27.41 | 506 |
| tt, 1 | 16.30 / 16.42 | 31.71 / 32.42 | 676 |
| ss_hot, 0 | 13.68 / 13.81 | 24.99 / 24.95 | 1036 |
| ss_hot, 1 | 13.46 / 13.80 | 22.56 / 24.50 | 1316 |

x and dbm settle within 16 periods and vhi within 96-286. The slow node is vcas. When M2 first
conducts, its gate takes a charge that pulls vcas down by 55-65 mV (1.709 V against the divider's 1.772 V
at tt in band 0), and rb_bias's divider restores it with its 0.2-us time constant. The second harmonic
in band 1 at tt stays between -30.38 and -30.33 dBc over the microsecond.

Bench pa therefore starts vcas settled. A bench source holds vcas through 10 nF at its own DC value (the
divider's, mismatch included) for the first four periods after drv_en, and its conductance falls from
10 S to zero over the next ten, so M2's gate charge comes from the bench and vcas is left at the mean
it settles to. This is the bench's start only; rb_bias is unchanged. In copies of CI's decks (same
circuit as the table, build/s2, not committed) the held start runs to a steady state within 40-60
periods, and a 130-period run gives at tt 16.28 dBm and 27.35% in band 0, 16.38 dBm and 32.24% in band
1, and at ss_hot 13.74 dBm and 24.26% in band 1, with every 10-period window after period 60 within
0.02 dB, 0.1 point and 0.05 V of the last. The remaining 0.03-0.06 dB to the 1-us figures is vhi,
which still moves by about 40 mV after 130 periods: held at its 1-us value as a probe, it brings ss_hot
band 1 to 13.78 dBm and 24.41% at 26 periods. Bench pa now measures the 10 periods ending 60 periods
after drv_en and prints the change from the window before.

The comparison with a run ten times as long (`make settling`, runs/settling.txt of 2026-12-24 16:58, the
circuit of the table: extracted core, switch-path metal, VPA supply, deep n-wells through 10k; the ss_hot pair ran the
deck with its load section for make vswr at 50 ohm, which reads as before: 15.865 dBm and 24.464% at tt
in band 0 either way) puts bench pa against the same deck run for 600 periods at tt and ss_hot in both bands:

| corner, band | Pout 60 / 600 periods (dBm) | efficiency (%) | Pdc (mW) | vmim (V) | von (%) |
|---|---|---|---|---|---|
| tt, 0 | 15.87 / 15.90 | 24.46 / 24.52 | 157.8 / 158.6 | 1.97 / 2.13 | 88.3 / 88.5 |
| tt, 1 | 15.82 / 15.83 | 28.59 / 28.65 | 133.5 / 133.5 | 2.18 / 2.33 | 47.8 / 48.4 |
| ss_hot, 0 | 13.36 / 13.39 | 22.16 / 22.21 | 97.9 / 98.2 | 1.66 / 1.66 | 88.3 / 88.4 |
| ss_hot, 1 | 13.36 / 13.39 | 22.74 / 22.89 | 95.2 / 95.3 | 1.67 / 1.83 | 38.6 / 39.3 |

Pout moves up to 0.034 dB (aim 0.02), efficiency up to 0.15 point (aim 0.1) and vmim, a maximum over
the whole run, up to 0.16 V (aim 0.05); the stress rows vds_thin and vdg_thick move by 0.011 V at most.
Every move is upward, so the 60-period bench reads the settled circuit low, never high. The slow node is
vhi: in the long runs Pout settles after 40-140 periods and vhi after 80-140, x and dbm within 20. vhi
is a peak detector (a 2 x 2 um diode into 0.8 pF, with 200k to VDRV) whose charge per period falls as
it nears the drain's peak, and any bench helper that charges it faster shifts the value it starts from.
The aims stay open in `signoff/pending` (settling).

## VPA supply and its decoupling

The finite choke returns its carrier current to VPA, which bench pa holds ideal. We put the package
and a decoupling of the kit into copies of bench pa's deck at tt (extracted core, other blocks
schematic, 2026-12-24, 46 runs in build/vpa_decap, not committed): a bond wire of 1 nH and 0.1 ohm
from the source to a pad node, a cap_mim_m3_1 array from the pad node to ground with a strap of
20-50 mohm and 30 pH, and the network fed from the pad node. The changes below are against the ideal
supply (Pout in dB, efficiency in points).

| decoupling | band 0 | band 1 |
|---|---|---|
| bond wire only | -1.96 / -14.4 | -1.41 / -15.0 |
| 51 pF | -0.01 / +0.09 | -0.88 / -12.8 |
| 100 pF | -0.07 / -0.50 | -0.17 / -3.53 |
| 200 pF | -0.14 / -2.22 | -0.10 / -0.72 |
| 400 pF | -0.11 / -1.06 | -0.11 / +0.44 |
| 200 pF, 2 ohm and 600 pF damping, 50 mohm | -0.10 / -0.90 | -0.12 / -1.36 |
| the same, 20 mohm | -0.09 / -0.70 | -0.09 / -0.86 |
| the same, no series resistance | -0.08 / -0.57 | -0.07 / -0.51 |

The bond wire and the decoupling form a tank near 350 MHz (Q about 18 with 200 pF) that rings for
about 13 ns after the carrier starts, longer than bench pa's whole RF run. Undamped, the figures swing
with the size and do not improve with more capacitance, so we added a damping branch (2 ohm in series
with 600 pF). Damped, a run 80 ns longer reads the same. The choke's return current (160-220 mA RMS)
flows through the strap's resistance, which costs 0.1-0.2 point at 20 mohm. Band 0 loses efficiency
when inductance is added at the supply end and band 1 when it is removed, about 0.03 point per pH.

Every realisable decoupling keeps Pout within 0.1 dB, and none keeps efficiency within 0.5 point in
both bands: the best, 200 pF (110 units of 30 x 30 um) with the damping branch (330 units) and a
20-mohm strap, costs 0.70 and 0.86 point at tt and 0.37 point at ss_hot in band 1, on 457,000 um2, 13
times rb_core. It needs a strap well under 10 mohm, or the damping capacitance from MOS capacitors
under the MIM array, which was not simulated. The best of these is now in every bench: spice/rb_network.spice
feeds the choke from a pad node behind the bond wire, with rb_vpadc (the 200-pF array on a 20-mohm,
30-pH strap and the damping branch through a 2-ohm poly resistor). The strap's inductance is counted in
Lc, which is L0/H less 30 pH, so H keeps its meaning of L0 over the whole choke.

As a probe we replaced rb_bias with an ideal source of 63/64 VDRV (no output resistance, no ripple) in
copies of CI's bench pa decks (extracted core, 2026-12-24, build/stiff, not committed):

| corner, band | Pout, rb_bias / ideal vcas (dBm) | efficiency, rb_bias / ideal vcas (%) | drift, ideal vcas (dB) |
|---|---|---|---|
| tt, 0 | 16.19 / 16.28 | 27.59 / 26.63 | 0.13 |
| tt, 1 | 16.30 / 16.41 | 31.67 / 32.65 | 0.03 |
| ss_hot, 0 | 13.67 / 13.85 | 24.92 / 24.63 | 0.16 |
| ss_hot, 1 | 13.45 / 13.91 | 22.54 / 25.84 | 0.04 |

A stiff vcas lifts band 1 at ss_hot over 25% and costs band 0 up to a point, because without vcas's
ripple M2's overdrive no longer follows the drain. Band 0 still drifts by 0.13-0.16 dB with it, so vhi
(settled after 116-176 periods) is band 0's slow node. The ideal source stands for no circuit of the
kit; a vcas driver that is stiff at low frequency and keeps the ripple at the carrier is the lever it
points to, for the attempts of the next pick.

## Both bands at the slow corners, with the parasitics

With the switch-path metal and the VPA supply in every bench and vcas started settled, make sweep
picked the operating point again (runs/ab_sweep_2g4_d1x3.csv, runs/ab_sweep_1g95_d1x3.csv,
runs/ab_sweep_1g95_d2x6.csv, runs/ab_sweep_joint.csv, 2026-12-24). The grid was H 6.5-7.5, C0 0.8-0.9 pF,
the load bank's MIM side 24-30 um (30 is the largest the kit's generator draws), the drain bank at its
landed 1 x 3 and at 2 x 6 (attempt E, drawn and extracted for each), and in the joint stage the landed
L-match and one for 6.6 ohm.

| point | b0 tt (dBm / %) | b0 ss_hot | b1 tt | b1 ss_hot | b1 ss_cold |
|---|---|---|---|---|---|
| j0, pick: H 6.5, C0 0.85 pF, side 30, bank 1 x 3 | 15.87 / 24.5 | 13.36 / 22.2 | 15.82 / 28.6 | 13.36 / 22.7 | 15.81 / 26.5 |
| j1, H 7 | 15.97 / 25.5 | 13.44 / 22.9 | 15.86 / 27.4 | 13.10 / 19.7 | 15.35 / 21.2 |
| j2, H 7.5 | 16.05 / 26.2 | 13.47 / 22.9 | 15.83 / 25.3 | 12.62 / 16.1 | 14.60 / 16.3 |
| j3, H 6.5, bank 2 x 6 (E) | see the record | | | 13.29 / 23.2 | |

The limit between the bands is Pout at tt. Band 0 needs H 7.5 and C0 0.85 pF to reach 16.05 dBm, band 1
reaches at most 16.01 dBm (H 7, C0 0.9 pF, side 30), and every step of H that helps band 0's Pout costs
band 1 three to six points at ss_hot. The 6.6-ohm match adds only 0.03 dB, because the switch is
current-limited and a lower load takes more current rather than more power. The larger drain bank
improves band 1's second harmonic by about 1 dB and its ss_hot efficiency by up to half a point, but
costs 0.1-0.15 dB of band 1's Pout at tt. The match bank (attempt F) costs 0.35 dB of band 1's Pout at tt
for 1.2 points at ss_hot. The switch-path metal alone takes 0.27-0.30 dB and 2-3 points, so the design
would need a lower-resistance switch path (a wider drain bus and a second ground return) or a larger
switch with a driver to match before both pout_typ and eff_overall can be met.
