* rb_lbank: load-network band switch of Rose Band.
*
* Sits across C0, between the pads x and o of the series resonator
* (drain --L0-- x --C0-- o --Cm-- rf). gl = 0 (2.4 GHz band): the switches are off and the bank
* adds the series value of Cb and the off switches. gl = VDRV (1.95 GHz band): the switches are on
* and the bank adds Cb in series with their on-resistance. Cb's MIM side lb_c_w is sized by make sweep
* (spice/rb_banks.spice, whose header gives the bank's probed values).
*
* Size (second cut): the switches are 2000 um each, not the first cut's 9000 um. In the amplifier the
* bank is no two-terminal part: its inner nodes a and m swing with x, and their junctions to the
* p-wells, the p-well to deep-n-well and the deep-n-well to substrate junctions form a path to
* ground that a two-terminal bench does not see. With 9000-um switches that path took band 0 from
* 17.2 dBm (the same bank without its wells' junctions) to 14.1 dBm at tt, and no C0 recovered it
* (runs/trim_2g4_c0_9000um.csv; doc/failures.md). Smaller switches shrink the path at the price of the
* on-state resistance (about 1.9 ohm each) and of a larger off share k, which the stress rows judge.
*
* Structure: x - Cb (three MIMs in series) - a - M1 - m - M2 - o.
* Off-state share k = Cb/(Cb + Coff): the off bank keeps (1-k)*Cb, and the two switches in series
* take k of the x-o voltage, each about half of that (k is recorded in spice/rb_banks.spice).
*
* Bias, off state (gl = 0, glb = VDRV): every switch terminal (a, m and o) sits at VDRV through
* resistors from glb, while the gates are held at 0 V by gl and the p-wells at 0 V by their
* resistors to vss. So each off switch has Vgs = -VDRV, and each n+/p-well junction is reverse
* biased by VDRV. The gates float at RF behind 10 kohm and settle halfway between drain and source
* (Cgd = Cgs). (First cut, 9000-um switches, benches/lbank.sp: at 10 V across x-o a gate stayed
* 0.12 V below the lower of its drain and source at tt; the largest forward swing of any junction was
* 0.22 V at tt, 0.46 V at ss_cold. Bench pa prints the gate-source maximum for this cut.)
* On state (gl = VDRV, glb = 0): terminals at 0 V, gates at VDRV, p-wells at 0 V.
* o's DC level therefore follows glb (VDRV in the 2.4 GHz band, 0 V in the 1.95 GHz band); the
* pads x and o meet only capacitors outside the block (C0, Cm), so their DC level is free.
*
* Wells: each switch has its own isolated p-well in its own deep n-well. The p-wells float at RF
* (200 kohm to vss) and ride between their switch's drain and source. Each deep n-well is tied
* to VDRV through 200 kohm and held to vss by a 0.29 pF MIM, so it follows its p-well at RF about
* halfway: the p-well/deep-n-well and deep-n-well/substrate junctions then share the swing, and
* both stay reverse biased at 10 V across x-o.
*
* Layout intended (areas and perimeters below come from it): each switch is 20 units of
* nfet_g5v0d10v5, W 100 um in 10 fingers of 10 um, L 0.5 um, source/drain strips 0.29 um, each
* unit in its own p+ tap ring (unit pitch about 9.3 x 12 um, array 2 x 10 units); p-well about
* 88 x 30 um (2640 um2, perimeter 236 um); deep n-well 3 um beyond it on each side
* (94 x 36 um: 3384 um2, perimeter 260 um). The units are written out as rows of ten (subcircuit
* rb_lbank_row below) because the kit's model gives each device a fixed 50 ohm body network
* (rbodymod = 1): a single large device puts 50 ohm in series with all of its junction current
* (a trial with one 6000 um device per switch lost 15.6 mW in the off state at 9 V, against
* 1.6 mW as 60 units); tapped units give each unit its own.
*
* Ports: x, o (the pads across C0), gl (gate drive from rb_bankdrv: 0 or VDRV), vdrv, vss.
.subckt rb_lbank x o gl vdrv vss

* --- Cb: three MIMs in series, side lb_c_w (spice/rb_banks.spice, sized by make sweep from the change
* that the two bands' C0 need; 44 um gives 3.9 pF each, 1.30 pF together, the on-state value).
* Three, because the MIM is rated 0-5 V: at 6-7 V across x-o in the on state each takes under
* 2.5 V, and at 10 V in the off state each takes under 2 V.
xc1 x n1 sky130_fd_pr__cap_mim_m3_1 w={lb_c_w} l={lb_c_w}
xc2 n1 n2 sky130_fd_pr__cap_mim_m3_1 w={lb_c_w} l={lb_c_w}
xc3 n2 a sky130_fd_pr__cap_mim_m3_1 w={lb_c_w} l={lb_c_w}
* balancing resistors, 200 kohm across each MIM: set the DC of n1, n2 and share any DC evenly;
* at 2 GHz each MIM is about 20 ohm, so they take no RF current to speak of (under 0.1 mW)
xrb1 x n1 vss sky130_fd_pr__res_high_po_0p35 l=199.6
xrb2 n1 n2 vss sky130_fd_pr__res_high_po_0p35 l=199.6
xrb3 n2 a vss sky130_fd_pr__res_high_po_0p35 l=199.6

* --- glb = not gl: the terminal bias. n 8 / p 16 um so that the RF current of the o bias
* resistor (about 0.3 mA with o swinging 1.4 V) moves glb by well under 0.1 V.
xbn glb gl vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xbp glb gl vdrv vdrv sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* terminal bias resistors, sized for the settling after a band change against their RF loss:
* 50 kohm on a (a swings about 5 V: 0.25 mW), 33 kohm on m (about 2.2 V, but m carries the
* capacitance of both switches: 0.07 mW), a few kohm on o so that o's DC settles fast (o swings
* about 1.4 V: 0.2 mW)
xrsa a glb vss sky130_fd_pr__res_high_po_0p35 l=49.18
xrsm m glb vss sky130_fd_pr__res_high_po_0p35 l=32.13
xro o glb vss sky130_fd_pr__res_high_po_1p41 l=20.5

* --- M1 (a-m) and M2 (m-o): 2000 um each, as 2 rows of ten 100-um units.
* Coff about 0.33 fF/um with a floating gate: 2 x 2000 um in series make about 0.32 pF. On: about
* 1.9 ohm each at Vgs = VDRV (tt). See the header for why not larger.
xm1r0 a g1 m pw1 rb_lbank_row
xm1r1 a g1 m pw1 rb_lbank_row
xm2r0 m g2 o pw2 rb_lbank_row
xm2r1 m g2 o pw2 rb_lbank_row

* --- gates: 10 kohm from gl each, no hold capacitor. Gate capacitance 10-15 pF per switch (more
* while the channel forms and the terminals move), so R*C is 0.1-0.25 us; after a band change
* the gates are within 5% of VDRV of their new level in 0.6-0.8 us, the terminals a and m in
* 0.6-1.2 us (tt, ss_cold, ff_cold_lowdrv).
* A smaller resistor settles faster but burns the gate's RF swing: the off gate of M1 swings
* about 3.2 V, which costs V^2/2R: about 5 mW at 1 kohm, 0.5 mW at 10 kohm.
* No hold capacitor: with the terminals at VDRV and the gate at 0 V, a gate held to its source
* takes the whole drain swing on its other side. Tried (5 x Cgd, 15.5 pF, gate to source): at
* 10 V the gate rose 0.16 V above the drain (tt) and the off capacitance went from 0.68 to
* 0.77 pF, cutting the change from 0.62 to 0.54 pF.
xrg1 gl g1 vss sky130_fd_pr__res_high_po_1p41 l=42.1
xrg2 gl g2 vss sky130_fd_pr__res_high_po_1p41 l=42.1

* --- wells of M1 (pw1, dnw1) and M2 (pw2, dnw2)
* p-wells to 0 V through 200 kohm: DC only, free at RF
xrpw1 pw1 vss vss sky130_fd_pr__res_high_po_0p35 l=199.6
xrpw2 pw2 vss vss sky130_fd_pr__res_high_po_0p35 l=199.6
* junctions from the intended layout (see the header; copies of the kit's cards, see the end)
xdpw1 pw1 dnw1 rb_lbank_pw2dn area=2640 perim=236
xdpw2 pw2 dnw2 rb_lbank_pw2dn area=2640 perim=236
xdsub1 vss dnw1 rb_lbank_ps2dn area=3384 perim=260
xdsub2 vss dnw2 rb_lbank_ps2dn area=3384 perim=260
* deep n-wells to VDRV through 200 kohm, and a MIM to vss each, scaled with the well (1.2 pF for the
* first cut's 10900-um2 well, 0.29 pF here): the deep n-well then follows about half of its p-well's
* swing
xrdn1 dnw1 vdrv vss sky130_fd_pr__res_high_po_0p35 l=199.6
xrdn2 dnw2 vdrv vss sky130_fd_pr__res_high_po_0p35 l=199.6
xcdn1 dnw1 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcdn2 dnw2 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends rb_lbank

* rb_lbank_row: one row of ten switch units, each nfet_g5v0d10v5 W 100 um (10 fingers of
* 10 um), L 0.5 um (the device's minimum: least Ron per Coff), in its own p+ tap ring.
* Per unit: 5 inner drain strips and 6 source strips of 0.29 x 10 um.
.subckt rb_lbank_row d g s b
xu0 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xu1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xu2 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xu3 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xu4 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xu5 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xu6 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xu7 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xu8 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xu9 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
.ends rb_lbank_row

* rb_lbank_pw2dn, rb_lbank_ps2dn: the kit's p-well/deep-n-well and substrate/deep-n-well junction
* cards (sky130_fd_pr__model__parasitic__diode_pw2dn and _ps2dn of the kit's continuous models,
* models_diodes.spice, Copyright 2020 The SkyWater PDK Authors, Apache License 2.0), copied with
* the same parameters and the same corner switches, less the series resistance rs. Why: with area
* in um2 the kit's rs = 900e-12 becomes about 1e-13 ohm, a conductance near 1e13 S inside the
* diode; in ngspice-45 transient that leaves the currents of every branch next to it with mA of
* rounding noise, runs take 30x longer, and power figures come out wrong (a 10-V off-state run
* read 4.8 mW of loss with the kit's cards and 1.5 mW with these; junction voltages agree within
* 30 mV). Dropping a 1e-13 ohm resistor changes nothing else. The unused ikr = 0 is left out too.
.subckt rb_lbank_pw2dn a c area=1 perim=1
d0 a c rb_lbank_pw2dn_d area={area} pj={perim}
.model rb_lbank_pw2dn_d d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 trs=0 eg=1.17 xti=3.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110
.ends rb_lbank_pw2dn

.subckt rb_lbank_ps2dn a c area=1 perim=1
d0 a c rb_lbank_ps2dn_d area={area} pj={perim}
.model rb_lbank_ps2dn_d d level=3 tlevc=1 area=1e12
+ cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348
+ cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-017 jsw=8.1115e-016 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=0.00106 trs=0 eg=1.17 xti=1.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110
.ends rb_lbank_ps2dn
