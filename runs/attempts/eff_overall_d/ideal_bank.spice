* Ideal on-state load bank for diagnosis: the MIM stack, a 10-mohm switch, no wells (band 1)
.subckt rb_lbank a b gl vdrv vss
xc1 a n1 sky130_fd_pr__cap_mim_m3_1 w={lb_c_w} l={lb_c_w}
xc2 n1 n2 sky130_fd_pr__cap_mim_m3_1 w={lb_c_w} l={lb_c_w}
xc3 n2 t sky130_fd_pr__cap_mim_m3_1 w={lb_c_w} l={lb_c_w}
xrb1 a n1 vss sky130_fd_pr__res_high_po_0p35 l=199.6
xrb2 n1 n2 vss sky130_fd_pr__res_high_po_0p35 l=199.6
xrb3 n2 t vss sky130_fd_pr__res_high_po_0p35 l=199.6
rsw t b 0.01
rsb b vss 50k
rd1 m 0 1meg
rd2 g1 0 1meg
rd3 g2 0 1meg
rd4 pw1 0 1meg
rd5 pw2 0 1meg
rd6 dnw1 0 1meg
rd7 dnw2 0 1meg
rd8 vhi 0 1meg
.ends rb_lbank
