* spice/rb_banks.spice: picked by hand from runs/retrim_extracted.txt (tt, extracted core): band 0 the
* most efficient point with 16.5 dBm or more; band 1 the one load-bank point over 15.5 dBm that ran
.param rb_h = 8
.param rb_c0 = 0.95p
.param lb_c_w = 40
