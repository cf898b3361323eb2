* rb_banks trial: H 12 and C0 1.0 pF for the core with M1 doubled, the load bank as committed
.param rb_h = 12
.param rb_c0 = 1.0p
.param lb_c_w = 40
