* Bench iv: DC Id-Vd of the cascoded switch rb_core, and its drain capacitance against voltage
.include ../spice/rb_banks.spice

* SUPPLY AND GATES
* M1's gate at VDRV (1.62 V at the ss corners), drain bank off
vdrv vdrv 0 {vdd}
vg g 0 {vdd}
vd d 0 0 ac 1
vgd gd 0 0

* SWITCH AND CASCODE BIAS
xbias vdrv vcas 0 rb_bias
xcore d g vcas gd 0 rb_core

.control
set num_threads=1

* ID-VD
* The sweep runs to 3.01 V, because a measure at the last point of a sweep finds nothing.
dc vd 0 3.01 0.01
meas dc i_0v2 find i(vd) at=0.2
meas dc i_0v5 find i(vd) at=0.5
meas dc i_1v0 find i(vd) at=1.0
meas dc i_1v5 find i(vd) at=1.5
meas dc i_3v0 find i(vd) at=3.0
meas dc i_0v1 find i(vd) at=0.1

* currents in mA, on-resistance at 0.1 V
let id02 = -1000*i_0v2
let id05 = -1000*i_0v5
let id10 = -1000*i_1v0
let id15 = -1000*i_1v5
let id30 = -1000*i_3v0
let ron = 0.1/(-i_0v1)
echo "id_0v2_ma = $&id02"
echo "id_0v5_ma = $&id05"
echo "id_1v0_ma = $&id10"
echo "id_1v5_ma = $&id15"
set id15v = $&id15
echo "id_3v0_ma = $&id30"
echo "ron_ohm = $&ron"

* DRAIN CAPACITANCE
* switch off, small signal at 100 MHz
* Every ac run starts a new plot and hides the vectors of the last one, so each figure is echoed
* right after its own analysis and the 1.5-V current is kept in a variable.
alter vg dc=0
op
ac lin 1 1e8 1e8
let c0v = imag(-i(vd))/(2*pi*1e8)*1e12
echo "coss_0v_pf = $&c0v"

alter vd dc=1.5
ac lin 1 1e8 1e8
let c1v5 = imag(-i(vd))/(2*pi*1e8)*1e12
echo "coss_1v5_pf = $&c1v5"
* Class E at 2.4 GHz wants 106-183 mA/pF of saturation current over the drain capacitance at 1.5 V.
let ma_per_pf = $id15v/c1v5
echo "isat_per_coss_ma_pf = $&ma_per_pf"

alter vd dc=4.5
ac lin 1 1e8 1e8
let c4v5 = imag(-i(vd))/(2*pi*1e8)*1e12
echo "coss_4v5_pf = $&c4v5"
.endc
.end
