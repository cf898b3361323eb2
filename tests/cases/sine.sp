Rose Band measurement test: tones into 50 ohms, DC supplies, a gate pulse
.param f0 = 2.4e9
.param tr = 40e-12
.param tf = 20e-12

* tones into 50 ohms, 10 and 16.02 dBm
va a 0 sin(0 1 {f0})
ra a 0 50
vb b 0 sin(0 2 {f0})
rb b 0 50
* h2 at -20 dBc
vh1 h m sin(0 1 {f0})
vh2 m 0 sin(0 0.1 {2*f0})
rh h 0 50
* band 1 tone, 10 dBm
vc c 0 sin(0 1 1.95e9)
rc c 0 50

* supplies 15 and 5 mW, efficiency 50 %
vpa pa 0 dc 1.5
rpa pa 0 150
vdrv dr 0 dc 1.8
rdrv dr 0 648

* gate 10-90 % rise 32 ps, duty 40 %
vg g 0 pulse(0 1.8 0 {tr} {tf} {0.4/f0 - (tr + tf)/2} {1/f0})
rg g 0 1e3
* drain 1 + sin(wt), von 56.68 %
vd d 0 sin(1 1 {f0})
rd d 0 1e3
* cascode ripple 10 mV
vcas cas 0 sin(3.3 5e-3 {f0})
rcas cas 0 1e3

.control
set num_threads=1
* 16.8 periods of f0, max step 1 ps
tran 0.5e-12 7e-9 0 1e-12
let v_drain = v(d)
let v_gsw = v(g)
let v_vcas = v(cas)
let vs_vpa = v(pa)
let is_vpa = i(vpa)
let vs_vdrv = v(dr)
let is_vdrv = i(vdrv)
* stress peaks 2.0, 3.305 and 1.8 V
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
* reversed supply currents
let is_vpa = -i(vpa)
write sine_rev_vpa.raw v_rf v_drain v_gsw v_vcas vs_vpa is_vpa vs_vdrv is_vdrv st_thin_d st_thin_half st_thick_cas st_mim_g
let is_vpa = i(vpa)
let is_vdrv = -i(vdrv)
write sine_rev_vdrv.raw v_rf v_drain v_gsw v_vcas vs_vpa is_vpa vs_vdrv is_vdrv st_thin_d st_thin_half st_thick_cas st_mim_g
let is_vdrv = i(vdrv)
* ASCII copy of sine_1v
set filetype = ascii
write sine_1v_ascii.raw v_rf v_drain v_gsw v_vcas vs_vpa is_vpa vs_vdrv is_vdrv st_thin_d st_thin_half st_thick_cas st_mim_g
.endc
.end
