* rb_network: lumped choke, series C0-L0, L-match to 50 ohm (off-core parts, Q 20 at the band) and the VPA supply

* L-MATCH
* low-pass, 50 ohm to 7 ohm at 2.4 GHz: Q 2.48, shunt C 20.2 ohm at rf, series L 17.4 ohm at o.
* At 1.95 GHz it presents 9.9 - j5.8 ohm, where a high-pass section gave 5.45 - j7.0 and cost band 1
* 11 points of efficiency (runs/attempts/band1_network).
.param rb_lms = 1.373n
.param rb_cms = 2.1p

* MATCH BANK
* The fixed shunt above plus the bank's on-state C makes 3.28 pF at 2.4 GHz. With the switch off, the
* MIM in series with the switch's Coff leaves 2.8 pF at 1.95 GHz (small-signal at tt, bank_ac.tcl).
.param mb_side = 24.2

* 20-pF DC block, its 3.3 ohm at 2.4 GHz taken up by the series L: without it x sits at 0 V through the
* load, and the off load bank loses its Vgs of -VDRV
.param rb_cdc = 20p

* RESONATOR
* L0 for a loaded Q of 4.9 at 2.4 GHz with the losses of L0 and the match's L counted (ql_loaded of bench pa)
.param rb_l0 = 3.49n

* VPA SUPPLY
* bond wire to the supply pad, and the on-chip decoupling's strap (rb_vpadc below)
.param rb_bond_l = 1n
.param rb_bond_r = 0.1
.param rb_dc_esl = 30p

* CHOKE
* finite DC feed, H = L0/Lc from spice/rb_banks.spice. The decoupling's strap inductance is in the
* choke's return at the carrier, so it counts as part of Lc.
.param rb_lc = {rb_l0/rb_h - rb_dc_esl}

* Each inductor's series resistance is w*L/20 at the band, at DC and at every harmonic alike, so the
* choke's DC loss is counted too. C0 comes from spice/rb_banks.spice.
.subckt rb_network vpa drain x o rf vss fb=2.4e9
rbond vpa nbond {rb_bond_r}
lbond nbond vpad {rb_bond_l}
xdc vpad vss rb_vpadc
lc vpad nlc {rb_lc}
rlc nlc drain {2*3.14159265*fb*rb_lc/20}
c0 drain x {rb_c0}
l0 x nl0 {rb_l0}
rl0 nl0 o {2*3.14159265*fb*rb_l0/20}
lms o nlms {rb_lms}
rlms nlms ndc {2*3.14159265*fb*rb_lms/20}
cdc ndc rf {rb_cdc}
cms rf vss {rb_cms}
.ends rb_network

* rb_vpadc: VPA decoupling on chip, at the choke's supply end
.subckt rb_vpadc vpad vss

* STRAP
* pad to the array on the top metals
rstrap vpad nstrap 20m
lstrap nstrap vdc {rb_dc_esl}

* ARRAY
* 200 pF as 110 units of 30 x 30 um, the largest the kit's generator draws
xc1 vdc vss rb_vpadc_row
xc2 vdc vss rb_vpadc_row
xc3 vdc vss rb_vpadc_row
xc4 vdc vss rb_vpadc_row
xc5 vdc vss rb_vpadc_row
xc6 vdc vss rb_vpadc_row
xc7 vdc vss rb_vpadc_row
xc8 vdc vss rb_vpadc_row
xc9 vdc vss rb_vpadc_row
xc10 vdc vss rb_vpadc_row
xc11 vdc vss rb_vpadc_row

* DAMPING
* The bond wire and the array ring near 350 MHz for longer than the bench runs. 2 ohm with 600 pF
* damps the tank and leaves the carrier to the array.
xrd vpad ndamp sky130_fd_pr__res_generic_po w=50 l=2
xd1 ndamp vss rb_vpadc_row
xd2 ndamp vss rb_vpadc_row
xd3 ndamp vss rb_vpadc_row
xd4 ndamp vss rb_vpadc_row
xd5 ndamp vss rb_vpadc_row
xd6 ndamp vss rb_vpadc_row
xd7 ndamp vss rb_vpadc_row
xd8 ndamp vss rb_vpadc_row
xd9 ndamp vss rb_vpadc_row
xd10 ndamp vss rb_vpadc_row
xd11 ndamp vss rb_vpadc_row
xd12 ndamp vss rb_vpadc_row
xd13 ndamp vss rb_vpadc_row
xd14 ndamp vss rb_vpadc_row
xd15 ndamp vss rb_vpadc_row
xd16 ndamp vss rb_vpadc_row
xd17 ndamp vss rb_vpadc_row
xd18 ndamp vss rb_vpadc_row
xd19 ndamp vss rb_vpadc_row
xd20 ndamp vss rb_vpadc_row
xd21 ndamp vss rb_vpadc_row
xd22 ndamp vss rb_vpadc_row
xd23 ndamp vss rb_vpadc_row
xd24 ndamp vss rb_vpadc_row
xd25 ndamp vss rb_vpadc_row
xd26 ndamp vss rb_vpadc_row
xd27 ndamp vss rb_vpadc_row
xd28 ndamp vss rb_vpadc_row
xd29 ndamp vss rb_vpadc_row
xd30 ndamp vss rb_vpadc_row
xd31 ndamp vss rb_vpadc_row
xd32 ndamp vss rb_vpadc_row
xd33 ndamp vss rb_vpadc_row
.ends rb_vpadc

* ten 30-um MIM units in parallel
.subckt rb_vpadc_row a b
xu0 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xu1 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xu2 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xu3 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xu4 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xu5 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xu6 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xu7 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xu8 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xu9 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends rb_vpadc_row

* MATCH BANK ON RF
* The bank hangs on the bench's rf node and takes rb_top's gd and the driver supply by name, so that no
* port list changes for the trial.
xmbank rf xtop.gd vdrv 0 rb_mbank

* rb_mbank: switched shunt C at rf, switch on in the 2.4 GHz band
.subckt rb_mbank rf gd vdrv vss

* MIM
* one unit: rf peaks under 3 V, against the 5-V rating
xcm rf d sky130_fd_pr__cap_mim_m3_1 w={mb_side} l={mb_side}

* SWITCH
* 24 units of 100 um
xsw0 d g vss vss rb_mbank_row
xsw1 d g vss vss rb_mbank_row
xsw2 d g vss vss rb_mbank_row
xsw3 d g vss vss rb_mbank_row
* 91k holds d at 0 V when off
xrh d vss vss sky130_fd_pr__res_high_po_0p35 l=100

* GATE
* inverter of gd from VDRV: the gate sits at VDRV in band 0 and 0 V in band 1
* The off switch's Cgd returns its RF through the n-side, so it takes 8 um for each 100-um unit: at
* 16 um for 1200 um the bank's off-state series resistance was 7.8 ohm against 0.9 ohm with an ideal gate.
xn g gd vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=48 ad=27.84 as=29.00 pd=205.92 ps=214.50
xp g gd vdrv vdrv sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
.ends rb_mbank

* switch row: six units of 100 um, each in its own tap ring as the drain bank's
.subckt rb_mbank_row d g s b
xu0 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad={3*20*0.6} as={3*20*0.6} pd={3*2*(20+0.6)} ps={3*2*(20+0.6)}
xu1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad={3*20*0.6} as={3*20*0.6} pd={3*2*(20+0.6)} ps={3*2*(20+0.6)}
xu2 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad={3*20*0.6} as={3*20*0.6} pd={3*2*(20+0.6)} ps={3*2*(20+0.6)}
xu3 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad={3*20*0.6} as={3*20*0.6} pd={3*2*(20+0.6)} ps={3*2*(20+0.6)}
xu4 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad={3*20*0.6} as={3*20*0.6} pd={3*2*(20+0.6)} ps={3*2*(20+0.6)}
xu5 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad={3*20*0.6} as={3*20*0.6} pd={3*2*(20+0.6)} ps={3*2*(20+0.6)}
.ends rb_mbank_row
