* rb_driver bench: the tapered gate driver, loaded by the real next stage (the switch M1)

* RUN PARAMETERS
.param band = 0
.param fc = {band > 0.5 ? 1.95e9 : 2.4e9}
.param tstuck = 1                    ; carrier stuck high from then
.param enon = 1                      ; 0 holds en low
.param tenoff = 1                    ; en falls then
.param tper = {1/fc}
.param tdel = 100p

* The window starts after 8 ns because the guard's average needs about 5 tau to settle. Edges and
* power settle in 2 ns.
.param t0 = {tdel + (floor(8e-9*fc) + 1)*tper}
.param tend = {t0 + 10*tper}
.param tstop = {tstuck < 1 ? tstuck + 80e-9 : (tenoff < 1 ? tenoff + 6e-9 : tend + tper)}

.csparam fc_c = {fc}
.csparam tper_c = {tper}
.csparam t0_c = {t0}
.csparam tend_c = {tend}
.csparam tstop_c = {tstop}
.csparam tstuck_c = {tstuck}
.csparam enon_c = {enon}
.csparam tenoff_c = {tenoff}
.csparam vdd_c = {vdd}

* SUPPLY
vsup vdrv 0 {vdd}

* CARRIER AND EN
* 50 ohm source, 25-ps edges, exactly half a period above 50%, or'ed with the stuck-high step
vpul cp 0 pulse(0 {vdd} {tdel} 25p 25p {tper/2 - 25p} {tper})
vstk cs 0 pulse(0 {vdd} {tstuck} 25p 25p 10 20)
bcar cb 0 v = max(v(cp), v(cs))
rsrc cb cin 50
vcin cin carrier 0
ven enp 0 pulse({vdd*enon} 0 {tenoff} 25p 25p 10 20)
ren enp en 1k

* DRIVER
xdrv carrier en gsw vdrv 0 rb_driver

* LOAD
* M1 copied from rb_core_m1row: three rows of eight 50-um units, each unit 3 drain and 3 source
* strips of 10 x 0.29 um and its own instance, so each has its own body network as in the core.
.subckt drv_m1row d g s b
xu0 d g s b sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={3*10*0.29} as={3*10*0.29} pd={3*2*(10+0.29)} ps={3*2*(10+0.29)}
xu1 d g s b sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={3*10*0.29} as={3*10*0.29} pd={3*2*(10+0.29)} ps={3*2*(10+0.29)}
xu2 d g s b sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={3*10*0.29} as={3*10*0.29} pd={3*2*(10+0.29)} ps={3*2*(10+0.29)}
xu3 d g s b sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={3*10*0.29} as={3*10*0.29} pd={3*2*(10+0.29)} ps={3*2*(10+0.29)}
xu4 d g s b sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={3*10*0.29} as={3*10*0.29} pd={3*2*(10+0.29)} ps={3*2*(10+0.29)}
xu5 d g s b sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={3*10*0.29} as={3*10*0.29} pd={3*2*(10+0.29)} ps={3*2*(10+0.29)}
xu6 d g s b sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={3*10*0.29} as={3*10*0.29} pd={3*2*(10+0.29)} ps={3*2*(10+0.29)}
xu7 d g s b sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={3*10*0.29} as={3*10*0.29} pd={3*2*(10+0.29)} ps={3*2*(10+0.29)}
.ends drv_m1row
xm1r0 mid gsw 0 0 drv_m1row
xm1r1 mid gsw 0 0 drv_m1row
xm1r2 mid gsw 0 0 drv_m1row
rmid mid dd 5
vdd1 dd 0 1.0                        ; the cascode holds mid near 0.2-1.0 V
* gsw trunk, estimated
cwire gsw 0 50f

.save v(carrier) v(en) v(gsw) v(xdrv.gav) v(xdrv.trip) i(vsup) i(vcin)

.control
set num_threads=1
let v10 = 0.1*vdd_c
let v50 = 0.5*vdd_c
let v90 = 0.9*vdd_c
tran 0.5p $&tstop_c 0 1p
if tstuck_c < 1

* STUCK CARRIER
  let tcs = tstuck_c + 12.5e-12
  meas tran t_trip when v(xdrv.trip)=$&v50 rise=1 td=$&tcs
  meas tran t_f90 when v(gsw)=$&v90 fall=1 td=$&t_trip
  meas tran t_f10 when v(gsw)=$&v10 fall=1 td=$&t_f90
  let tq0 = tstop_c - 2e-9
  let tq1 = tstop_c - 1e-12
  meas tran i_trip avg i(vsup) from=$&tq0 to=$&tq1
  meas tran gsw_end find v(gsw) at=$&tq1
* guard time constant, 63% of gav's step
  meas tran g_0 find v(xdrv.gav) at=$&tcs
  meas tran g_e find v(xdrv.gav) at=$&tq1
  let g63 = g_0 + 0.632*(g_e - g_0)
  meas tran t_63 when v(xdrv.gav)=$&g63 rise=1 td=$&tcs
  let r_a = (t_trip - tcs)*1e9
  let r_b = (t_f10 - t_f90)*1e9
  let r_c = (t_f10 - tcs)*1e9
  let r_d = -i_trip*1e6
  let st_tau = (t_63 - tcs)*1e9
  echo "stuck_guard_tau_ns = $&st_tau"
  echo "stuck_trip_ns = $&r_a"
  echo "stuck_fall_ns = $&r_b"
  echo "stuck_t10_ns = $&r_c"
  echo "stuck_idd_ua = $&r_d"
  echo "stuck_gsw_end_v = $&gsw_end"
  quit
end
if enon_c < 0.5

* EN HELD LOW
  let tq1 = tstop_c - 1e-12
  meas tran gmax max v(gsw) from=0 to=$&tq1
  echo "enlow_gsw_max_v = $&gmax"
  quit
end
if tenoff_c < 1

* EN FALLS WHILE RUNNING
  let tq0 = tstop_c - 2e-9
  let tq1 = tstop_c - 1e-12
  meas tran t_en when v(en)=$&v50 fall=1
  meas tran t_off when v(gsw)=$&v10 fall=last
  meas tran gmax max v(gsw) from=$&tq0 to=$&tq1
  let r_a = (t_off - t_en)*1e9
  echo "enoff_ns = $&r_a"
  echo "enoff_gsw_max_v = $&gmax"
  quit
end

* NORMAL RUNNING
meas tran iavg avg i(vsup) from=$&t0_c to=$&tend_c
let r_p = -iavg*vdd_c*1e3
echo "drv_mw = $&r_p"

* worst edges, mean duty and delay
let sd = 0
let sdr = 0
let sdf = 0
let wr = 0
let wf = 0
let k = 0
repeat 10
* A failed measure leaves no vector, so the sums below void the run rather than reuse a stale value.
  let tk = t0_c + k*tper_c - 5e-12
  meas tran tc_r when v(carrier)=$&v50 rise=1 td=$&tk
  meas tran tr10 when v(gsw)=$&v10 rise=1 td=$&tk
  meas tran tr50 when v(gsw)=$&v50 rise=1 td=$&tr10
  meas tran tr90 when v(gsw)=$&v90 rise=1 td=$&tr50
  meas tran tc_f when v(carrier)=$&v50 fall=1 td=$&tc_r
  meas tran tf90 when v(gsw)=$&v90 fall=1 td=$&tr90
  meas tran tf50 when v(gsw)=$&v50 fall=1 td=$&tf90
  meas tran tf10 when v(gsw)=$&v10 fall=1 td=$&tf50
  let wr = max(wr, tr90 - tr10)
  let wf = max(wf, tf10 - tf90)
  let sd = sd + (tf50 - tr50)/tper_c
  let sdr = sdr + (tr50 - tc_r)
  let sdf = sdf + (tf50 - tc_f)
  unlet tc_r tr10 tr50 tr90 tc_f tf90 tf50 tf10
  let k = k + 1
end
let r_a = wr*1e12
let r_b = wf*1e12
let r_c = sd*10
let r_d = (sdr + sdf)/20*1e12
let sk = (sdr - sdf)/10*1e12
echo "gsw_rise_ps = $&r_a"
echo "gsw_fall_ps = $&r_b"
echo "gsw_duty_pct = $&r_c"
echo "delay_ps = $&r_d"
echo "delay_skew_ps = $&sk"

* input charge, rising edge and first stage
let tq = t0_c - 5e-12
let tq2 = tq + 150e-12
meas tran qin integ i(vcin) from=$&tq to=$&tq2
let r_f = qin/vdd_c*1e15
echo "cin_ff = $&r_f"

* GUARD
let tq3 = tstop_c - 1e-12
meas tran gpk max v(xdrv.gav) from=0 to=$&tq3
meas tran gmn min v(xdrv.gav) from=$&t0_c to=$&tend_c
let r_r = (gpk - gmn)*1e3
echo "guard_ripple_mv = $&r_r"
set gpk_s = "$&gpk"
* trip level from a DC sweep of the carrier (gav sits at 2/3 of it)
dc vstk 0 $&vdd_c 1m
meas dc vtrip find v(xdrv.gav) when v(xdrv.trip)=$&v50 rise=1
meas dc ctrip find v(carrier) when v(xdrv.trip)=$&v50 rise=1
let r_g = vtrip - $gpk_s
let r_h = ctrip/vdd_c
echo "guard_peak_v = $gpk_s"
echo "guard_trip_v = $&vtrip"
echo "guard_trip_frac = $&r_h"
echo "guard_margin_v = $&r_g"
.endc
.end
