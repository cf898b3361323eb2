* rb_lbank bench: the load-network band switch across C0, its gate drive from rb_bankdrv
*
* Parameters: bank (0: 2.4 GHz band, switches off; 1: 1.95 GHz band, on), fc (Hz), amp (amplitude
* of the sine across x-o, V), vo (amplitude of o's own swing, V), nper (periods simulated),
* settle (1: no RF; the bank pin steps to the other state at 20 ns and the settling is timed).
*
* Drive. x-o: a sine of amplitude amp through 1 ohm, floating on o. o: in the amplifier o is the
* low-resistance side of the L-match (about 12 ohm) and carries the whole resonator current, so it
* swings about 1.4 V, leading x-o by 90 degrees; the bench imposes that swing through 1 ohm and a
* 1 nF coupling capacitor (vo = 0 grounds o at RF instead). o's DC level is the block's own. In
* settle runs the capacitor is 4 pF, a stand-in for Cm (whose far side is held at 0 V DC by Lm),
* so that o's DC moves as fast as it does in the amplifier.
* Band control: a pin source through 1 kohm into rb_bankdrv; gd is loaded by 3 pF, a stand-in for
* the drain-bank switch gate in rb_core.
*
* Prints (RF runs): ceff_pf and reff_ohm, the series C and R of the x-o impedance from the
* fundamentals of v(x,o) and the x current over the last 10 whole periods; ploss_mw, the RF power
* into the block through all of its pins (DC products removed), and rloss_ohm = 2*ploss/|Ix|^2,
* the loss as a series resistance. The two agree when all of the x current returns through o and
* o does not swing (on state, vo = 0: 0.84 ohm both at tt); otherwise part of the current leaves
* through the wells and the bias network to vss and VDRV, and reff_ohm (even negative with o
* swinging) is no measure of the loss: read rloss_ohm and ploss_mw for that. vmim_max_v, the
* largest |V| across any MIM; vdg_max_v, the largest |vd-vg| or |vs-vg| of either switch;
* vgs_max_v, the largest excursion of a gate above the lower of its drain and source (negative:
* never above); pw_dnw_max_v, the largest p-well minus deep-n-well voltage; jsd_fwd_max_v, the
* largest forward voltage of any switch drain or source junction; dnw_sub_fwd_max_v, the largest
* forward voltage of a deep-n-well/substrate junction; vxo_amp_v, the x-o amplitude reached.
* All maxima are over the whole run.
* Settle runs: settle_gate_ns (both gates within 5% of VDRV of their new level) and settle_bias_ns
* (a and m within 5% of VDRV of theirs), from the bank pin's step.
.include ../spice/rb_banks.spice
.param bank=0 fc=2.4e9 amp=9 vo=1.4 nper=40 settle=0
vdrv vdrv 0 {vdd}
vbank bsrc 0 pwl(0 {bank*vdd} 20e-9 {bank*vdd} 21e-9 {(bank+settle*(1-2*bank))*vdd})
rbank bsrc bank 1e3
xdrv bank gd gl vdrv 0 rb_bankdrv
cgdl gd 0 3e-12
xl xi ob gb vb 0 rb_lbank
* ammeters on the block's pins, for the power into it
vix xp xi dc 0
vio o ob dc 0
vigl gl gb dc 0
vidr vdrv vb dc 0
vxo xs xo dc 0 sin(0 {amp*(1-settle)} {fc})
rxo xo o 0.5
rxs xs xp 0.5
vos os 0 dc 0 sin(0 {vo*(1-settle)} {fc} {0.75/fc})
ros os oc 1
cob oc o {1e-9*(1-settle) + 4e-12*settle}
* the floating p-wells need the tighter tolerance: at the default (1e-3) ngspice stalls
.option reltol=1e-4
.csparam fcv={fc}
.csparam nperv={nper}
.csparam settlev={settle}
.csparam bankv={bank}
.csparam vddv={vdd}
.control
set num_threads=1
if settlev > 0.5
  tran 0.2e-9 4e-6 0 0.2e-9
  let t0 = 20e-9
  let hi = 0.95*vddv
  let lo = 0.05*vddv
  if bankv > 0.5
*   on -> off: gates fall, a and m rise to VDRV
    meas tran tg1 when v(xl.g1)=$&lo fall=1
    meas tran tg2 when v(xl.g2)=$&lo fall=1
    meas tran ta when v(xl.a)=$&hi rise=last
    meas tran tm when v(xl.m)=$&hi rise=last
  else
*   off -> on: gates rise, a and m fall to 0 V
    meas tran tg1 when v(xl.g1)=$&hi rise=1
    meas tran tg2 when v(xl.g2)=$&hi rise=1
    meas tran ta when v(xl.a)=$&lo fall=last
    meas tran tm when v(xl.m)=$&lo fall=last
  end
  let sg = (max(tg1,tg2) - t0)*1e9
  let sb = (max(ta,tm) - t0)*1e9
  echo "settle_gate_ns = $&sg"
  echo "settle_bias_ns = $&sb"
else
  let per = 1/fcv
  let tstop = nperv/fcv
  let tstep = per/200
  tran $&tstep $&tstop 0 $&tstep
* stresses over the whole run
  let vm1 = vecmax(abs(v(xl.n1)-v(xi)))
  let vm2 = vecmax(abs(v(xl.n2)-v(xl.n1)))
  let vm3 = vecmax(abs(v(xl.a)-v(xl.n2)))
  let vm4 = vecmax(abs(v(xl.dnw1)))
  let vm5 = vecmax(abs(v(xl.dnw2)))
  let vmim = max(max(max(vm1,vm2),max(vm3,vm4)),vm5)
  echo "vmim_max_v = $&vmim"
  let d1 = vecmax(abs(v(xl.a)-v(xl.g1)))
  let d2 = vecmax(abs(v(xl.m)-v(xl.g1)))
  let d3 = vecmax(abs(v(xl.m)-v(xl.g2)))
  let d4 = vecmax(abs(v(o)-v(xl.g2)))
  let vdg = max(max(d1,d2),max(d3,d4))
  echo "vdg_max_v = $&vdg"
  let g1 = vecmax(v(xl.g1)-v(xl.m))
  let g2 = vecmax(v(xl.g1)-v(xl.a))
  let g3 = vecmax(v(xl.g2)-v(o))
  let g4 = vecmax(v(xl.g2)-v(xl.m))
  let vgs = max(max(g1,g2),max(g3,g4))
  echo "vgs_max_v = $&vgs"
  let p1 = vecmax(v(xl.pw1)-v(xl.dnw1))
  let p2 = vecmax(v(xl.pw2)-v(xl.dnw2))
  let pwd = max(p1,p2)
  echo "pw_dnw_max_v = $&pwd"
  let j1 = vecmax(v(xl.pw1)-v(xl.a))
  let j2 = vecmax(v(xl.pw1)-v(xl.m))
  let j3 = vecmax(v(xl.pw2)-v(xl.m))
  let j4 = vecmax(v(xl.pw2)-v(o))
  let jsd = max(max(j1,j2),max(j3,j4))
  echo "jsd_fwd_max_v = $&jsd"
  let j5 = vecmax(-v(xl.dnw1))
  let j6 = vecmax(-v(xl.dnw2))
  let jds = max(j5,j6)
  echo "dnw_sub_fwd_max_v = $&jds"
* fundamentals over the last 10 whole periods (trapezoidal integrals over the window)
  let tw = tstop - 10*per
  let w = time ge tw
  let vxo = v(xi)-v(o)
  let ii = i(vix)
  let cs = cos(2*pi*fcv*time)
  let sn = sin(2*pi*fcv*time)
  let tot = integ(w)
  let ln = length(tot)-1
  let nw = tot[ln]
  let q1 = integ(vxo*cs*w)
  let q2 = integ(vxo*sn*w)
  let q3 = integ(ii*cs*w)
  let q4 = integ(ii*sn*w)
  let vre = 2*q1[ln]/nw
  let vim = 2*q2[ln]/nw
  let ire = 2*q3[ln]/nw
  let iim = 2*q4[ln]/nw
* phasors on sin(wt): V = vim + j*vre, I = iim + j*ire; Z = V/I = zr + j*zi
  let zden = iim*iim + ire*ire
  let zr = (vim*iim + vre*ire)/zden
  let zi = (vre*iim - vim*ire)/zden
  let ceff = -1/(2*pi*fcv*zi)*1e12
  echo "ceff_pf = $&ceff"
  echo "reff_ohm = $&zr"
* RF power into the block through all of its pins (vss is the reference), DC products removed
  let pin = v(xi)*i(vix) + v(ob)*i(vio) + v(gb)*i(vigl) + v(vb)*i(vidr)
  let qp = integ(pin*w)
  let qa = integ(v(xi)*w)
  let qb = integ(i(vix)*w)
  let qc = integ(v(ob)*w)
  let qd = integ(i(vio)*w)
  let qe = integ(v(gb)*w)
  let qf = integ(i(vigl)*w)
  let qg = integ(v(vb)*w)
  let qh = integ(i(vidr)*w)
  let pdc = (qa[ln]*qb[ln] + qc[ln]*qd[ln] + qe[ln]*qf[ln] + qg[ln]*qh[ln])/(nw*nw)
  let ploss = (qp[ln]/nw - pdc)*1e3
  echo "ploss_mw = $&ploss"
  let rloss = 2*ploss*1e-3/zden
  echo "rloss_ohm = $&rloss"
  let vamp = sqrt(vre*vre+vim*vim)
  echo "vxo_amp_v = $&vamp"
end
.endc
.end
