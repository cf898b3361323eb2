* Rose Band bench core: drawn switch core in the amplifier's own output network, from power-down

.include ../spice/rb_network.spice
.include ../spice/rb_banks.spice
.include ../spice/rb_lbank.spice
.include ../spice/rb_bias.spice

.param fc = {band > 0.5 ? 1.95e9 : 2.4e9}
.param tp = {1/fc}
.param ton = 1n
.param tedge = 50p
.param tstop = {ton + 20*tp}

* SUPPLIES
vdrv vdrv 0 {vdd}
vpa vpa 0 {vpa}

* GATE DRIVE
* The driver's last stage as a square wave behind its output resistance; low until ton.
vgate gdrv 0 pulse(0 {vdd} {ton} {tedge} {tedge} {tp/2-tedge} {tp})
rgate gdrv gsw 3

* CASCODE BIAS AND BAND SELECT
xbias vdrv vcas 0 rb_bias
* both band gates from the band level behind about rb_bankdrv's output resistance
vband band_level 0 {band*vdd}
rgd band_level gd 30
rgl band_level gl 30

* CORE AND OUTPUT NETWORK
xcore drain gsw vcas gd 0 rb_core
xnet vpa drain x o rf 0 rb_network fb={fc}
xlb drain x gl vdrv 0 rb_lbank
rload rf 0 50

.options method=gear reltol=1e-4
.save v(drain) v(vcas) v(gd) v(xcore.db)
.tran 0.5p {tstop} 0 1p

.control
set num_threads=1
run
let vdg_m2 = v(drain) - v(vcas)
let vdg_db = abs(v(xcore.db) - v(gd))
let peak_m2 = vecmax(vdg_m2)
let peak_db = vecmax(vdg_db)
let vdg_thick_v = peak_m2
if peak_db > peak_m2
  let vdg_thick_v = peak_db
end
echo "vdg_thick_v = $&vdg_thick_v"
.endc

.end
