* rb_bias: cascode gate bias, 63/64 of VDRV from 64 equal res_high_po units
.subckt rb_bias vdrv vcas vss

* DIVIDER
* 63/64 VDRV keeps M2 in its linear region at the class-E peak with VDRV at 1.62 V
* units of 1.41 x 7 um, 1.9k each: 122k in all, 15 uA at 1.8 V; ratio of equal units holds over corners
xrt vdrv vcas vss sky130_fd_pr__res_high_po_1p41 l=7
xrb1 vcas nb1 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb2 nb1 nb2 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb3 nb2 nb3 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb4 nb3 nb4 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb5 nb4 nb5 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb6 nb5 nb6 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb7 nb6 nb7 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb8 nb7 nb8 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb9 nb8 nb9 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb10 nb9 nb10 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb11 nb10 nb11 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb12 nb11 nb12 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb13 nb12 nb13 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb14 nb13 nb14 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb15 nb14 nb15 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb16 nb15 nb16 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb17 nb16 nb17 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb18 nb17 nb18 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb19 nb18 nb19 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb20 nb19 nb20 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb21 nb20 nb21 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb22 nb21 nb22 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb23 nb22 nb23 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb24 nb23 nb24 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb25 nb24 nb25 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb26 nb25 nb26 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb27 nb26 nb27 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb28 nb27 nb28 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb29 nb28 nb29 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb30 nb29 nb30 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb31 nb30 nb31 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb32 nb31 nb32 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb33 nb32 nb33 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb34 nb33 nb34 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb35 nb34 nb35 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb36 nb35 nb36 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb37 nb36 nb37 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb38 nb37 nb38 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb39 nb38 nb39 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb40 nb39 nb40 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb41 nb40 nb41 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb42 nb41 nb42 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb43 nb42 nb43 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb44 nb43 nb44 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb45 nb44 nb45 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb46 nb45 nb46 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb47 nb46 nb47 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb48 nb47 nb48 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb49 nb48 nb49 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb50 nb49 nb50 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb51 nb50 nb51 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb52 nb51 nb52 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb53 nb52 nb53 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb54 nb53 nb54 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb55 nb54 nb55 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb56 nb55 nb56 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb57 nb56 nb57 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb58 nb57 nb58 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb59 nb58 nb59 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb60 nb59 nb60 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb61 nb60 nb61 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb62 nb61 nb62 vss sky130_fd_pr__res_high_po_1p41 l=7
xrb63 nb62 vss vss sky130_fd_pr__res_high_po_1p41 l=7

* DECAP
* 5 x 20 pF MIM: 40 mV of ripple from M2's 4 pC a cycle, settles in 0.2 us after power-up
xcd1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcd2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcd3 vcas vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcd4 vcas vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcd5 vcas vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
.ends rb_bias
