* TRIAL M1 UNITS
* M1 from 1200 to 2400 um: 24 more units of 50 um drawn as the schematic's, with no wiring counted.
xm1t0 mid gsw vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xm1t1 mid gsw vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xm1t2 mid gsw vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xm1t3 mid gsw vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xm1t4 mid gsw vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xm1t5 mid gsw vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xm1t6 mid gsw vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xm1t7 mid gsw vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xm1t8 mid gsw vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xm1t9 mid gsw vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xm1t10 mid gsw vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xm1t11 mid gsw vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xm1t12 mid gsw vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xm1t13 mid gsw vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xm1t14 mid gsw vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xm1t15 mid gsw vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xm1t16 mid gsw vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xm1t17 mid gsw vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xm1t18 mid gsw vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xm1t19 mid gsw vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xm1t20 mid gsw vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xm1t21 mid gsw vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xm1t22 mid gsw vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
xm1t23 mid gsw vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad={10*0.31+2*10*0.33} as={10*0.31+2*10*0.33} pd={2*(10+0.31)+4*(10+0.33)} ps={2*(10+0.31)+4*(10+0.33)}
