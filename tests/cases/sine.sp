Rose Band measurement test: tones into 50 ohms, DC supplies, a gate pulse
* Writes the raw files of tests/meas.test, in the form bench pa gives to meas/pa_post.tcl.
* Known answers (carrier f0 = 2.4 GHz, 7 ns = 16.8 periods):
*   v(a): 1 V sine into 50 ohms, 10 mW = 10 dBm;  v(b): 2 V sine, 40 mW = 16.02 dBm
*   v(h): 1 V at f0 plus 0.1 V at 2*f0: h2 = -20 dBc
*   v(c): 1 V sine at 1.95 GHz (band 1), 10 dBm
*   vpa: 1.5 V into 150 ohms, 15 mW;  vdrv: 1.8 V into 648 ohms, 5 mW;  Pdc 20 mW, efficiency 50 %
*   v(g): 0..1.8 V pulse, 40 ps rise (10-90 %: 32 ps), 20 ps fall, 40 % of each period above 0.9 V
*   v(d) = 1 + sin(w t): v_gsw rises through 0.4 V 8.889 ps into each period, so
*         von = 100 * (1 + sin(w * 8.889 ps)) / 2 = 56.68 %
*   v(cas): 3.3 V with a 5 mV sine: ripple 10 mV
.param f0 = 2.4e9
.param tr = 40e-12
.param tf = 20e-12

va a 0 sin(0 1 {f0})
ra a 0 50
vb b 0 sin(0 2 {f0})
rb b 0 50
vh1 h m sin(0 1 {f0})
vh2 m 0 sin(0 0.1 {2*f0})
rh h 0 50
vc c 0 sin(0 1 1.95e9)
rc c 0 50

vpa pa 0 dc 1.5
rpa pa 0 150
vdrv dr 0 dc 1.8
rdrv dr 0 648

vg g 0 pulse(0 1.8 0 {tr} {tf} {0.4/f0 - (tr + tf)/2} {1/f0})
rg g 0 1e3
vd d 0 sin(1 1 {f0})
rd d 0 1e3
vcas cas 0 sin(3.3 5e-3 {f0})
rcas cas 0 1e3

.control
set num_threads=1
tran 0.5e-12 7e-9 0 1e-12
let v_drain = v(d)
let v_gsw = v(g)
let v_vcas = v(cas)
let vs_vpa = v(pa)
let is_vpa = i(vpa)
let vs_vdrv = v(dr)
let is_vdrv = i(vdrv)
* stress groups: thin peaks at 2.0 V (v_drain), thick at 3.305 V (v_vcas), mim at 1.8 V
let st_thin_d = v(d)
let st_thin_half = 0.5 * v(d)
let st_thick_cas = v(cas)
let st_mim_g = abs(v(g))
let v_rf = v(a)
write sine_1v.raw v_rf v_drain v_gsw v_vcas vs_vpa is_vpa vs_vdrv is_vdrv st_thin_d st_thin_half st_thick_cas st_mim_g
let v_rf = v(b)
write sine_2v.raw v_rf v_drain v_gsw v_vcas vs_vpa is_vpa vs_vdrv is_vdrv st_thin_d st_thin_half st_thick_cas st_mim_g
let v_rf = v(h)
write sine_h2.raw v_rf v_drain v_gsw v_vcas vs_vpa is_vpa vs_vdrv is_vdrv st_thin_d st_thin_half st_thick_cas st_mim_g
let v_rf = v(c)
write sine_band1.raw v_rf v_drain v_gsw v_vcas vs_vpa is_vpa vs_vdrv is_vdrv st_thin_d st_thin_half st_thick_cas st_mim_g
let v_rf = v(a)
let is_vpa = -i(vpa)
write sine_rev_vpa.raw v_rf v_drain v_gsw v_vcas vs_vpa is_vpa vs_vdrv is_vdrv st_thin_d st_thin_half st_thick_cas st_mim_g
let is_vpa = i(vpa)
let is_vdrv = -i(vdrv)
write sine_rev_vdrv.raw v_rf v_drain v_gsw v_vcas vs_vpa is_vpa vs_vdrv is_vdrv st_thin_d st_thin_half st_thick_cas st_mim_g
let is_vdrv = i(vdrv)
set filetype = ascii
write sine_1v_ascii.raw v_rf v_drain v_gsw v_vcas vs_vpa is_vpa vs_vdrv is_vdrv st_thin_d st_thin_half st_thick_cas st_mim_g
.endc
.end
