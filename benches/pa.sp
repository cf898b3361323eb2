* Rose Band bench pa: the whole amplifier on transistors, carrier in to 50 ohm out, in one band
*
* From the carrier source (50 ohm, 0..VDRV, 25 ps edges) through rb_top (driver, switch core, bias, band
* banks) and the lumped network (choke, L0-C0, L-match) to the 50-ohm load. The parameter band (0: 2.4 GHz,
* 1: 1.95 GHz) sets the carrier, the band pin and the inductors' loss. The run starts in power-down (en
* low: switch off, choke empty, every node at its DC level), enables the driver at 1 ns, runs 26 carrier
* periods after that, and writes the few vectors that meas/pa_post.tcl needs to pa.raw: that post
* script averages power and finds harmonics over the last 10 whole periods, takes von in that window and
* the stress maxima over the whole run, start-up included.
*
.include ../spice/rb_top.spice
.include ../spice/rb_network.spice
.include ../spice/rb_banks.spice

.param fc = {band > 0.5 ? 1.95e9 : 2.4e9}
.param tp = {1/fc}
.param ten = 1n
.param tstop = {ten + 26*tp}

* supplies: VDRV is the corner's vdd, VPA the corner's vpa
vdrv vdrv 0 {vdd}
vpa vpa 0 {vpa}
* carrier: 0..VDRV square wave, 25 ps edges, 50-ohm source (a bench source, outside the IP)
vlo lo 0 pulse(0 {vdd} {tp/2} 25p 25p {tp/2-25p} {tp})
rlo lo carrier 50
* power-down pin, as the driver's enable (en = NOT pd): pd released at 1 ns, 1 kohm source
ven enp 0 pwl(0 0 {ten} 0 {ten+25p} {vdd})
ren enp en 1k
* band pin: 0 or VDRV, 1 kohm source
vbank bankp 0 {band*vdd}
rbank bankp bank 1k

xtop carrier en bank drain x o vdrv 0 rb_top
xnet vpa drain x o rf 0 rb_network fb={fc}
rload rf 0 50

* The loaded Q of the series branch, for the designer: w*L0 over the resistance in series at the band
* (the L-match's series-equivalent resistance, L0's own loss).
.param xlm = {2*3.14159265*fc*rb_lm}
.param rmatch = {50*xlm*xlm/(2500+xlm*xlm)}
.param rl0 = {2*3.14159265*fc*rb_l0/20}
.meas tran ql_loaded param='2*3.14159265*fc*rb_l0/(rmatch+rl0)'

.options method=gear reltol=1e-4
.tran 0.5p {tstop} 0 1p

.control
set num_threads=1
run
* vectors for meas/pa_post.tcl (names as it expects)
let v_rf = v(rf)
let v_drain = v(drain)
let v_gsw = v(xtop.gsw)
let v_vcas = v(xtop.vcas)
let vs_vpa = v(vpa)
let is_vpa = i(vpa)
let vs_vdrv = v(vdrv)
let is_vdrv = i(vdrv)
* thin-oxide switch M1: drain-source
let st_thin_m1 = v(xtop.xcore.mid)
* thick-oxide devices: drain-to-gate (and source-to-gate where the device is symmetric in use)
let st_thick_m2 = v(drain) - v(xtop.vcas)
let st_thick_mdb = abs(v(xtop.xcore.db) - v(xtop.gd))
* the load bank's two stacked switches (a-m, m-o): drain-gate and source-gate, both ways
let st_thick_lb1a = abs(v(xtop.xlb.a) - v(xtop.xlb.g1))
let st_thick_lb1m = abs(v(xtop.xlb.m) - v(xtop.xlb.g1))
let st_thick_lb2m = abs(v(xtop.xlb.m) - v(xtop.xlb.g2))
let st_thick_lb2o = abs(v(o) - v(xtop.xlb.g2))
* the load-bank gates over either terminal (an off gate must stay below its threshold)
let st_lbvgs_1a = v(xtop.xlb.g1) - v(xtop.xlb.a)
let st_lbvgs_1m = v(xtop.xlb.g1) - v(xtop.xlb.m)
let st_lbvgs_2m = v(xtop.xlb.g2) - v(xtop.xlb.m)
let st_lbvgs_2o = v(xtop.xlb.g2) - v(o)
* p-well to deep n-well of each load-bank switch (forward above about 0.6 V)
let st_pwdn_1 = v(xtop.xlb.pw1) - v(xtop.xlb.dnw1)
let st_pwdn_2 = v(xtop.xlb.pw2) - v(xtop.xlb.dnw2)
* MIM capacitors: the voltage across each
let st_mim_cd1 = abs(v(drain) - v(xtop.xcore.dbm))
let st_mim_cd2 = abs(v(xtop.xcore.dbm) - v(xtop.xcore.db))
let st_mim_bias = abs(v(xtop.vcas))
let st_mim_lb1 = abs(v(x) - v(xtop.xlb.n1))
let st_mim_lb2 = abs(v(xtop.xlb.n1) - v(xtop.xlb.n2))
let st_mim_lb3 = abs(v(xtop.xlb.n2) - v(xtop.xlb.a))
let st_mim_dn1 = abs(v(xtop.xlb.dnw1))
let st_mim_dn2 = abs(v(xtop.xlb.dnw2))
write pa.raw v_rf v_drain v_gsw v_vcas vs_vpa is_vpa vs_vdrv is_vdrv st_thin_m1 st_thick_m2 st_thick_mdb st_mim_cd1 st_mim_cd2 st_mim_bias st_thick_lb1a st_thick_lb1m st_thick_lb2m st_thick_lb2o st_lbvgs_1a st_lbvgs_1m st_lbvgs_2m st_lbvgs_2o st_pwdn_1 st_pwdn_2 st_mim_lb1 st_mim_lb2 st_mim_lb3 st_mim_dn1 st_mim_dn2
.endc
.end
