* rb_banks trial: H 10.5 for the 15-um driver trial, C0 and the load bank as committed
.param rb_h = 10.5
.param rb_c0 = 0.95p
.param lb_c_w = 40
