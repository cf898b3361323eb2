* rb_network: lumped choke, series C0-L0 and L-match to 50 ohm (off-core parts, Q 20 at the band)

* L-MATCH
* low-pass, 50 ohm to 7 ohm at 2.4 GHz: Q 2.48, shunt C 20.2 ohm at rf, series L 17.4 ohm at o.
* At 1.95 GHz it presents 9.9 - j5.8 ohm, where a high-pass section gave 5.45 - j7.0 and cost band 1
* 11 points of efficiency (runs/attempts/band1_network).
.param rb_lms = 1.373n
.param rb_cms = 3.28p
* 20-pF DC block, its 3.3 ohm at 2.4 GHz taken up by the series L: without it x sits at 0 V through the
* load, and the off load bank loses its Vgs of -VDRV
.param rb_cdc = 20p

* RESONATOR
* L0 for a loaded Q of 4.9 at 2.4 GHz with the losses of L0 and the match's L counted (ql_loaded of bench pa)
.param rb_l0 = 3.49n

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
lms o nlms {rb_lms}
rlms nlms ndc {2*3.14159265*fb*rb_lms/20}
cdc ndc rf {rb_cdc}
cms rf vss {rb_cms}
.ends rb_network
