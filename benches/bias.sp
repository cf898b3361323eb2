* Rose Band bench bias: rb_bias from power-up into the cascode gates of rb_core
.include ../spice/rb_banks.spice

* SUPPLIES
* VDRV ramps up in 100 ns; the switch is off and its drain sits at VPA, as through the choke when idle
vdrv vdrv 0 pwl(0 0 10n 0 110n {vdd})
vpa vpa 0 {vpa}
vgsw gsw 0 0
vgd gd 0 0

xbias vdrv vcas 0 rb_bias
xcore vpa gsw vcas gd 0 rb_core

.csparam vdd_c = {vdd}
.save v(vdrv) v(vcas) i(vdrv)
.tran 1n 4u

.control
set num_threads=1
run

* LEVEL
meas tran vfin avg v(vcas) from=3.9u to=4u
meas tran ifin avg i(vdrv) from=3.9u to=4u
let r_share = vfin/vdd_c
let r_ua = -ifin*1e6
echo vcas_v = $&vfin
echo vcas_share = $&r_share
echo bias_ua = $&r_ua

* SETTLING
* last instant outside 1% (and 0.1%) of the final level, from the end of the supply ramp
let out1 = time*(abs(v(vcas) - vfin) gt 0.01*vfin)
let out2 = time*(abs(v(vcas) - vfin) gt 0.001*vfin)
let r_s1 = (vecmax(out1) - 110e-9)*1e9
let r_s2 = (vecmax(out2) - 110e-9)*1e9
echo settle_1pct_ns = $&r_s1
echo settle_0p1pct_ns = $&r_s2
.endc
.end
