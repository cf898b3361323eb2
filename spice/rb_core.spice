* rb_core: the cascoded class-E switch with its drain band bank. This is the core that is drawn.
*
* Ports: drain  switch drain, pad to the choke and L0 (VPA reaches it only through the choke)
*        gsw    switch gate, from rb_driver (0..VDRV)
*        vcas   cascode gate bias, from rb_bias (0.969 VDRV, decoupled)
*        gd     drain-bank switch gate, from rb_bankdrv (VDRV in the 1.95 GHz band, 0 V in the 2.4 GHz band)
*        vss    ground
*
* Sizing (review R1): the switch is sized on saturation current first. make iv (runs/iv.txt, schematic)
* gives the core 333 mA at a 1.5-V drain at tt, 199 mA at ss_hot and 237 mA at ss_cold (M1's gate at
* VDRV 1.62 V there), against a drain current that peaks near 0.3 A in bench pa at tt: current-limited
* at the ss corners, as the plan expected; 1.35 ohm at 0.1 V at tt. M2's drain junction is most of the class-E shunt capacitance Cs
* (Cj0/(1+v/Vbi)^m, the technique), so its ad/pd are the design itself: they come from the intended
* layout, fingers of 20 um with drain strips 0.6 um long between gates.
*
* Units: each transistor is drawn as repeated units, each in its own p+ tap ring, and written so. The
* kit's model gives every instance a fixed body network (rbodymod = 1, 50 ohm per branch): one
* 6400-um instance put 100 ohm in series with the whole drain junction, that is with Cs itself, and lost
* 0.6 dB and 6 points of drain efficiency against 64 tapped units (doc/failures.md).
*
* The drain bank (band 1 only) adds shunt capacitance: a stack of two MIMs (the drain peaks near 6 V; the
* MIM is rated for 5 V) in series with a thick-oxide switch to vss. The MIM side db_c_w is written by the
* A/B sweep into spice/rb_banks.spice; the switch is fixed.
*
.subckt rb_core drain gsw vcas gd vss
* M1, thin-oxide switch: 1200 um as 24 units of 50 um (5 fingers of 10 um; 3 rows of 8). At VDRV
* 1.62 V, tt, it carries the 0.22-A peak at Vds ~0.2 V. Not wider: 1500 um gained 0.2 dB of Pout but
* cost the driver about 7 mW (gate about 1.6 pF with the trunk; rb_driver is sized for it). 10-um
* fingers keep the poly gate resistance per finger low for 40-ps edges.
xm1r0 mid gsw vss vss rb_core_m1row
xm1r1 mid gsw vss vss rb_core_m1row
xm1r2 mid gsw vss vss rb_core_m1row
* M2, thick-oxide cascode (drain-gate limit 5.5 V): 6400 um as 64 units of 100 um (5 fingers of 20 um;
* 8 rows of 8) at L 0.5, the shortest that holds 5.5 V. Sized on current and on Ron, not on Cs: at
* Vgs 1.65 V its Ron is about 8 kohm.um, and channel loss was the largest loss of a 3200-um first try;
* 6400 um gained 0.25 dB over 4800 um in the A/B sweep (doc/failures.md).
xm2r0 drain vcas mid vss rb_core_m2row
xm2r1 drain vcas mid vss rb_core_m2row
xm2r2 drain vcas mid vss rb_core_m2row
xm2r3 drain vcas mid vss rb_core_m2row
xm2r4 drain vcas mid vss rb_core_m2row
xm2r5 drain vcas mid vss rb_core_m2row
xm2r6 drain vcas mid vss rb_core_m2row
xm2r7 drain vcas mid vss rb_core_m2row
* Estimated wire load of the mid node (M1 drains to M2 sources: a strap of about 120 um of metal 2).
cmid_wire mid vss 30f

* Drain bank: two MIMs in series (each sees half of the drain's 6-V peak when the bank is on), each
* bridged by 140 kohm of res_high_po (0.35 x 150 um, 325 ohm/sq) so that the stack divides evenly at DC;
* the floating node db tied to vss by 93 kohm (0.35 x 100 um; the off-state DC level, >= 50 kohm so
* that it costs nothing at RF).
xcd1 drain dbm sky130_fd_pr__cap_mim_m3_1 w={db_c_w} l={db_c_w}
xcd2 dbm db sky130_fd_pr__cap_mim_m3_1 w={db_c_w} l={db_c_w}
xrd1 drain dbm vss sky130_fd_pr__res_high_po_0p35 l=150
xrd2 dbm db vss sky130_fd_pr__res_high_po_0p35 l=150
xrdb db vss vss sky130_fd_pr__res_high_po_0p35 l=100
* Drain-bank switch, thick oxide (it sees the bank node's share of the drain swing when off): 1200 um as
* 12 units of 100 um (3 rows of 4). On at Vgs = VDRV: about 4 ohm, against the stack's 80 ohm at
* 1.95 GHz (Q 20; it carries about 40 mA); its off capacitance (about 1 pF) sets the bank's off share.
xmdbr0 db gd vss vss rb_core_dbrow
xmdbr1 db gd vss vss rb_core_dbrow
xmdbr2 db gd vss vss rb_core_dbrow
* Estimated wire load of db (the bank's node, about 80 um of metal 3).
cdb_wire db vss 15f
.ends rb_core

* rb_core_m1row: eight M1 units, nfet_01v8 W 50 um (5 fingers of 10 um), L 0.15; per unit 3 drain and
* 3 source strips of 10 x 0.29 um.
.subckt rb_core_m1row d g s b
xu0 d g s b sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={3*10*0.29} as={3*10*0.29} pd={3*2*(10+0.29)} ps={3*2*(10+0.29)}
xu1 d g s b sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={3*10*0.29} as={3*10*0.29} pd={3*2*(10+0.29)} ps={3*2*(10+0.29)}
xu2 d g s b sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={3*10*0.29} as={3*10*0.29} pd={3*2*(10+0.29)} ps={3*2*(10+0.29)}
xu3 d g s b sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={3*10*0.29} as={3*10*0.29} pd={3*2*(10+0.29)} ps={3*2*(10+0.29)}
xu4 d g s b sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={3*10*0.29} as={3*10*0.29} pd={3*2*(10+0.29)} ps={3*2*(10+0.29)}
xu5 d g s b sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={3*10*0.29} as={3*10*0.29} pd={3*2*(10+0.29)} ps={3*2*(10+0.29)}
xu6 d g s b sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={3*10*0.29} as={3*10*0.29} pd={3*2*(10+0.29)} ps={3*2*(10+0.29)}
xu7 d g s b sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={3*10*0.29} as={3*10*0.29} pd={3*2*(10+0.29)} ps={3*2*(10+0.29)}
.ends rb_core_m1row

* rb_core_m2row: eight M2 units, nfet_g5v0d10v5 W 100 um (5 fingers of 20 um), L 0.5; per unit 3 drain
* and 3 source strips of 20 x 0.6 um (the drain strips are the class-E Cs).
.subckt rb_core_m2row d g s b
xu0 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad={3*20*0.6} as={3*20*0.6} pd={3*2*(20+0.6)} ps={3*2*(20+0.6)}
xu1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad={3*20*0.6} as={3*20*0.6} pd={3*2*(20+0.6)} ps={3*2*(20+0.6)}
xu2 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad={3*20*0.6} as={3*20*0.6} pd={3*2*(20+0.6)} ps={3*2*(20+0.6)}
xu3 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad={3*20*0.6} as={3*20*0.6} pd={3*2*(20+0.6)} ps={3*2*(20+0.6)}
xu4 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad={3*20*0.6} as={3*20*0.6} pd={3*2*(20+0.6)} ps={3*2*(20+0.6)}
xu5 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad={3*20*0.6} as={3*20*0.6} pd={3*2*(20+0.6)} ps={3*2*(20+0.6)}
xu6 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad={3*20*0.6} as={3*20*0.6} pd={3*2*(20+0.6)} ps={3*2*(20+0.6)}
xu7 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad={3*20*0.6} as={3*20*0.6} pd={3*2*(20+0.6)} ps={3*2*(20+0.6)}
.ends rb_core_m2row

* rb_core_dbrow: four drain-bank switch units, nfet_g5v0d10v5 W 100 um (5 fingers of 20 um), L 0.5.
.subckt rb_core_dbrow d g s b
xu0 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad={3*20*0.6} as={3*20*0.6} pd={3*2*(20+0.6)} ps={3*2*(20+0.6)}
xu1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad={3*20*0.6} as={3*20*0.6} pd={3*2*(20+0.6)} ps={3*2*(20+0.6)}
xu2 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad={3*20*0.6} as={3*20*0.6} pd={3*2*(20+0.6)} ps={3*2*(20+0.6)}
xu3 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad={3*20*0.6} as={3*20*0.6} pd={3*2*(20+0.6)} ps={3*2*(20+0.6)}
.ends rb_core_dbrow
