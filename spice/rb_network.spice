* rb_network: lumped choke, series C0-L0 and L-match to 50 ohm (off-core parts, Q 20 at the band)

* L-MATCH
* high-pass, 50 ohm to 7 ohm at 2.4 GHz: Q 2.48, Lm 20.2 ohm shunt, Cm 17.4 ohm series
.param rb_lm = 1.338n
.param rb_cm = 3.822p

* RESONATOR
* L0 for a loaded Q of 5 at 2.4 GHz with the losses of L0 and Lm counted
.param rb_l0 = 3.36n

* CHOKE
* finite DC feed, H = L0/Lc from spice/rb_banks.spice
.param rb_lc = {rb_l0/rb_h}

* Each inductor's series resistance is w*L/20 at the band, at DC and at every harmonic alike, so the
* choke's DC loss is counted too. C0 comes from spice/rb_banks.spice.
.subckt rb_network vpa drain x o rf vss fb=2.4e9
lc vpa nlc {rb_lc}
rlc nlc drain {2*3.14159265*fb*rb_lc/20}
c0 drain x {rb_c0}
l0 x nl0 {rb_l0}
rl0 nl0 o {2*3.14159265*fb*rb_l0/20}
cm o rf {rb_cm}
lm rf nlm {rb_lm}
rlm nlm vss {2*3.14159265*fb*rb_lm/20}
.ends rb_network
