* Rose Band bench pa: the whole amplifier, carrier in to 50 ohm out, from power-down under rb_ctrl
.include ../spice/rb_top.spice
.include ../spice/rb_network.spice
.include ../spice/rb_banks.spice

.param fc = {band > 0.5 ? 1.95e9 : 2.4e9}
.param tp = {1/fc}

* CONTROL TIMING
* rb_ctrl (make rtl) in Icarus by d_cosim; clock edges from tclk/2, reset held over the first
* ready at edge nwait + 2 after reset, one later in band 1; nwait is rb_ctrl's WAIT
.param tclk = 20n
.param nwait = 100
.param trst = 15n
* Icarus cannot step back in time. d_cosim passes on an output that the accepted step has passed
* by less than the logic's output delay; otherwise it cuts the step back to it, and if that step then
* fails, time goes back past Icarus ("time reversal": ss_hot and ff_hot, band 1, with 100 ps). So the
* output delay (tlogic) exceeds the largest step (tidle, the .tran step).
.param tidle = 4n
.param tlogic = 5n
* clock edge to the en pin at mid swing: the output delay and half the bridge's edge
.param tq = {tlogic + 75p}
.param ten = {1.5*tclk + (nwait + 2 + band)*tclk + tq}
* carrier from 1 ns before drv_en; nper periods after it (benches/drawn.toml's settle runs longer)
.param nper = 60
.param nrun = {nper}
.param tstop = {ten + nrun*tp}
* The step control changes 2 ns before drv_en (see .control), when this marker crosses 0.5 V.
vrfph rfph 0 pwl(0 0 {ten-2n} 0 {ten-2n+10p} 1)
rrfph rfph 0 1k

* SUPPLIES
vdrv vdrv 0 {vdd}
vpa vpa 0 {vpa}

* CARRIER, CLOCK AND PINS
* the carrier rests low through the controller's wait, which then runs at large steps
vlo lo 0 pulse(0 {vdd} {ten - 1n + tp/2} 25p 25p {tp/2-25p} {tp})
rlo lo carrier 50
vrst rstp 0 pwl(0 0 {trst} 0 {trst+200p} {vdd})
rrst rstp rst_n 100
vband bandp 0 {band*vdd}
rband bandp bandpin 100
vpd pdp 0 0
rpd pdp pd 100

* RB_CTRL
* The clock is a digital source: clk loads nothing analog, and an analog pulse would set four
* breakpoints a clock, each restarting the step at a tenth of the edge.
aclk vdrv d_clk rb_clk
.model rb_clk d_osc cntl_array=[0 5] freq_array=[{1/tclk} {1/tclk}] duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p
* One threshold at vdd/2 (in_low = in_high): a bridge with a band between them passes a slow edge as
* 0 -> x -> 1, which Verilog takes as two rising edges.
abin [rst_n bandpin pd] [d_rst_n d_band d_pd] rb_pin_in
.model rb_pin_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
actl [d_clk d_rst_n d_band d_pd] [d_drv_en d_bank] rb_ctrl_logic
.model rb_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rb_ctrl.vvp"] delay={tlogic}
about [d_drv_en d_bank] [drv_en bankp] rb_pin_out
.model rb_pin_out dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p
* the controller's outputs reach the pins through 1k
ren drv_en en 1k
rbank bankp bank 1k

xtop carrier en bank drain x o vdrv 0 rb_top

* SETTLED START OF VCAS
* M2's first conduction takes about 6 pC of gate charge from vcas, which rb_bias's divider returns only
* after about 1 us. The bench holds vcas at its own DC value through 10 nF for the first four periods
* and lets go over the next ten, so the window sees vcas where it settles. This is not part of the IP.
chold vhold 0 10n
rhold vhold 0 1g
vhold_g ghold 0 pwl(0 10 {ten+4*tp} 10 {ten+6*tp} 1 {ten+8*tp} 0.1 {ten+10*tp} 0.01 {ten+12*tp} 0.001 {ten+14*tp} 0)
bhold xtop.vcas vhold i = v(ghold)*(v(xtop.vcas)-v(vhold))
xnet vpa drain x o rf 0 rb_network fb={fc}

* LOAD
* 50 ohm, or for make vswr a load of reflection gmag at gph degrees, as its admittance at the carrier:
* a conductance beside a C or an L. The 1-H L of a capacitive load is no admittance at the carrier.
.param gmag = 0
.param gph = 0
.param gre = {gmag*cos(gph*3.14159265/180)}
.param gim = {gmag*sin(gph*3.14159265/180)}
.param gden = {(1 + gre)*(1 + gre) + gim*gim}
.param rld = {50*gden/(1 - gmag*gmag)}
.param bld = {-2*gim/gden/50}
rload rf 0 {rld}
cload rf 0 {bld > 0 ? bld/(2*3.14159265*fc) : 0}
lload rf 0 {bld < 0 ? -1/(2*3.14159265*fc*bld) : 1}

* LOADED Q
* w*L0 over the series resistance at o (the match with its L's loss) plus L0's own
.param wc = {2*3.14159265*fc}
.param kcm = {wc*rb_cms*50}
.param rpar = {wc*rb_lms/20 + 50/(1 + kcm*kcm)}
.meas tran ql_loaded param='wc*rb_l0/(rpar+wc*rb_l0/20)'

* only what the control section reads
.save v(vdrv) v(rf) v(drain) v(xtop.gsw) v(xtop.vcas) v(vpa) i(vpa) i(vdrv) v(xtop.xcore.mid)
+ v(xtop.xcore.db) v(xtop.gd) v(xtop.xlb.t) v(xtop.xlb.g1) v(xtop.xlb.m) v(xtop.xlb.g2) v(x)
+ v(xtop.xlb.pw1) v(xtop.xlb.dnw1) v(xtop.xlb.pw2) v(xtop.xlb.dnw2) v(xtop.xcore.dbm) v(xtop.xlb.n1)
+ v(xtop.xlb.n2) v(xtop.xlb.vhi) v(en) v(rfph) v(xnet.vpad) v(xnet.xdc.vdc) v(xnet.xdc.ndamp)
.options method=gear reltol=1e-4
.tran {tidle} {tstop}

.control
set num_threads=1
* Until drv_en nothing moves, but with the default charge floor (chgtol 1e-14) the step control
* follows the solver's own microvolt noise at steps near 15 ps; a floor of 1e-12 lets it take tidle.
* At the marker the default returns: the RF part runs on error control alone (trtol 1, as ngspice
* sets it for a deck with XSPICE devices), checked once against the fine-step deck (tmax 1p) in
* runs/pa_idle_step.txt.
option chgtol=1e-12
stop when v(rfph) > 0.5
run
delete all
option chgtol=1e-14
resume
* drv_en at the driver's pin (mid swing), printed in ns
let vmid = 0.5*v(vdrv)[0]
meas tran t_en when v(en)=$&vmid rise=1
let drv_en_ns = 1e9*t_en
print drv_en_ns
* VECTORS FOR MEAS/PA_POST.TCL
let v_rf = v(rf)
let v_drain = v(drain)
let v_gsw = v(xtop.gsw)
let v_vcas = v(xtop.vcas)
* slow nodes, for the settling run
let v_x = v(x)
let v_vhi = v(xtop.xlb.vhi)
let v_dbm = v(xtop.xcore.dbm)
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
let st_mim_vpa = abs(v(xnet.xdc.vdc))
let st_mim_damp = abs(v(xnet.xdc.ndamp))
write pa.raw v_rf v_drain v_gsw v_vcas v_x v_vhi v_dbm vs_vpa is_vpa vs_vdrv is_vdrv st_thin_m1 st_thick_m2 st_thick_mdb st_mim_cd1 st_mim_cd2 st_mim_bias st_thick_lb1t st_thick_lb1m st_thick_lb2m st_thick_lb2b st_lbvgs_1t st_lbvgs_1m st_lbvgs_2m st_lbvgs_2b st_pwdn_1 st_pwdn_2 st_pwdn_j1t st_pwdn_j1m st_pwdn_j2m st_pwdn_j2b st_pwdn_s1 st_pwdn_s2 st_mim_lb1 st_mim_lb2 st_mim_lb3 st_mim_dn1 st_mim_dn2 st_mim_hi st_mim_vpa st_mim_damp
.endc
.end
