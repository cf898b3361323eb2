* rb_bankdrv: band-bank gate drivers, gd = gl = VDRV in the 1.95 GHz band
.subckt rb_bankdrv bank gd gl vdrv vss

* INPUT
* 0.5/1 um: the band pin sees 1-2 fF
xn1 b1 bank vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 b1 bank vdrv vdrv sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAPER
* fan-out about 4 a stage; a band change is slow, so size is for stiffness, not speed
xn2 b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 b2 b1 vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3d b3d b2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp3d b3d b2 vdrv vdrv sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xn3l b3l b2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp3l b3l b2 vdrv vdrv sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* OUTPUTS
* gd: 32/64 um, a few tens of ohm, so RF through the drain-bank switch's Cgd moves gd by tens of mV
xn4d gd b3d vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xp4d gd b3d vdrv vdrv sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
* gl: 32/64 um takes the load-bank gate resistors' RF return, about 0.3 mA
xn4l gl b3l vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xp4l gl b3l vdrv vdrv sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
.ends rb_bankdrv
