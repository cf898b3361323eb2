* rb_banks trial: H 11 and C0 1.1 pF for a zero-voltage turn-on, the load bank as committed
.param rb_h = 11
.param rb_c0 = 1.1p
.param lb_c_w = 40
