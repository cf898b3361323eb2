* rb_bias: the cascode gate bias, a res_high_po divider of the driver supply, decoupled by MIM.
*
* Ports: vdrv (1.62-1.98 V), vcas (to M2's gate in rb_core), vss.
*
* vcas = 31/32 VDRV = 0.969 VDRV (plan: 0.95-0.98): high enough that M2 carries the class-E peak at the
* lowest VDRV, low enough that M1's Vds (vcas - Vth(M2) plus coupling) stays under 1.98 V at ff_hot.
* Ratio from 32 equal units, so it holds over process, temperature and the res corners; one unit on top.
* Unit: res_high_po 1.41 x 7 um, about 1.9 kohm (325 ohm/sq body plus head): 32 units = 61 kohm, 30 uA
* at 1.8 V (plan: 20-50 uA). A passive divider: no feedback, no start-up state.
* Decap: 5 MIMs of 100 x 100 um, 100 pF in all (plan: 80 pF or more; M2's turn-off injects about 4 pC a
* cycle, 40 mV of ripple at 100 pF). It also sets the settling after power-up: 100 pF x 1.9 kohm = 0.2 us.
.subckt rb_bias vdrv vcas vss
* top unit of the divider
xrt vdrv vcas vss sky130_fd_pr__res_high_po_1p41 l=7
* 31 bottom units in series, vcas to vss (repeated instances, matched to the top unit)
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
xrb31 nb30 vss vss sky130_fd_pr__res_high_po_1p41 l=7
* decoupling of vcas: 5 x 20 pF MIM (2 fF/um^2)
xcd1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcd2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcd3 vcas vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcd4 vcas vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcd5 vcas vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* estimated wire load: the vcas strap along M2's 160 gate fingers (about 200 um of metal 2)
cvcas_wire vcas vss 30f
.ends rb_bias
