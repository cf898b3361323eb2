* rb_network, low-pass match: trial of B11 (the network of spice/rb_network.spice with the match turned round)

* L-MATCH
* low-pass, 50 ohm to 7 ohm at 2.4 GHz: Q 2.48, shunt C 20.2 ohm at rf, series L 17.4 ohm at o;
* at 1.95 GHz it gives 9.9 - j5.8 ohm where the high-pass gives 5.45 - j7.0
.param rb_lms = 1.153n
.param rb_cms = 3.28p
* bench pa's loaded-Q line reads the high-pass values
.param rb_lm = 1.338n
.param rb_cm = 3.822p

* RESONATOR
.param rb_l0 = 3.36n

* CHOKE
.param rb_lc = {rb_l0/rb_h}

.subckt rb_network vpa drain x o rf vss fb=2.4e9
lc vpa nlc {rb_lc}
rlc nlc drain {2*3.14159265*fb*rb_lc/20}
c0 drain x {rb_c0}
l0 x nl0 {rb_l0}
rl0 nl0 o {2*3.14159265*fb*rb_l0/20}
lms o nlms {rb_lms}
rlms nlms rf {2*3.14159265*fb*rb_lms/20}
cms rf vss {rb_cms}
.ends rb_network
