* Rose Band bench robust: the whole amplifier through a stuck carrier, a band change or a power-down
.include ../spice/rb_top.spice
.include ../spice/rb_network.spice
.include ../spice/rb_banks.spice

* case 1: stuck carrier then pd, 2: band change, 3: pd entry and release
.param band = 0
.param case = 1
.param fc = {band > 0.5 ? 1.95e9 : 2.4e9}
.param tp = {1/fc}
.param fn = {band > 0.5 ? 2.4e9 : 1.95e9}
.param tpn = {1/fn}
.param ten = 1n
.param nen = {floor(ten/tp)}

* EVENT TIMES
* Unused events sit at 1 s and 2 s, far beyond the run.
.param t_stk = {abs(case-1) < 0.5 ? (nen+9)*tp + tp/2 : 1}
.param t_chg = {abs(case-2) < 0.5 ? (nen+21)*tp + 50p : 1}
.param t_pd = {abs(case-1) < 0.5 ? t_stk + 5n : (abs(case-3) < 0.5 ? (nen+21)*tp + 0.75*tp : 1)}
.param t_rel = {abs(case-3) < 0.5 ? t_pd + 6n : 2}
.param tstop = {case < 1.5 ? t_pd + 10n : (case < 2.5 ? t_chg + 110n : t_rel + 30*tp)}

* SUPPLIES
vdrv vdrv 0 {vdd}
vpa vpa 0 {vpa}

* CARRIER
* The carrier moves to the new band's frequency with the band pin, switching over while both trains
* are low. It sticks high from t_stk on.
vloa loa 0 pulse(0 {vdd} {tp/2} 25p 25p {tp/2-25p} {tp})
vlob lob 0 pulse(0 {vdd} {t_chg+tpn/2} 25p 25p {tpn/2-25p} {tpn})
vsel sel 0 pwl(0 0 {t_chg} 0 {t_chg+10p} 1)
vstk stk 0 pulse(0 {vdd} {t_stk} 25p 25p 10 20)
blo lo 0 v = max(v(loa)*(1-v(sel)) + v(lob)*v(sel), v(stk))
rlo lo carrier 50

* PD AND BAND PINS
* en = NOT pd through 1k until the controller lands
ven enp 0 pwl(0 0 {ten} 0 {ten+25p} {vdd} {t_pd} {vdd} {t_pd+25p} 0 {t_rel} 0 {t_rel+25p} {vdd})
ren enp en 1k
vbank bankp 0 pwl(0 {band*vdd} {t_chg} {band*vdd} {t_chg+25p} {(1-band)*vdd})
rbank bankp bank 1k

* AMPLIFIER
* The inductors' loss stays that of the starting band after a band change.
xtop carrier en bank drain x o vdrv 0 rb_top
xnet vpa drain x o rf 0 rb_network fb={fc}
rload rf 0 50

.csparam case_c = {case}
.csparam band_c = {band}
.csparam vdd_c = {vdd}
.csparam tp_c = {tp}
.csparam tpn_c = {tpn}
.csparam ten_c = {ten}
.csparam t_stk_c = {t_stk}
.csparam t_chg_c = {t_chg}
.csparam t_pd_c = {t_pd}
.csparam t_rel_c = {t_rel}
.csparam tstop_c = {tstop}

.save v(drain) v(x) v(o) v(en) v(bank) i(vpa) v(vdrv)
.save v(xtop.gsw) v(xtop.vcas) v(xtop.gd) v(xtop.xcore.mid) v(xtop.xcore.db) v(xtop.xcore.dbm)
.save v(xtop.xlb.t) v(xtop.xlb.m) v(xtop.xlb.g1) v(xtop.xlb.g2) v(xtop.xlb.n1) v(xtop.xlb.n2)
.save v(xtop.xlb.pw1) v(xtop.xlb.pw2) v(xtop.xlb.dnw1) v(xtop.xlb.dnw2)
.save v(xtop.xlb.vhi)

.options method=gear reltol=1e-4
.tran 0.5p {tstop} 0 1p

.control
set num_threads=1
run

* STRESS VECTORS
* These lines are kept equal to benches/pa.sp's; benches/robust.tcl refuses to run when they differ.
let st_thin_m1 = v(xtop.xcore.mid)
let st_thick_m2 = v(drain) - v(xtop.vcas)
let st_thick_mdb = abs(v(xtop.xcore.db) - v(xtop.gd))
let st_thick_lb1t = abs(v(xtop.xlb.t) - v(xtop.xlb.g1))
let st_thick_lb1m = abs(v(xtop.xlb.m) - v(xtop.xlb.g1))
let st_thick_lb2m = abs(v(xtop.xlb.m) - v(xtop.xlb.g2))
let st_thick_lb2b = abs(v(x) - v(xtop.xlb.g2))
let st_lbvgs_1t = v(xtop.xlb.g1) - v(xtop.xlb.t)
let st_lbvgs_1m = v(xtop.xlb.g1) - v(xtop.xlb.m)
let st_lbvgs_2m = v(xtop.xlb.g2) - v(xtop.xlb.m)
let st_lbvgs_2b = v(xtop.xlb.g2) - v(x)
let st_pwdn_1 = v(xtop.xlb.pw1) - v(xtop.xlb.dnw1)
let st_pwdn_2 = v(xtop.xlb.pw2) - v(xtop.xlb.dnw2)
let st_pwdn_j1t = v(xtop.xlb.pw1) - v(xtop.xlb.t)
let st_pwdn_j1m = v(xtop.xlb.pw1) - v(xtop.xlb.m)
let st_pwdn_j2m = v(xtop.xlb.pw2) - v(xtop.xlb.m)
let st_pwdn_j2b = v(xtop.xlb.pw2) - v(x)
let st_pwdn_s1 = -v(xtop.xlb.dnw1)
let st_pwdn_s2 = -v(xtop.xlb.dnw2)
let st_mim_cd1 = abs(v(drain) - v(xtop.xcore.dbm))
let st_mim_cd2 = abs(v(xtop.xcore.dbm) - v(xtop.xcore.db))
let st_mim_bias = abs(v(xtop.vcas))
let st_mim_lb1 = abs(v(drain) - v(xtop.xlb.n1))
let st_mim_lb2 = abs(v(xtop.xlb.n1) - v(xtop.xlb.n2))
let st_mim_lb3 = abs(v(xtop.xlb.n2) - v(xtop.xlb.t))
let st_mim_dn1 = abs(v(xtop.xlb.dnw1) - v(vdrv))
let st_mim_dn2 = abs(v(xtop.xlb.dnw2) - v(vdrv))
let st_mim_hi = abs(v(xtop.xlb.vhi) - v(vdrv))

* WHOLE-RUN MAXIMA
let worst = 0
foreach vec st_thin_m1
  meas tran mx max $vec
  echo max_$vec = $&mx
  let worst = max(worst, mx)
end
echo vds_thin_v = $&worst
let worst = 0
foreach vec st_thick_m2 st_thick_mdb st_thick_lb1t st_thick_lb1m st_thick_lb2m st_thick_lb2b
  meas tran mx max $vec
  echo max_$vec = $&mx
  let worst = max(worst, mx)
end
echo vdg_thick_v = $&worst
let worst = -10
foreach vec st_lbvgs_1t st_lbvgs_1m st_lbvgs_2m st_lbvgs_2b
  meas tran mx max $vec
  echo max_$vec = $&mx
  let worst = max(worst, mx)
end
echo lbank_vgs_max_v = $&worst
let worst = -10
foreach vec st_pwdn_1 st_pwdn_2 st_pwdn_j1t st_pwdn_j1m st_pwdn_j2m st_pwdn_j2b st_pwdn_s1 st_pwdn_s2
  meas tran mx max $vec
  echo max_$vec = $&mx
  let worst = max(worst, mx)
end
echo pw_fwd_max_v = $&worst
let worst = 0
foreach vec st_mim_cd1 st_mim_cd2 st_mim_bias st_mim_lb1 st_mim_lb2 st_mim_lb3 st_mim_dn1 st_mim_dn2 st_mim_hi
  meas tran mx max $vec
  echo max_$vec = $&mx
  let worst = max(worst, mx)
end
echo vmim_max_v = $&worst
meas tran dpk max v(drain)
echo drain_peak_v = $&dpk
let ipa = -1000*i(vpa)
meas tran ipk max ipa
echo vpa_peak_ma = $&ipk
* ngspice reads a repeat count even in a branch not taken
let nwin = 1

* GSW IN POWER-DOWN
* The window opens at gsw's first instant under 0.4 V from 0.5 ns after en falls, because a pulse
* already in the driver's chain can still come out, and runs to the end of power-down. gsw_pd_off_ns
* is from en's step to gsw's last fall under 0.4 V before the window; should gsw never fall, the
* window opens at en's step.
let tq = ten_c - 1p
meas tran g0 max v(xtop.gsw) from=0 to=$&tq
echo gsw_pd_start_max_v = $&g0
let gpd = g0
if abs(case_c - 2) > 0.5
  let tw = tstop_c
  if case_c > 2.5
    let tw = t_rel_c
  end
  let tq2 = t_pd_c - 1p
  meas tran gat find v(xtop.gsw) at=$&tq2
  echo gsw_at_pd_v = $&gat
  let t05 = t_pd_c + 0.5e-9
  let under = (v(xtop.gsw) lt 0.4)*(time ge t05)*(time lt tw)
  let topen = vecmin(time + (1 - under))
  let over = time*(v(xtop.gsw) gt 0.4)*(time gt t_pd_c)*(time lt topen)
  let r_off = max(vecmax(over) - t_pd_c, 0)*1e9
  if topen > tw
    let r_off = (tw - t_pd_c)*1e9
    let topen = t_pd_c
  end
  echo gsw_pd_off_ns = $&r_off
  let inpd = (time ge topen)*(time le tw)
  let g1 = vecmax(v(xtop.gsw)*inpd)
  echo gsw_pd_window_max_v = $&g1
  let gpd = max(gpd, g1)
end
echo gsw_pd_max_v = $&gpd

* STUCK CARRIER
* gsw's first fall under 0.4 V once it has risen on the stuck edge: the guard's, or pd's if that
* comes first. The search starts 0.5 ns late so that the pulse before the stuck edge is past.
if case_c < 1.5
  let t05 = t_stk_c + 0.5e-9
  let over = (v(xtop.gsw) gt 0.4)*(time gt t05)
  let thi = vecmin(time + (1 - over))
  let under = (v(xtop.gsw) lt 0.4)*(time gt thi)
  let tg = vecmin(time + (1 - under))
  let r_g = (tg - t_stk_c)*1e9
  echo gsw_stuck_off_ns = $&r_g
end

* BAND CHANGE
* Drain peak per carrier period after the change against the peak of the last three; the settle time
* ends with the last period outside 10% (and 3%) of that. Bank gates and terminals as a share of their
* way from the old level to the new.
if abs(case_c - 2) < 0.5
  let tq0 = t_chg_c - 3*tp_c
  let tq1 = tstop_c - 3*tpn_c
  meas tran pold max v(drain) from=$&tq0 to=$&t_chg_c
  meas tran pnew max v(drain) from=$&tq1 to=$&tstop_c
  echo drain_old_band_v = $&pold
  echo drain_new_band_v = $&pnew
  let nwin = floor((tstop_c - t_chg_c)/tpn_c)
  let tlast = 0
  let tlast3 = 0
  let k = 0
  repeat $&nwin
    let ta = t_chg_c + k*tpn_c
    let tb = ta + tpn_c
    meas tran pk max v(drain) from=$&ta to=$&tb
    if abs(pk - pnew) > 0.1*pnew
      let tlast = (k + 1)*tpn_c
    end
    if abs(pk - pnew) > 0.03*pnew
      let tlast3 = (k + 1)*tpn_c
    end
    let k = k + 1
  end
  let r_s = tlast*1e9
  let r_s3 = tlast3*1e9
  echo drain_settle_ns = $&r_s
  echo drain_settle_3pct_ns = $&r_s3
  let gtarget = (1 - band_c)*vdd_c
  let btarget = band_c*vdd_c
  meas tran g1a avg v(xtop.xlb.g1) from=$&tq0 to=$&t_chg_c
  meas tran g1b avg v(xtop.xlb.g1) from=$&tq1 to=$&tstop_c
  meas tran g2a avg v(xtop.xlb.g2) from=$&tq0 to=$&t_chg_c
  meas tran g2b avg v(xtop.xlb.g2) from=$&tq1 to=$&tstop_c
  meas tran tma avg v(xtop.xlb.t) from=$&tq0 to=$&t_chg_c
  meas tran tmb avg v(xtop.xlb.t) from=$&tq1 to=$&tstop_c
  meas tran mma avg v(xtop.xlb.m) from=$&tq0 to=$&t_chg_c
  meas tran mmb avg v(xtop.xlb.m) from=$&tq1 to=$&tstop_c
  let r_g1 = 100*(g1b - g1a)/(gtarget - g1a)
  let r_g2 = 100*(g2b - g2a)/(gtarget - g2a)
  let r_t = 100*(tmb - tma)/(btarget - tma)
  let r_m = 100*(mmb - mma)/(btarget - mma)
  echo lb_gate1_settled_pct = $&r_g1
  echo lb_gate2_settled_pct = $&r_g2
  echo lb_t_settled_pct = $&r_t
  echo lb_m_settled_pct = $&r_m
end

* RESTART AFTER PD
if case_c > 2.5
  let tq0 = t_pd_c - 3*tp_c
  let tq1 = tstop_c - 3*tp_c
  meas tran ppre max v(drain) from=$&tq0 to=$&t_pd_c
  meas tran pset max v(drain) from=$&tq1 to=$&tstop_c
  echo drain_before_pd_v = $&ppre
  echo drain_settled_v = $&pset
  let nwin = floor((tstop_c - t_rel_c)/tp_c + 1e-6)
  let tlast = 0
  let k = 0
  repeat $&nwin
    let ta = t_rel_c + k*tp_c
    let tb = ta + tp_c
    meas tran pk max v(drain) from=$&ta to=$&tb
    if abs(pk - pset) > 0.1*pset
      let tlast = (k + 1)*tp_c
    end
    let k = k + 1
  end
  let r_r = tlast*1e9
  echo restart_ns = $&r_r
end
.endc
.end
