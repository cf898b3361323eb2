* Rose Band bench pa: the whole amplifier, carrier in to 50 ohm out, from power-down
.include ../spice/rb_top.spice
.include ../spice/rb_network.spice
.include ../spice/rb_banks.spice

.param fc = {band > 0.5 ? 1.95e9 : 2.4e9}
.param tp = {1/fc}
.param ten = 1n
.param tstop = {ten + 26*tp}

* SUPPLIES
vdrv vdrv 0 {vdd}
vpa vpa 0 {vpa}

* CARRIER, PD AND BAND PINS
vlo lo 0 pulse(0 {vdd} {tp/2} 25p 25p {tp/2-25p} {tp})
rlo lo carrier 50
* en = NOT pd until the controller lands; pd released at 1 ns
ven enp 0 pwl(0 0 {ten} 0 {ten+25p} {vdd})
ren enp en 1k
vbank bankp 0 {band*vdd}
rbank bankp bank 1k

xtop carrier en bank drain x o vdrv 0 rb_top
xnet vpa drain x o rf 0 rb_network fb={fc}
rload rf 0 50

* LOADED Q
* w*L0 over the series resistance at o (the match with its L's loss) plus L0's own
.param wc = {2*3.14159265*fc}
.param kcm = {wc*rb_cms*50}
.param rpar = {wc*rb_lms/20 + 50/(1 + kcm*kcm)}
.meas tran ql_loaded param='wc*rb_l0/(rpar+wc*rb_l0/20)'

.options method=gear reltol=1e-4
.tran 0.5p {tstop} 0 1p

.control
set num_threads=1
run
* VECTORS FOR MEAS/PA_POST.TCL
let v_rf = v(rf)
let v_drain = v(drain)
let v_gsw = v(xtop.gsw)
let v_vcas = v(xtop.vcas)
let vs_vpa = v(vpa)
let is_vpa = i(vpa)
let vs_vdrv = v(vdrv)
let is_vdrv = i(vdrv)
* thin switch
let st_thin_m1 = v(xtop.xcore.mid)
* thick devices, drain-gate both ways where the device is symmetric in use
let st_thick_m2 = v(drain) - v(xtop.vcas)
let st_thick_mdb = abs(v(xtop.xcore.db) - v(xtop.gd))
let st_thick_lb1t = abs(v(xtop.xlb.t) - v(xtop.xlb.g1))
let st_thick_lb1m = abs(v(xtop.xlb.m) - v(xtop.xlb.g1))
let st_thick_lb2m = abs(v(xtop.xlb.m) - v(xtop.xlb.g2))
let st_thick_lb2b = abs(v(x) - v(xtop.xlb.g2))
* load-bank gates over either terminal
let st_lbvgs_1t = v(xtop.xlb.g1) - v(xtop.xlb.t)
let st_lbvgs_1m = v(xtop.xlb.g1) - v(xtop.xlb.m)
let st_lbvgs_2m = v(xtop.xlb.g2) - v(xtop.xlb.m)
let st_lbvgs_2b = v(xtop.xlb.g2) - v(x)
* p-well over deep n-well, and n+ terminal junctions (p-well over terminal)
let st_pwdn_1 = v(xtop.xlb.pw1) - v(xtop.xlb.dnw1)
let st_pwdn_2 = v(xtop.xlb.pw2) - v(xtop.xlb.dnw2)
let st_pwdn_j1t = v(xtop.xlb.pw1) - v(xtop.xlb.t)
let st_pwdn_j1m = v(xtop.xlb.pw1) - v(xtop.xlb.m)
let st_pwdn_j2m = v(xtop.xlb.pw2) - v(xtop.xlb.m)
let st_pwdn_j2b = v(xtop.xlb.pw2) - v(x)
* substrate over deep n-well
let st_pwdn_s1 = -v(xtop.xlb.dnw1)
let st_pwdn_s2 = -v(xtop.xlb.dnw2)
* MIMs
let st_mim_cd1 = abs(v(drain) - v(xtop.xcore.dbm))
let st_mim_cd2 = abs(v(xtop.xcore.dbm) - v(xtop.xcore.db))
let st_mim_bias = abs(v(xtop.vcas))
let st_mim_lb1 = abs(v(drain) - v(xtop.xlb.n1))
let st_mim_lb2 = abs(v(xtop.xlb.n1) - v(xtop.xlb.n2))
let st_mim_lb3 = abs(v(xtop.xlb.n2) - v(xtop.xlb.t))
let st_mim_dn1 = abs(v(xtop.xlb.dnw1) - v(vdrv))
let st_mim_dn2 = abs(v(xtop.xlb.dnw2) - v(vdrv))
let st_mim_hi = abs(v(xtop.xlb.vhi) - v(vdrv))
write pa.raw v_rf v_drain v_gsw v_vcas vs_vpa is_vpa vs_vdrv is_vdrv st_thin_m1 st_thick_m2 st_thick_mdb st_mim_cd1 st_mim_cd2 st_mim_bias st_thick_lb1t st_thick_lb1m st_thick_lb2m st_thick_lb2b st_lbvgs_1t st_lbvgs_1m st_lbvgs_2m st_lbvgs_2b st_pwdn_1 st_pwdn_2 st_pwdn_j1t st_pwdn_j1m st_pwdn_j2m st_pwdn_j2b st_pwdn_s1 st_pwdn_s2 st_mim_lb1 st_mim_lb2 st_mim_lb3 st_mim_dn1 st_mim_dn2 st_mim_hi
.endc
.end
