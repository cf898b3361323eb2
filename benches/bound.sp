* Bench bound: bench pa's network and drain with an ideal switch of the core's on-resistance, band 0
.include ../spice/rb_network.spice
.include ../spice/rb_banks.spice

.param fc = {band > 0.5 ? 1.95e9 : 2.4e9}
.param tp = {1/fc}
.param ten = 1n
.param tstop = {ten + 26*tp}

* SUPPLIES AND BAND PIN
vdrv vdrv 0 {vdd}
vpa vpa 0 {vpa}
vbank bankp 0 {band*vdd}
rbank bankp bank 1k

* IDEAL SWITCH
* ron is given per corner (--at ron=...), from the core's on-resistance at Vds 0.1 V (make iv)
.param rswitch = {ron}
vctl ctl 0 pulse(0 {vdd} {ten} 25p 25p {tp/2-25p} {tp})
* A conductance that ramps with ctl over its 25-ps edges, and in full over the first 3 ns after ten.
* A switch at full strength from the first cycle rang x to +7.9/-4.9 V and stopped the run at the load
* bank's wells with "timestep too small" (ngspice's abrupt sw model stopped the same way).
bsw drain 0 i = v(drain)*max(min(v(ctl)/vdd, 1), 0)*max(min((time-ten)/3n, 1), 0)/rswitch
rsoff drain 0 10meg

* DRAIN CAPACITANCE
* The core is held off and kept in place, so the drain carries its own nonlinear capacitance and the
* drain bank as in bench pa.
vgoff goff 0 0
xcore drain goff vcas gd 0 rb_core
xbias vdrv vcas 0 rb_bias
xbdrv bank gd gl vdrv 0 rb_bankdrv
cw_drain drain 0 100f
cw_x x 0 120f
cw_o o 0 120f
cw_gd gd 0 20f
cw_gl gl 0 20f

* LOAD BANK, BAND 0
* rb_lbank is replaced by its off state, because with the ideal switch x swings past 8 V and the bank's
* floating wells stop the run with "timestep too small". Three 40-um MIMs in series (about 1.1 pF) with
* the off switches (0.32 pF) give about 0.25 pF across C0, and 50k to VDRV is the bank's bias of x.
cbank drain x 0.25p
rbias x vdrv 50k

* NETWORK AND LOAD
xnet vpa drain x o rf 0 rb_network fb={fc}
rload rf 0 50

.options method=gear reltol=1e-4
.tran 0.5p {tstop} 0 1p

.control
set num_threads=1
run
* VECTORS FOR MEAS/PA_POST.TCL
let v_rf = v(rf)
let v_drain = v(drain)
let v_gsw = v(ctl)
let v_vcas = v(vcas)
let vs_vpa = v(vpa)
let is_vpa = i(vpa)
let vs_vdrv = v(vdrv)
let is_vdrv = i(vdrv)
let st_thin_m1 = v(xcore.mid)
let st_thick_m2 = v(drain) - v(vcas)
write pa.raw v_rf v_drain v_gsw v_vcas vs_vpa is_vpa vs_vdrv is_vdrv st_thin_m1 st_thick_m2
.endc
.end
