* rb_bankdrv: band-bank gate drivers of Rose Band.
* bank = 1 (1.95 GHz band): gd = gl = VDRV; bank = 0 (2.4 GHz band): gd = gl = 0 V.
* Four inversions from the pin to each output, supplied from VDRV; core devices (nfet_01v8,
* pfet_01v8, L 0.15). A band change is slow (the load-bank gates behind gl settle in under 1 us), so the
* chain is sized for a small input and stiff outputs, not for speed.
* Layout intended: single-finger devices up to 4 um, wider ones in fingers of 4 um (nf), shared
* source strips; ad/as/pd/ps from that layout (strip 0.29 um, as for the kit's device generator).
*
* Ports: bank (in), gd (drain-bank switch gate in rb_core, 2-4 pF), gl (load-bank gate network in
* rb_lbank: two 10 kohm gate resistors and the input of its 8/16 um bias inverter), vdrv, vss.
.subckt rb_bankdrv bank gd gl vdrv vss
* stage 1: the pin's load. n 0.5 / p 1 um: the input takes 1-2 fF (charge over swing, tt, ss_cold,
* ff_hot), far under 30 fF.
xn1 b1 bank vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 b1 bank vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 2: fan-out about 4 from stage 1.
xn2 b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 b2 b1 vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* stage 3, one per output: fan-out about 4 again (two of them on b2).
xn3d b3d b2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp3d b3d b2 vdrv vdrv sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xn3l b3l b2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp3l b3l b2 vdrv vdrv sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* stage 4, gd: n 32 / p 64 um, a few tens of ohm each way: a 3 pF gate reaches 90% about 1 ns
* after the pin (0.8-1.5 ns over tt, ss_cold, ff_hot), and the RF coupled through the drain-bank
* switch's Cgd should move gd by tens of mV at most (an estimate: rb_core is not simulated here).
xn4d gd b3d vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xp4d gd b3d vdrv vdrv sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
* stage 4, gl: n 32 / p 64 um. The far ends of rb_lbank's gate resistors swing about 3 V at RF
* with the off switches, so about 0.3 mA of RF current comes back into gl; it moves gl by about
* 10 mV at 10 V across x-o (benches/lbank.sp, tt).
xn4l gl b3l vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xp4l gl b3l vdrv vdrv sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
.ends rb_bankdrv
