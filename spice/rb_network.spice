* rb_network: the lumped load network outside the IP (choke, series L0-C0, high-pass L-match to 50 ohm).
* Not a drawn block and not a listed cell: lumped models of off-core parts (Magic extracts no inductance).
*
* Ports: vpa (drain supply), drain, x, o (the IP's pads), rf (the 50-ohm load's node), vss.
* Parameter fb: the band's carrier frequency. Each inductor carries a series resistance 2*pi*fb*L/20
* (unloaded Q of 20 at the band), the same at DC and at the harmonics, so the choke's DC loss counts.
*
* Values (parameters rb_lc, rb_l0, rb_cm, rb_lm below; rb_c0 is written by the A/B sweep into
* spice/rb_banks.spice):
*   L-match, high-pass (series Cm, shunt Lm): 50 ohm down to 10 ohm at 2.4 GHz (Q_match 2);
*     Lm 1.66 nH (X 25 ohm), Cm 3.32 pF cancels the 20 ohm left in series. At 1.95 GHz the same parts
*     give 7.1 ohm and -7.2 ohm (capacitive): the load bank takes that up. 10 ohm, not 15: the switch's
*     Ron and capacitance (M2's Ron.Cs) cap the power at 15 ohm near 15 dBm (runs/explore in
*     doc/failures.md).
*   L0: loaded Q 5 at 2.4 GHz with R_tot = 10 ohm + L0's own loss (R_tot/4): R_tot 13.3 ohm,
*     L0 = 5*13.3/(2*pi*2.4 GHz) = 4.42 nH.
*   Choke Lc = L0/H = 0.88 nH, H = 5 (finite DC feed), chosen from the recorded comparison of
*     H = 1.5, 3, 5 in band 0 (runs/ab_sweep_2g4_h*.csv): most power, and the lowest von at that power.
.param rb_l0 = 4.42n
.param rb_h = 5
.param rb_lc = {rb_l0/rb_h}
.param rb_lm = 1.66n
.param rb_cm = 3.32p
.subckt rb_network vpa drain x o rf vss fb=2.4e9
lc vpa nlc {rb_lc}
rlc nlc drain {2*3.14159265*fb*rb_lc/20}
l0 drain nl0 {rb_l0}
rl0 nl0 x {2*3.14159265*fb*rb_l0/20}
c0 x o {rb_c0}
cm o rf {rb_cm}
lm rf nlm {rb_lm}
rlm nlm vss {2*3.14159265*fb*rb_lm/20}
.ends rb_network
