* spice/rb_banks.spice: picked by hand from the grids of runs/attempts/band1_network (tt and ss_hot,
* extracted core, low-pass match): band 0 C0 0.9 pF, the most efficient point over 16 dBm at tt that
* ran; band 1 the load-bank side with the best efficiency over 16 dBm at tt
.param rb_h = 8
.param rb_c0 = 0.9p
.param lb_c_w = 28
