* rb_top: Rose Band, the leaf blocks wired
.subckt rb_top carrier en bank drain x o vdrv vss
xdrv carrier en gsw vdrv vss rb_driver
xcore dcore gsw vcas gd score rb_core
xbias vdrv vcas vss rb_bias
xbdrv bank gd gl vdrv vss rb_bankdrv
xlb drain x gl vdrv vss rb_lbank

* SWITCH-PATH METAL
* The core's extraction holds capacitance only. Its drain and ground straps, estimated from the layout
* script's squares and vias, are carried here so every bench sees them.
rtd drain dcore 0.13
rts score vss 0.06

* PADS AND TRUNKS OUTSIDE THE CORE
* The drain strap and the gate comb are inside rb_core and come with its extraction.
cw_gsw gsw vss 20f
cw_drain drain vss 100f
cw_x x vss 120f
cw_o o vss 120f
cw_gd gd vss 20f
cw_gl gl vss 20f
.ends rb_top
