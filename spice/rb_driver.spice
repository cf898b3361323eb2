* rb_driver: tapered CMOS gate driver of the class-E switch M1, with enable and a stuck-high guard.
*
* Ports: carrier  0..VDRV square wave (2.4 or 1.95 GHz) from a 50-ohm source; input under 30 fF
*        en       enable, active high (0..VDRV, from a pin through a source resistance)
*        gsw      gate of the switch M1 (nfet_01v8, 1200 um; 1.68 pF with its trunk)
*        vdrv     driver supply, 1.62-1.98 V
*        vss      ground
*
* Chain (4 stages): NAND(carrier, en) -> inv1 -> inv2 -> inv3 -> gsw. NAND plus an odd number (3) of
* inversions: gsw = carrier AND en, so en low holds the switch OFF at once.
* The NAND and inv1 are built as two proportional halves, a p-branch (n1p, n2p) that drives the gates of
* inv2's pfets and an n-branch (n1n, n2n) that drives the gates of inv2's nfets. In normal running both
* branches carry the same signal at the same time (each half is sized to its own load). The split lets
* the guard release n3 without any device in series in the signal path.
* Duty balance: gsw's rising edge passes a pull-down in the NAND and inv2 and a pull-up in inv1 and inv3;
* its falling edge passes the opposite ones. Sizes set so that both paths hold about the same pfet and
* nfet delay; the p/n strength ratio then moves both paths alike over the corners.
* The taper is bound by the 30-fF input (19 um of gate on the carrier), the 1.7-pF load (M1 and its
* trunk) and four stages: fan-outs about 4, 4.5, 3 and 1.1 (M1 over the last stage's gate; the last
* stage is sized for the edges of gsw, and its own drains add a third to gsw's capacitance). Edges under
* 40 ps would need a larger last stage, which the earlier stages can't drive at ss_hot, 2.4 GHz: with the
* last stage at 1250 um, inv2 at 470 um and inv1, NAND up by 1.2-1.4 and 1.05-1.12, tt reaches 39.7/38.6
* ps for 39 mW (+4 mW), the ss corners stay at 49-52 ps, and the duty spreads out of 50 +- 3% (53.3-54.4%
* at ss_cold, 46.9-47.4% at ss_hot) or the input passes 30 fF at ff_hot.
*
* Stuck-high guard: gav = 2/3 of the carrier's average (res_high_po divider 92k/184k, MIM 15 fF,
* tau 1.0-1.9 ns over the corners). A minimum-length inverter with a balanced threshold (0.48-0.53
* VDRV over the corners) trips when gav passes it, i.e. when the carrier's average passes 0.72-0.80
* VDRV; in normal running gav sits near VDRV/3. Tripped (ok low): the n-branch is disabled through enn
* (inv2's nfet off) and, with the carrier high, inv2's pfet is off too, so n3 is released; a soft
* pull-up then lifts n3: first quickly through mpc while gsw is still high (mpc's gate is gsw, so it
* shuts itself off as gsw starts to fall), then through a 7.9-kohm res_high_po whose current, against
* the last stage's Miller capacitance, sets a gsw ramp (10-90%) of 2.1-4.1 ns over the corners.
* Nothing of it is in series with the signal path; in normal running it adds only a few fF on n3.
* Supply current once settled in the tripped state: 0.04-60 uA over the corners (leakage; most at
* ff_hot).
*
* ad/as/pd/ps from the intended finger layout: source/drain strips 0.29 um long (contacted, L 0.15),
* shared between fingers; for nf fingers of width wf: even nf -> nf/2 drain and nf/2+1 source strips,
* odd nf -> (nf+1)/2 each; area strips*wf*0.29, perimeter strips*2*(wf+0.29).
* Devices wider than 60 um are tapped units of 25-46 um, each its own instance with its own strips (the
* row subcircuits below): each unit sits in its own tap ring, and the kit's models put a fixed 50-ohm
* body network (rbodymod 1) on every instance whatever its width, so one wide instance would put about
* 100 ohm in series with the whole drain junction of the device, which such a layout doesn't have.
* Units have an even finger count with the drains inside (nf/2 drain strips), so splitting adds source
* strips only and the drain capacitance stays that of the shared-strip device.
*
.subckt rb_driver carrier en gsw vdrv vss

* ---- Stage 0: NAND(carrier, en), p-branch half (load: inv1p, 48 um of gate) ----
* carrier nfet on top of the stack (the late input nearest the output); en nfet 3x wide at the bottom,
* so the stack is nearly one device and the carrier sees little gate for the drive.
xmn0pa n1p carrier s0p vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad={1*4*0.29} as={1*4*0.29} pd={1*2*(4+0.29)} ps={1*2*(4+0.29)}
xmn0pb s0p en vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2
+ ad={1*6*0.29} as={2*6*0.29} pd={1*2*(6+0.29)} ps={2*2*(6+0.29)}
* carrier pfet 2.1x the carrier nfet: NAND rise and fall in balance with the rest of the chain
xmp0pa n1p carrier vdrv vdrv sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 nf=2
+ ad={1*4.2*0.29} as={2*4.2*0.29} pd={1*2*(4.2+0.29)} ps={2*2*(4.2+0.29)}
* en pfet: holds n1p high when en is low (static path; with it gsw is low 0.25-0.35 ns after en falls)
xmp0pb n1p en vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad={1*2*0.29} as={1*2*0.29} pd={1*2*(2+0.29)} ps={1*2*(2+0.29)}

* ---- Stage 0: NAND(carrier, enn), n-branch half (load: inv1n, 29 um), 0.54x the p-branch ----
xmn0na n1n carrier s0n vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 nf=1
+ ad={1*2.1*0.29} as={1*2.1*0.29} pd={1*2*(2.1+0.29)} ps={1*2*(2.1+0.29)}
xmn0nb s0n enn vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 nf=2
+ ad={1*3.2*0.29} as={2*3.2*0.29} pd={1*2*(3.2+0.29)} ps={2*2*(3.2+0.29)}
xmp0na n1n carrier vdrv vdrv sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 nf=1
+ ad={1*4.6*0.29} as={1*4.6*0.29} pd={1*2*(4.6+0.29)} ps={1*2*(4.6+0.29)}
xmp0nb n1n enn vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad={1*1*0.29} as={1*1*0.29} pd={1*2*(1+0.29)} ps={1*2*(1+0.29)}

* ---- Stage 1: inv1p drives the gates of inv2's pfets (230 um); fan-out about 4.7 ----
* p/n 1.75 (not 2.6): its rise is on the gsw-rise path, which holds the NAND's fast pull-down
xmn1p n2p n1p vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=0.15 nf=4
+ ad={2*4.4*0.29} as={3*4.4*0.29} pd={2*2*(4.4+0.29)} ps={3*2*(4.4+0.29)}
xmp1p n2p n1p vdrv vdrv sky130_fd_pr__pfet_01v8 w=30.8 l=0.15 nf=7
+ ad={4*4.4*0.29} as={4*4.4*0.29} pd={4*2*(4.4+0.29)} ps={4*2*(4.4+0.29)}
* ---- Stage 1: inv1n drives the gates of inv2's nfets (125 um): about 0.6x inv1p ----
* its pfet a little stronger than the 0.54 scale: n2n must rise with n2p at ss_hot, 2.4 GHz (a late
* n2n delays n3's fall and gsw's rise, and the duty there dropped to 46.7%)
xmn1n n2n n1n vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=2
+ ad={1*4.8*0.29} as={2*4.8*0.29} pd={1*2*(4.8+0.29)} ps={2*2*(4.8+0.29)}
xmp1n n2n n1n vdrv vdrv sky130_fd_pr__pfet_01v8 w=19 l=0.15 nf=5
+ ad={3*3.8*0.29} as={3*3.8*0.29} pd={3*2*(3.8+0.29)} ps={3*2*(3.8+0.29)}
* estimated wire loads: the n2p and n2n straps to inv2's 60 fingers in 10 units (about 40 um each)
cw_n2p n2p vss 6f
cw_n2n n2n vss 4f

* ---- Stage 2: inv2 drives the last stage (1090 um, about 1.6 pF); fan-out about 3 ----
* nfet 125 um: n3's fall (gsw rise, the pfet-limited edge) kept sharp; pfet 230 um for n3's rise
* nfet: 5 units of 25 um (rb_driver_n2row); pfet: 5 units of 46 um (rb_driver_p2row)
xmn2r0 n3 n2n vss vss rb_driver_n2row
xmp2r0 n3 n2p vdrv vdrv rb_driver_p2row
* estimated wire load: the n3 trunk along the last stage's 25 units, 100 gate fingers (about 100 um)
cw_n3 n3 vss 20f

* ---- Stage 3: last stage into gsw (M1 1.68 pF with the trunk); fan-out about 1.1 ----
* 10.75- and 11.5-um fingers, about those of M1 (short poly per finger). pfet 860 um as 20 units of 43 um
* (4 rows of rb_driver_p3row): gsw rise 44.5 ps at tt (pfet-limited; 46.9 ps as one instance);
* nfet 230 um as 5 units of 46 um (rb_driver_n3row): gsw fall 41.8 ps at tt, and n3's rise reaches it
* early enough to hold the duty at 51.3%.
* Larger devices load n3 beyond what inv2 and inv1 can swing at ss_hot, 2.4 GHz (see the header).
xmn3r0 gsw n3 vss vss rb_driver_n3row
xmp3r0 gsw n3 vdrv vdrv rb_driver_p3row
xmp3r1 gsw n3 vdrv vdrv rb_driver_p3row
xmp3r2 gsw n3 vdrv vdrv rb_driver_p3row
xmp3r3 gsw n3 vdrv vdrv rb_driver_p3row

* ---- Stuck-high guard ----
* gav = carrier * 184k/(92k+184k) averaged: res_high_po 0.35 um (325 ohm/sq), 92 um and 184 um long
* (92 and 184 kohm at tt); the carrier source sees 6 uA and a few fF of poly. MIM 2.7 x 2.7 um
* (15 fF) with the poly's and the detector's capacitance: tau = 61 kohm * 24 fF = 1.4 ns at tt (1.0 at
* ff_cold_lowdrv, 1.9 at ss_hot). Ripple on gav 60-150 mV peak to peak, within the trip margin.
xrg1 carrier gav vss sky130_fd_pr__res_high_po_0p35 l=92
xrg2 gav vss vss sky130_fd_pr__res_high_po_0p35 l=184
xcg gav vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
* detector: minimum-length inverter, p/n 2.5 so its threshold sits at 0.48-0.53 VDRV over the corners
* (long channels would pull it to 0.37 VDRV, under the normal level); small devices: a few uA at most
* with gav at VDRV/3 (normal) or 2/3 VDRV (tripped)
xmpd okr gav vdrv vdrv sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 nf=1
+ ad={1*1.05*0.29} as={1*1.05*0.29} pd={1*2*(1.05+0.29)} ps={1*2*(1.05+0.29)}
xmnd okr gav vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad={1*0.42*0.29} as={1*0.42*0.29} pd={1*2*(0.42+0.29)} ps={1*2*(0.42+0.29)}
* trip = not okr, ok = not trip: two small inverters square the slow detector output
xmnt trip okr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad={1*1*0.29} as={1*1*0.29} pd={1*2*(1+0.29)} ps={1*2*(1+0.29)}
xmpt trip okr vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad={1*2*0.29} as={1*2*0.29} pd={1*2*(2+0.29)} ps={1*2*(2+0.29)}
xmno ok trip vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad={1*1*0.29} as={1*1*0.29} pd={1*2*(1+0.29)} ps={1*2*(1+0.29)}
xmpo ok trip vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad={1*2*0.29} as={1*2*0.29} pd={1*2*(2+0.29)} ps={1*2*(2+0.29)}
* enn = en AND ok: NAND (ena) and inverter, minimum sizes (static signals)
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
* soft pull-up of n3, on only while tripped (ok low). mps 8 um: passes the pre-charge current
* (about 1 mA at tt) without starving it.
xmps sp ok vdrv vdrv sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad={1*4*0.29} as={2*4*0.29} pd={1*2*(4+0.29)} ps={2*2*(4+0.29)}
* fast pre-charge: nfet with its gate on gsw charges n3 (2 pF) at about 1 mA while gsw is high and
* turns itself off as gsw falls below n3 + Vth, i.e. once the last stage starts to pull gsw down
xmpc sp gsw n3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad={1*4*0.29} as={1*4*0.29} pd={1*2*(4+0.29)} ps={1*2*(4+0.29)}
* ramp resistor: res_high_po 0.35 x 7 um, 7.9 kohm at tt; (VDRV - 0.8 V)/R into the last stage's
* Miller capacitance sets the gsw ramp (10-90%): 2.7 ns at tt, 2.1-4.1 ns over the corners. The same
* R and n3's 2 pF set the tail: n3 reaches VDRV, and the supply current its leakage, about 60 ns later.
xrs sp n3 vss sky130_fd_pr__res_high_po_0p35 l=7

.ends rb_driver

* rb_driver_n2row: inv2's nfet, 5 units of nfet_01v8 25 um (4 fingers of 6.25 um), 2 drain and 3 source
* strips of 6.25 x 0.29 um per unit.
.subckt rb_driver_n2row d g s b
xu0 d g s b sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=4 ad={2*6.25*0.29} as={3*6.25*0.29} pd={2*2*(6.25+0.29)} ps={3*2*(6.25+0.29)}
xu1 d g s b sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=4 ad={2*6.25*0.29} as={3*6.25*0.29} pd={2*2*(6.25+0.29)} ps={3*2*(6.25+0.29)}
xu2 d g s b sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=4 ad={2*6.25*0.29} as={3*6.25*0.29} pd={2*2*(6.25+0.29)} ps={3*2*(6.25+0.29)}
xu3 d g s b sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=4 ad={2*6.25*0.29} as={3*6.25*0.29} pd={2*2*(6.25+0.29)} ps={3*2*(6.25+0.29)}
xu4 d g s b sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=4 ad={2*6.25*0.29} as={3*6.25*0.29} pd={2*2*(6.25+0.29)} ps={3*2*(6.25+0.29)}
.ends rb_driver_n2row

* rb_driver_p2row: inv2's pfet, 5 units of pfet_01v8 46 um (8 fingers of 5.75 um), 4 drain and 5 source
* strips of 5.75 x 0.29 um per unit.
.subckt rb_driver_p2row d g s b
xu0 d g s b sky130_fd_pr__pfet_01v8 w=46 l=0.15 nf=8 ad={4*5.75*0.29} as={5*5.75*0.29} pd={4*2*(5.75+0.29)} ps={5*2*(5.75+0.29)}
xu1 d g s b sky130_fd_pr__pfet_01v8 w=46 l=0.15 nf=8 ad={4*5.75*0.29} as={5*5.75*0.29} pd={4*2*(5.75+0.29)} ps={5*2*(5.75+0.29)}
xu2 d g s b sky130_fd_pr__pfet_01v8 w=46 l=0.15 nf=8 ad={4*5.75*0.29} as={5*5.75*0.29} pd={4*2*(5.75+0.29)} ps={5*2*(5.75+0.29)}
xu3 d g s b sky130_fd_pr__pfet_01v8 w=46 l=0.15 nf=8 ad={4*5.75*0.29} as={5*5.75*0.29} pd={4*2*(5.75+0.29)} ps={5*2*(5.75+0.29)}
xu4 d g s b sky130_fd_pr__pfet_01v8 w=46 l=0.15 nf=8 ad={4*5.75*0.29} as={5*5.75*0.29} pd={4*2*(5.75+0.29)} ps={5*2*(5.75+0.29)}
.ends rb_driver_p2row

* rb_driver_n3row: the last stage's nfet, 5 units of nfet_01v8 46 um (4 fingers of 11.5 um), 2 drain and
* 3 source strips of 11.5 x 0.29 um per unit.
.subckt rb_driver_n3row d g s b
xu0 d g s b sky130_fd_pr__nfet_01v8 w=46 l=0.15 nf=4 ad={2*11.5*0.29} as={3*11.5*0.29} pd={2*2*(11.5+0.29)} ps={3*2*(11.5+0.29)}
xu1 d g s b sky130_fd_pr__nfet_01v8 w=46 l=0.15 nf=4 ad={2*11.5*0.29} as={3*11.5*0.29} pd={2*2*(11.5+0.29)} ps={3*2*(11.5+0.29)}
xu2 d g s b sky130_fd_pr__nfet_01v8 w=46 l=0.15 nf=4 ad={2*11.5*0.29} as={3*11.5*0.29} pd={2*2*(11.5+0.29)} ps={3*2*(11.5+0.29)}
xu3 d g s b sky130_fd_pr__nfet_01v8 w=46 l=0.15 nf=4 ad={2*11.5*0.29} as={3*11.5*0.29} pd={2*2*(11.5+0.29)} ps={3*2*(11.5+0.29)}
xu4 d g s b sky130_fd_pr__nfet_01v8 w=46 l=0.15 nf=4 ad={2*11.5*0.29} as={3*11.5*0.29} pd={2*2*(11.5+0.29)} ps={3*2*(11.5+0.29)}
.ends rb_driver_n3row

* rb_driver_p3row: a quarter of the last stage's pfet, 5 units of pfet_01v8 43 um (4 fingers of 10.75 um),
* 2 drain and 3 source strips of 10.75 x 0.29 um per unit.
.subckt rb_driver_p3row d g s b
xu0 d g s b sky130_fd_pr__pfet_01v8 w=43 l=0.15 nf=4 ad={2*10.75*0.29} as={3*10.75*0.29} pd={2*2*(10.75+0.29)} ps={3*2*(10.75+0.29)}
xu1 d g s b sky130_fd_pr__pfet_01v8 w=43 l=0.15 nf=4 ad={2*10.75*0.29} as={3*10.75*0.29} pd={2*2*(10.75+0.29)} ps={3*2*(10.75+0.29)}
xu2 d g s b sky130_fd_pr__pfet_01v8 w=43 l=0.15 nf=4 ad={2*10.75*0.29} as={3*10.75*0.29} pd={2*2*(10.75+0.29)} ps={3*2*(10.75+0.29)}
xu3 d g s b sky130_fd_pr__pfet_01v8 w=43 l=0.15 nf=4 ad={2*10.75*0.29} as={3*10.75*0.29} pd={2*2*(10.75+0.29)} ps={3*2*(10.75+0.29)}
xu4 d g s b sky130_fd_pr__pfet_01v8 w=43 l=0.15 nf=4 ad={2*10.75*0.29} as={3*10.75*0.29} pd={2*2*(10.75+0.29)} ps={3*2*(10.75+0.29)}
.ends rb_driver_p3row
