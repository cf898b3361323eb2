* rb_core: cascoded class-E switch and drain band bank (the drawn core)
.subckt rb_core drain gsw vcas gd vss

* M1, thin oxide: 24 units of 50 um (drawn as one row of 24)
* 1200 um carries the 0.3-A peak at Vds 0.2 V with VDRV at 1.62 V; wider costs driver power
xm1r0 mid gsw vss vss rb_core_m1row
xm1r1 mid gsw vss vss rb_core_m1row
xm1r2 mid gsw vss vss rb_core_m1row

* M2, thick oxide at L 0.5 (holds 5.5 V): 96 units of 100 um (drawn as 6 rows of 16)
* 9600 um sized on saturation current and channel loss; its drain strips are most of Cs
xm2r0 drain vcas mid vss rb_core_m2row
xm2r1 drain vcas mid vss rb_core_m2row
xm2r2 drain vcas mid vss rb_core_m2row
xm2r3 drain vcas mid vss rb_core_m2row
xm2r4 drain vcas mid vss rb_core_m2row
xm2r5 drain vcas mid vss rb_core_m2row
xm2r6 drain vcas mid vss rb_core_m2row
xm2r7 drain vcas mid vss rb_core_m2row
xm2r8 drain vcas mid vss rb_core_m2row
xm2r9 drain vcas mid vss rb_core_m2row
xm2r10 drain vcas mid vss rb_core_m2row
xm2r11 drain vcas mid vss rb_core_m2row

* DRAIN BANK
* written by layout/dbank.tcl from spice/rb_banks.spice (db_units 1, db_rows 3), not by hand
* 1 MIM of 25 um at each stack position (units in parallel, the generator stops at 30 um), 0.63 pF in all
* each position takes half of the 6-V drain peak (rated 5 V)
xcd1 drain dbm sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcd2 dbm db sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* balancing 140k across each position, 93k holds db at 0 V when off
xrd1 drain dbm vss sky130_fd_pr__res_high_po_0p35 l=150
xrd2 dbm db vss sky130_fd_pr__res_high_po_0p35 l=150
xrdb db vss vss sky130_fd_pr__res_high_po_0p35 l=100
* switch: 12 units of 100 um in 3 rows of four, about 3.8 ohm on at VDRV 1.62 V against the stack's 129 ohm at 1.95 GHz
xmdbr0 db gd vss vss rb_core_dbrow
xmdbr1 db gd vss vss rb_core_dbrow
xmdbr2 db gd vss vss rb_core_dbrow
.ends rb_core

* Every unit is its own instance in its own tap ring, because the kit's model puts a fixed 50-ohm
* body network on each instance; one wide device would put it in series with the whole of Cs.

* M1 row: 5 fingers of 10 um; the generator stretches the finger pitch at L 0.15, so strips are 0.33 um between gates and 0.31 um at the ends
.subckt rb_core_m1row d g s b
xu0 d g s b sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xu1 d g s b sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xu2 d g s b sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xu3 d g s b sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xu4 d g s b sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xu5 d g s b sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xu6 d g s b sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xu7 d g s b sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
.ends rb_core_m1row

* M2 row: 5 fingers of 20 um, 3 drain and 3 source strips of 0.6 um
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

* drain-bank switch row: as the M2 row, four units
.subckt rb_core_dbrow d g s b
xu0 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad={3*20*0.6} as={3*20*0.6} pd={3*2*(20+0.6)} ps={3*2*(20+0.6)}
xu1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad={3*20*0.6} as={3*20*0.6} pd={3*2*(20+0.6)} ps={3*2*(20+0.6)}
xu2 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad={3*20*0.6} as={3*20*0.6} pd={3*2*(20+0.6)} ps={3*2*(20+0.6)}
xu3 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad={3*20*0.6} as={3*20*0.6} pd={3*2*(20+0.6)} ps={3*2*(20+0.6)}
.ends rb_core_dbrow
