* Rose Band bench bankdrv: band-pin steps into rb_bankdrv, loaded by rb_core and rb_lbank as in rb_top
.include ../spice/rb_banks.spice

* SUPPLIES
vdrv vdrv 0 {vdd}
vpa vpa 0 {vpa}

* BAND PIN
* up at 5 ns, down at 30 ns, through 1k as in bench pa
vpin pin 0 pulse(0 {vdd} 5n 25p 25p 25n 60n)
rpin pin bank 1k

xbdrv bank gd gl vdrv 0 rb_bankdrv

* LOADS
* The switch is off with its drain at VPA (the choke's DC); the load bank sits across C0 from the
* drain to x. Pad and trunk capacitances as in rb_top.
vgsw gsw 0 0
xbias vdrv vcas 0 rb_bias
xcore vpa gsw vcas gd 0 rb_core
xlb vpa x gl vdrv 0 rb_lbank
cc0 vpa x {rb_c0}
cwx x 0 120f
cwgd gd 0 20f
cwgl gl 0 20f

.csparam vdd_c = {vdd}
.save v(pin) v(bank) v(gd) v(gl)
.options reltol=1e-4
.tran 5p 55n

.control
set num_threads=1
run
let v10 = 0.1*vdd_c
let v50 = 0.5*vdd_c
let v90 = 0.9*vdd_c

* LEVELS
foreach out gd gl
  meas tran lo0 find v($out) at=4.9n
  meas tran hi find v($out) at=29.9n
  meas tran lo1 find v($out) at=54.9n
  let r_hi = hi/vdd_c
  let r_lo = max(lo0, lo1)/vdd_c
  echo high_share_$out = $&r_hi
  echo low_share_$out = $&r_lo
end

* DELAYS
* from the pin's 50% to the output's 50% and to its 90% (10% falling)
meas tran tpr when v(bank)=$&v50 rise=1
meas tran tpf when v(bank)=$&v50 fall=1
foreach out gd gl
  meas tran tr50 when v($out)=$&v50 rise=1
  meas tran tr90 when v($out)=$&v90 rise=1
  meas tran tf50 when v($out)=$&v50 fall=1
  meas tran tf10 when v($out)=$&v10 fall=1
  let r_a = (tr50 - tpr)*1e9
  let r_b = (tr90 - tpr)*1e9
  let r_c = (tf50 - tpf)*1e9
  let r_d = (tf10 - tpf)*1e9
  echo delay_$out = $&r_a
  echo delay90_$out = $&r_b
  echo delayf_$out = $&r_c
  echo delayf10_$out = $&r_d
end
.endc
.end
