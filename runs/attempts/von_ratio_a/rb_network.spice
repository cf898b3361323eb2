* rb_network trial: the match raised from 7 to 9 ohm, everything else as committed

* L-MATCH
* high-pass, 50 ohm to 9 ohm at 2.4 GHz: Q 2.13, Lm 23.4 ohm shunt, Cm 19.2 ohm series
.param rb_lm = 1.554n
.param rb_cm = 3.452p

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
cm o rf {rb_cm}
lm rf nlm {rb_lm}
rlm nlm vss {2*3.14159265*fb*rb_lm/20}
.ends rb_network
