* rb_driver: tapered gate driver of M1, with enable and a stuck-high guard
.subckt rb_driver carrier en gsw vdrv vss

* gsw = carrier AND en: a NAND and three inversions, so en low holds the switch off at once.
* The NAND and inv1 are split into a p-branch (to inv2's pfets) and an n-branch (to inv2's nfets),
* so that the guard can release n3 with nothing in series with the signal path.

* NAND, P-BRANCH
* narrow carrier nfet on top, en nfet 3x below it: the carrier pin stays under 30 fF
xmn0pa n1p carrier s0p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad={1*4*0.29} as={1*4*0.29} pd={1*2*(4+0.29)} ps={1*2*(4+0.29)}
xmn0pb s0p en vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2
+ ad={1*6*0.29} as={2*6*0.29} pd={1*2*(6+0.29)} ps={2*2*(6+0.29)}
* 2.1x pfet balances the NAND's edges with the chain's
xmp0pa n1p carrier vdrv vdrv sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 nf=2
+ ad={1*4.2*0.29} as={2*4.2*0.29} pd={1*2*(4.2+0.29)} ps={2*2*(4.2+0.29)}
xmp0pb n1p en vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad={1*2*0.29} as={1*2*0.29} pd={1*2*(2+0.29)} ps={1*2*(2+0.29)}

* NAND, N-BRANCH
* 0.54x the p-branch, for inv1n's smaller load; enn carries the guard
xmn0na n1n carrier s0n vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 nf=1
+ ad={1*2.1*0.29} as={1*2.1*0.29} pd={1*2*(2.1+0.29)} ps={1*2*(2.1+0.29)}
xmn0nb s0n enn vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 nf=2
+ ad={1*3.2*0.29} as={2*3.2*0.29} pd={1*2*(3.2+0.29)} ps={2*2*(3.2+0.29)}
xmp0na n1n carrier vdrv vdrv sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 nf=1
+ ad={1*4.6*0.29} as={1*4.6*0.29} pd={1*2*(4.6+0.29)} ps={1*2*(4.6+0.29)}
xmp0nb n1n enn vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad={1*1*0.29} as={1*1*0.29} pd={1*2*(1+0.29)} ps={1*2*(1+0.29)}

* INV1
* p/n 1.75: its rise sits on the gsw-rise path
xmn1p n2p n1p vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=0.15 nf=4
+ ad={2*4.4*0.29} as={3*4.4*0.29} pd={2*2*(4.4+0.29)} ps={3*2*(4.4+0.29)}
xmp1p n2p n1p vdrv vdrv sky130_fd_pr__pfet_01v8 w=30.8 l=0.15 nf=7
+ ad={4*4.4*0.29} as={4*4.4*0.29} pd={4*2*(4.4+0.29)} ps={4*2*(4.4+0.29)}
* trial: inv1n's pfet cut from 19 to 12 um, so that the turn-on path lags and the duty falls
xmn1n n2n n1n vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=2
+ ad={1*4.8*0.29} as={2*4.8*0.29} pd={1*2*(4.8+0.29)} ps={2*2*(4.8+0.29)}
xmp1n n2n n1n vdrv vdrv sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3
+ ad={2*4*0.29} as={2*4*0.29} pd={2*2*(4+0.29)} ps={2*2*(4+0.29)}
* straps to inv2's fingers
cw_n2p n2p vss 6f
cw_n2n n2n vss 4f

* INV2
* 75 um n, 138 um p: fan-out about 3 into the last stage
xmn2r0 n3 n2n vss vss rb_driver_n2row
* trial: a second nfet row pulls n3 down for the faster turn-on
xmn2r1 n3 n2n vss vss rb_driver_n2row
xmp2r0 n3 n2p vdrv vdrv rb_driver_p2row
cw_n3 n3 vss 20f

* LAST STAGE
* 138 um n, 310 um p: fan-out about 1.8 into M1's 1.6 pF; edges 47-110 ps over the corners
* p/n set for a duty of 48.2-52.3% at tt, ss_cold, ss_hot, ff_hot (benches/driver.sp)
xmn3r0 gsw n3 vss vss rb_driver_n3row
xmp3r0 gsw n3 vdrv vdrv rb_driver_p3row
xmp3r1 gsw n3 vdrv vdrv rb_driver_p3row
xmp3r2 gsw n3 vdrv vdrv rb_driver_p3row
* trial: two more pfet rows (516 um) for a faster turn-on edge
xmp3r3 gsw n3 vdrv vdrv rb_driver_p3row
xmp3r4 gsw n3 vdrv vdrv rb_driver_p3row

* STUCK-HIGH GUARD
* gav = 2/3 of the carrier's average: 92k/184k res_high_po, 15 fF MIM, tau 1.0-1.9 ns
xrg1 carrier gav vss sky130_fd_pr__res_high_po_0p35 l=92
xrg2 gav vss vss sky130_fd_pr__res_high_po_0p35 l=184
xcg gav vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
* minimum-length detector, p/n 2.5: trips at 0.48-0.53 VDRV; a long channel would trip at 0.37 VDRV
xmpd okr gav vdrv vdrv sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 nf=1
+ ad={1*1.05*0.29} as={1*1.05*0.29} pd={1*2*(1.05+0.29)} ps={1*2*(1.05+0.29)}
xmnd okr gav vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad={1*0.42*0.29} as={1*0.42*0.29} pd={1*2*(0.42+0.29)} ps={1*2*(0.42+0.29)}
* trip and ok squared by two inverters
xmnt trip okr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad={1*1*0.29} as={1*1*0.29} pd={1*2*(1+0.29)} ps={1*2*(1+0.29)}
xmpt trip okr vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad={1*2*0.29} as={1*2*0.29} pd={1*2*(2+0.29)} ps={1*2*(2+0.29)}
xmno ok trip vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad={1*1*0.29} as={1*1*0.29} pd={1*2*(1+0.29)} ps={1*2*(1+0.29)}
xmpo ok trip vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad={1*2*0.29} as={1*2*0.29} pd={1*2*(2+0.29)} ps={1*2*(2+0.29)}
* enn = en AND ok
xmnea ena en sea vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad={1*1*0.29} as={1*1*0.29} pd={1*2*(1+0.29)} ps={1*2*(1+0.29)}
xmneb sea ok vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad={1*1*0.29} as={1*1*0.29} pd={1*2*(1+0.29)} ps={1*2*(1+0.29)}
xmpea ena en vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad={1*1*0.29} as={1*1*0.29} pd={1*2*(1+0.29)} ps={1*2*(1+0.29)}
xmpeb ena ok vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad={1*1*0.29} as={1*1*0.29} pd={1*2*(1+0.29)} ps={1*2*(1+0.29)}
xmnei enn ena vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad={1*1*0.29} as={1*1*0.29} pd={1*2*(1+0.29)} ps={1*2*(1+0.29)}
xmpei enn ena vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad={1*2*0.29} as={1*2*0.29} pd={1*2*(2+0.29)} ps={1*2*(2+0.29)}
* Tripped, n3 is lifted softly so that gsw ramps down over 2-4 ns: a fast turn-off with the choke
* charged would ring the drain past M2's 5.5-V limit. mpc pre-charges n3 while gsw is high and shuts
* itself off as gsw falls; the 7.9k resistor then sets the ramp against the last stage's Miller charge.
xmps sp ok vdrv vdrv sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad={1*4*0.29} as={2*4*0.29} pd={1*2*(4+0.29)} ps={2*2*(4+0.29)}
xmpc sp gsw n3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad={1*4*0.29} as={1*4*0.29} pd={1*2*(4+0.29)} ps={1*2*(4+0.29)}
xrs sp n3 vss sky130_fd_pr__res_high_po_0p35 l=7
.ends rb_driver

* Each unit is its own instance in its own tap ring, because the kit's model puts a fixed 50-ohm body
* network on every instance. Drains inside: splitting adds source strips only.

* inv2 nfet: 5 units of 15 um, 4 fingers
.subckt rb_driver_n2row d g s b
xu0 d g s b sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=4 ad={2*3.75*0.29} as={3*3.75*0.29} pd={2*2*(3.75+0.29)} ps={3*2*(3.75+0.29)}
xu1 d g s b sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=4 ad={2*3.75*0.29} as={3*3.75*0.29} pd={2*2*(3.75+0.29)} ps={3*2*(3.75+0.29)}
xu2 d g s b sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=4 ad={2*3.75*0.29} as={3*3.75*0.29} pd={2*2*(3.75+0.29)} ps={3*2*(3.75+0.29)}
xu3 d g s b sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=4 ad={2*3.75*0.29} as={3*3.75*0.29} pd={2*2*(3.75+0.29)} ps={3*2*(3.75+0.29)}
xu4 d g s b sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=4 ad={2*3.75*0.29} as={3*3.75*0.29} pd={2*2*(3.75+0.29)} ps={3*2*(3.75+0.29)}
.ends rb_driver_n2row

* inv2 pfet: 5 units of 27.6 um, 8 fingers
.subckt rb_driver_p2row d g s b
xu0 d g s b sky130_fd_pr__pfet_01v8 w=27.6 l=0.15 nf=8 ad={4*3.45*0.29} as={5*3.45*0.29} pd={4*2*(3.45+0.29)} ps={5*2*(3.45+0.29)}
xu1 d g s b sky130_fd_pr__pfet_01v8 w=27.6 l=0.15 nf=8 ad={4*3.45*0.29} as={5*3.45*0.29} pd={4*2*(3.45+0.29)} ps={5*2*(3.45+0.29)}
xu2 d g s b sky130_fd_pr__pfet_01v8 w=27.6 l=0.15 nf=8 ad={4*3.45*0.29} as={5*3.45*0.29} pd={4*2*(3.45+0.29)} ps={5*2*(3.45+0.29)}
xu3 d g s b sky130_fd_pr__pfet_01v8 w=27.6 l=0.15 nf=8 ad={4*3.45*0.29} as={5*3.45*0.29} pd={4*2*(3.45+0.29)} ps={5*2*(3.45+0.29)}
xu4 d g s b sky130_fd_pr__pfet_01v8 w=27.6 l=0.15 nf=8 ad={4*3.45*0.29} as={5*3.45*0.29} pd={4*2*(3.45+0.29)} ps={5*2*(3.45+0.29)}
.ends rb_driver_p2row

* last-stage nfet: 5 units of 27.6 um, 4 fingers
.subckt rb_driver_n3row d g s b
xu0 d g s b sky130_fd_pr__nfet_01v8 w=27.6 l=0.15 nf=4 ad={2*6.9*0.29} as={3*6.9*0.29} pd={2*2*(6.9+0.29)} ps={3*2*(6.9+0.29)}
xu1 d g s b sky130_fd_pr__nfet_01v8 w=27.6 l=0.15 nf=4 ad={2*6.9*0.29} as={3*6.9*0.29} pd={2*2*(6.9+0.29)} ps={3*2*(6.9+0.29)}
xu2 d g s b sky130_fd_pr__nfet_01v8 w=27.6 l=0.15 nf=4 ad={2*6.9*0.29} as={3*6.9*0.29} pd={2*2*(6.9+0.29)} ps={3*2*(6.9+0.29)}
xu3 d g s b sky130_fd_pr__nfet_01v8 w=27.6 l=0.15 nf=4 ad={2*6.9*0.29} as={3*6.9*0.29} pd={2*2*(6.9+0.29)} ps={3*2*(6.9+0.29)}
xu4 d g s b sky130_fd_pr__nfet_01v8 w=27.6 l=0.15 nf=4 ad={2*6.9*0.29} as={3*6.9*0.29} pd={2*2*(6.9+0.29)} ps={3*2*(6.9+0.29)}
.ends rb_driver_n3row

* last-stage pfet: 4 units of 25.8 um, 4 fingers
.subckt rb_driver_p3row d g s b
xu0 d g s b sky130_fd_pr__pfet_01v8 w=25.8 l=0.15 nf=4 ad={2*6.45*0.29} as={3*6.45*0.29} pd={2*2*(6.45+0.29)} ps={3*2*(6.45+0.29)}
xu1 d g s b sky130_fd_pr__pfet_01v8 w=25.8 l=0.15 nf=4 ad={2*6.45*0.29} as={3*6.45*0.29} pd={2*2*(6.45+0.29)} ps={3*2*(6.45+0.29)}
xu2 d g s b sky130_fd_pr__pfet_01v8 w=25.8 l=0.15 nf=4 ad={2*6.45*0.29} as={3*6.45*0.29} pd={2*2*(6.45+0.29)} ps={3*2*(6.45+0.29)}
xu3 d g s b sky130_fd_pr__pfet_01v8 w=25.8 l=0.15 nf=4 ad={2*6.45*0.29} as={3*6.45*0.29} pd={2*2*(6.45+0.29)} ps={3*2*(6.45+0.29)}
.ends rb_driver_p3row
