* Rose Band bench lbank: the load-network band switch across C0, gate drive from rb_bankdrv
.include ../spice/rb_banks.spice

* RUN PARAMETERS
.param bank = 0                              ; 0 band 0 and off, 1 band 1 and on
.param settle = 0                            ; 1 steps the bank pin at 20 ns, no RF
.param fc = {bank > 0.5 ? 1.95e9 : 2.4e9}
.param nper = 40

* The drive is the fundamentals of bench pa at tt (schematic, last 10 of 26 periods), given as x (b to
* ground) and the voltage across C0, which x leads by phx degrees. The drain's harmonics are left out,
* so the stress maxima here do not replace bench pa's.
.param amp = {bank > 0.5 ? 3.35 : 5.5}       ; across C0 (V)
.param ax = {bank > 0.5 ? 4.0 : 6.1}         ; x to ground (V)
.param phx = {bank > 0.5 ? 159 : 164}        ; x against the C0 voltage (degrees)
.param tramp = {4/fc}

* SUPPLIES
vdrv vdrv 0 {vdd}

* BAND PIN
vbank bsrc 0 pwl(0 {bank*vdd} 20e-9 {bank*vdd} 21e-9 {(bank + settle*(1 - 2*bank))*vdd})
rbank bsrc bank 1e3
xdrv bank gd gl vdrv 0 rb_bankdrv
cgdl gd 0 3e-12                              ; drain-bank switch gate in rb_core

* RF SOURCES
* Both sines start from zero under a 4-period ramp, so that the operating point, and with it the
* charge on x's coupling capacitor and on the MIMs, holds the DC levels the block sets for itself.
.param wc = {2*3.14159265*fc}
.param rfon = {1 - settle}
bxs xs 0 v = {rfon*ax} * min(time/{tramp}, 1) * sin({wc}*time)
* a rides on VPA, the drain's DC
bas as 0 v = {vpa} + {rfon} * min(time/{tramp}, 1) * ({ax}*sin({wc}*time) + {amp}*sin({wc}*time - {phx*3.14159265/180}))
ras as ap 0.5

* x has no DC path but the bank's bias resistors, so it is reached through a capacitor. 1 nF keeps it
* stiff at RF. In settle runs 4 pF stands in for Cm, to make x's DC move as fast as in the amplifier.
rxs xs xc 0.5
cxs xc bp {1e-9*rfon + 4e-12*settle}

* BLOCK AND PIN AMMETERS
via ap pa dc 0
vib bp pb dc 0
vigl gl gb dc 0
vidr vdrv vb dc 0
xl pa pb gb vb 0 rb_lbank

* Floating p-wells stall ngspice at the default reltol of 1e-3.
.option reltol=1e-4

.csparam fcv = {fc}
.csparam nperv = {nper}
.csparam settlev = {settle}
.csparam bankv = {bank}
.csparam vddv = {vdd}

.control
set num_threads=1
if settlev > 0.5

* SETTLE RUN
  tran 0.2e-9 4e-6 0 0.2e-9
  let t0 = 20e-9
  let hi = 0.95*vddv
  let lo = 0.05*vddv
  if bankv > 0.5
*   on to off: gates fall, terminals rise to VDRV
    meas tran tg1 when v(xl.g1)=$&lo fall=1
    meas tran tg2 when v(xl.g2)=$&lo fall=1
    meas tran tterm when v(xl.t)=$&hi rise=last
    meas tran tmid when v(xl.m)=$&hi rise=last
    meas tran tx when v(pb)=$&hi rise=last
  else
*   off to on: gates rise, terminals fall to 0 V
    meas tran tg1 when v(xl.g1)=$&hi rise=1
    meas tran tg2 when v(xl.g2)=$&hi rise=1
    meas tran tterm when v(xl.t)=$&lo fall=last
    meas tran tmid when v(xl.m)=$&lo fall=last
    meas tran tx when v(pb)=$&lo fall=last
  end
  let sg = (max(tg1, tg2) - t0)*1e9
  let sb = (max(max(tterm, tmid), tx) - t0)*1e9
  echo "settle_gate_ns = $&sg"
  echo "settle_bias_ns = $&sb"

else

* RF RUN
  let per = 1/fcv
  let tstop = nperv/fcv
  let tstep = per/200
  tran $&tstep $&tstop 0 $&tstep

* MIMS
  let vm1 = vecmax(abs(v(pa) - v(xl.n1)))
  let vm2 = vecmax(abs(v(xl.n1) - v(xl.n2)))
  let vm3 = vecmax(abs(v(xl.n2) - v(xl.t)))
  let vm4 = vecmax(abs(v(xl.dnw1) - v(vb)))
  let vm5 = vecmax(abs(v(xl.dnw2) - v(vb)))
  let vm6 = vecmax(abs(v(xl.vhi) - v(vb)))
  let vmim = max(max(max(vm1, vm2), max(vm3, vm4)), max(vm5, vm6))
  echo "vmim_max_v = $&vmim"

* SWITCH OXIDE
  let d1 = vecmax(abs(v(xl.t) - v(xl.g1)))
  let d2 = vecmax(abs(v(xl.m) - v(xl.g1)))
  let d3 = vecmax(abs(v(xl.m) - v(xl.g2)))
  let d4 = vecmax(abs(v(pb) - v(xl.g2)))
  let vdg = max(max(d1, d2), max(d3, d4))
  echo "vdg_max_v = $&vdg"

* gate over either terminal
  let g1 = vecmax(v(xl.g1) - v(xl.t))
  let g2 = vecmax(v(xl.g1) - v(xl.m))
  let g3 = vecmax(v(xl.g2) - v(xl.m))
  let g4 = vecmax(v(xl.g2) - v(pb))
  let vgs = max(max(g1, g2), max(g3, g4))
  echo "vgs_max_v = $&vgs"

* JUNCTIONS
  let p1 = vecmax(v(xl.pw1) - v(xl.dnw1))
  let p2 = vecmax(v(xl.pw2) - v(xl.dnw2))
  let pwd = max(p1, p2)
  echo "pw_dnw_max_v = $&pwd"
  let j1 = vecmax(v(xl.pw1) - v(xl.t))
  let j2 = vecmax(v(xl.pw1) - v(xl.m))
  let j3 = vecmax(v(xl.pw2) - v(xl.m))
  let j4 = vecmax(v(xl.pw2) - v(pb))
  let jsd = max(max(j1, j2), max(j3, j4))
  echo "jsd_fwd_max_v = $&jsd"
  let j5 = vecmax(-v(xl.dnw1))
  let j6 = vecmax(-v(xl.dnw2))
  let jds = max(j5, j6)
  echo "dnw_sub_fwd_max_v = $&jds"

* FUNDAMENTALS
* trapezoidal integrals over the last 10 whole periods
  let tw = tstop - 10*per
  let w = time ge tw
  let vab = v(pa) - v(pb)
  let ia = i(via)
  let cs = cos(2*pi*fcv*time)
  let sn = sin(2*pi*fcv*time)
  let tot = integ(w)
  let ln = length(tot) - 1
  let nw = tot[ln]
  let q1 = integ(vab*cs*w)
  let q2 = integ(vab*sn*w)
  let q3 = integ(ia*cs*w)
  let q4 = integ(ia*sn*w)
  let vre = 2*q1[ln]/nw
  let vim = 2*q2[ln]/nw
  let ire = 2*q3[ln]/nw
  let iim = 2*q4[ln]/nw

* a-b IMPEDANCE
* phasors on sin(wt): V = vim + j*vre, I = iim + j*ire, Z = V/I = zr + j*zi
  let zden = iim*iim + ire*ire
  let zr = (vim*iim + vre*ire)/zden
  let zi = (vre*iim - vim*ire)/zden
  let ceff = -1/(2*pi*fcv*zi)*1e12
  echo "ceff_pf = $&ceff"
  echo "reff_ohm = $&zr"

* RF LOSS
* Part of a's current returns to vss and VDRV through the wells and the bias network rather than
* through b, so reff_ohm is no measure of the loss. Read ploss_mw (every pin, DC products removed) and
* rloss_ohm, the same power as a series resistance carrying a's current.
  let pin = v(pa)*i(via) + v(pb)*i(vib) + v(gb)*i(vigl) + v(vb)*i(vidr)
  let qp = integ(pin*w)
  let qa = integ(v(pa)*w)
  let qb = integ(i(via)*w)
  let qc = integ(v(pb)*w)
  let qd = integ(i(vib)*w)
  let qe = integ(v(gb)*w)
  let qf = integ(i(vigl)*w)
  let qg = integ(v(vb)*w)
  let qh = integ(i(vidr)*w)
  let pdc = (qa[ln]*qb[ln] + qc[ln]*qd[ln] + qe[ln]*qf[ln] + qg[ln]*qh[ln])/(nw*nw)
  let ploss = (qp[ln]/nw - pdc)*1e3
  echo "ploss_mw = $&ploss"
  let rloss = 2*ploss*1e-3/zden
  echo "rloss_ohm = $&rloss"
  let vamp = sqrt(vre*vre + vim*vim)
  echo "vab_amp_v = $&vamp"
end
.endc
.end
