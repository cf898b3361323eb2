* rb_core: the cascoded class-E switch with its drain band bank. This is the core that is drawn.
*
* Ports: drain  switch drain, pad to the choke and L0 (VPA reaches it only through the choke)
*        gsw    switch gate, from rb_driver (0..VDRV)
*        vcas   cascode gate bias, from rb_bias (about 0.97 VDRV, decoupled)
*        gd     drain-bank switch gate, from rb_bankdrv (VDRV in the 1.95 GHz band, 0 V in the 2.4 GHz band)
*        vss    ground
*
* Sizing (review R1): the switch is sized on saturation current first: at 2.4 GHz its peak current is
* about 0.22 A at tt; M2's Idsat at vcas 1.75 V is 1.5 x that, and M1 carries it at VDRV 1.62 V with a
* small Vds. M2's drain junction is most of the class-E shunt
* capacitance Cs (Cj0/(1+v/Vbi)^m, the technique), so its ad/pd are the design itself: they come from the
* intended layout (fingers of 20 um, shared drain strips 0.6 um long between gates).
*
* The drain bank (band 1 only) adds shunt capacitance: a stack of two MIMs (the drain peaks near 6.1 V,
* the MIM is rated for 5 V) in series with a thick-oxide switch to vss. Its sizes are parameters written
* by the A/B sweep into spice/rb_banks.spice (db_c_w, db_c_l, db_sw_nf).
*
.subckt rb_core drain gsw vcas gd vss
* M1, thin-oxide switch: 1500 um = 150 fingers x 10 um. At VDRV 1.62 V, tt, it carries the 0.22-A peak
* at Vds ~0.15 V (200 uA/um at Vds 0.2 V, make iv); wider costs driver power (gate about 1.5 pF) for
* 0.2 dB (recorded in runs/). 10-um fingers keep the poly gate resistance per finger low for 40-ps edges.
* Diffusion strips 0.29 um (contacted, L 0.15 rules): 75 drain and 76 source strips.
xm1 mid gsw vss vss sky130_fd_pr__nfet_01v8 w=1500 l=0.15 nf=150
+ ad={75*10*0.29} as={76*10*0.29} pd={75*2*(10+0.29)} ps={76*2*(10+0.29)}
* M2, thick-oxide cascode (drain-gate limit 5.5 V): 4800 um = 240 fingers x 20 um at L 0.5 (the
* shortest that holds 5.5 V). Sized on current and on Ron, not on Cs: at Vgs 1.65 V its Ron is about
* 8 kohm.um, and its channel loss was the largest loss of a 3200-um first try (runs/explore notes in
* doc/failures.md); 4800 um carries 0.35 A at tt in saturation (1.5 x the 0.22-A peak). Its drain area
* is the class-E Cs (the technique): 120 drain strips of 20 x 0.6 um.
xm2 drain vcas mid vss sky130_fd_pr__nfet_g5v0d10v5 w=4800 l=0.5 nf=240
+ ad={120*20*0.6} as={121*20*0.6} pd={120*2*(20+0.6)} ps={121*2*(20+0.6)}
* Estimated wire load of the mid node (M1 drain to M2 source strap, about 60 um of metal 1-2).
cmid_wire mid vss 20f

* Drain bank: two MIMs in series (each sees half of the drain's 6.1-V peak when the bank is on), each
* bridged by 140 kohm of res_high_po (0.35 x 150 um, 325 ohm/sq) so that the stack divides evenly at DC;
* the floating node db tied to vss by 93 kohm (0.35 x 100 um; the off-state DC level, >= 50 kohm so that
* it costs nothing at RF).
xcd1 drain dbm sky130_fd_pr__cap_mim_m3_1 w={db_c_w} l={db_c_l}
xcd2 dbm db sky130_fd_pr__cap_mim_m3_1 w={db_c_w} l={db_c_l}
xrd1 drain dbm vss sky130_fd_pr__res_high_po_0p35 l=150
xrd2 dbm db vss sky130_fd_pr__res_high_po_0p35 l=150
xrdb db vss vss sky130_fd_pr__res_high_po_0p35 l=100
* Drain-bank switch, thick oxide: it sees the bank node's share of the drain swing when off. Fingers of
* 20 um; count from the sweep (current in the 1.95 GHz band about w*Cbank*Vpk, 40-60 mA).
xmdb db gd vss vss sky130_fd_pr__nfet_g5v0d10v5 w={db_sw_nf*20} l=0.5 nf={db_sw_nf}
+ ad={db_sw_nf/2*20*0.6} as={(db_sw_nf/2+1)*20*0.6} pd={db_sw_nf/2*2*(20+0.6)} ps={(db_sw_nf/2+1)*2*(20+0.6)}
.ends rb_core
