* rb_top: the Rose Band IP, the five leaf blocks wired together (not a listed cell; benches .include it).
*
* Pins: carrier (LO, 0..VDRV CMOS level), en (driver enable; until the controller lands, the bench
*       drives it as NOT pd through a source resistance), bank (band select, 1 = 1.95 GHz; until the
*       controller lands, the band pin through a source resistance), drain, x, o (pads to the lumped load
*       network), vdrv (driver supply 1.62-1.98 V), vss.
* VPA reaches the drain only through the choke, outside the IP.
*
.subckt rb_top carrier en bank drain x o vdrv vss
xdrv carrier en gsw vdrv vss rb_driver
xcore drain gsw vcas gd vss rb_core
xbias vdrv vcas vss rb_bias
xbdrv bank gd gl vdrv vss rb_bankdrv
xlb x o gl vdrv vss rb_lbank
* Estimated wire loads (capacitors standing for routing and pads until the core is drawn and extracted):
* gsw: driver output to M1's 120 gate fingers, a trunk of about 150 um of wide metal 2 plus the comb.
cw_gsw gsw vss 50f
* drain: pad (bond pad about 80 x 80 um over metal 5) and the drain strap along M2's fingers.
cw_drain drain vss 150f
* x and o: pads to the lumped network, about 80 x 80 um each.
cw_x x vss 120f
cw_o o vss 120f
* gd, gl: band-select wires, about 200 um of metal 2 each.
cw_gd gd vss 20f
cw_gl gl vss 20f
.ends rb_top
