* Bench iv: DC Id-Vd of the cascoded switch rb_core, and its drain capacitance against voltage
*
* M1's gate at VDRV (the corner's vdd: 1.62 V at the ss corners), the cascode gate from rb_bias, the
* drain bank off (gd low). Prints the switch current at drain voltages 0.2, 0.5, 1.0, 1.5 and 3 V, the
* on-resistance at 0.1 V, and (switch off) the drain capacitance at 0, 1.5 and 4.5 V, the class-E shunt
* capacitance of the technique, Cj0/(1+v/Vbi)^m, of which M2's drain junction is the most.
.include ../spice/rb_banks.spice
vdrv vdrv 0 {vdd}
vg g 0 {vdd}
vd d 0 0 ac 1
vgd gd 0 0
xbias vdrv vcas 0 rb_bias
xcore d g vcas gd 0 rb_core
.control
set num_threads=1
dc vd 0 3.01 0.01
meas dc i_0v2 find i(vd) at=0.2
meas dc i_0v5 find i(vd) at=0.5
meas dc i_1v0 find i(vd) at=1.0
meas dc i_1v5 find i(vd) at=1.5
meas dc i_3v0 find i(vd) at=3.0
meas dc i_0v1 find i(vd) at=0.1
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
* switch off: drain capacitance from a small-signal run at 100 MHz
alter vg dc=0
op
ac lin 1 1e8 1e8
let c0v = imag(-i(vd))/(2*pi*1e8)*1e12
echo "coss_0v_pf = $&c0v"
alter vd dc=1.5
ac lin 1 1e8 1e8
let c1v5 = imag(-i(vd))/(2*pi*1e8)*1e12
echo "coss_1v5_pf = $&c1v5"
* saturation current over the drain capacitance at 1.5 V, against 106-183 mA/pF for class E at 2.4 GHz
let ma_per_pf = $id15v/c1v5
echo "isat_per_coss_ma_pf = $&ma_per_pf"
alter vd dc=4.5
ac lin 1 1e8 1e8
let c4v5 = imag(-i(vd))/(2*pi*1e8)*1e12
echo "coss_4v5_pf = $&c4v5"
.endc
.end
