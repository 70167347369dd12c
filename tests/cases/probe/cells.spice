* conveyor, core and conveyor, cut down
.subckt cccii1 y x zp1 vdd vss vcp
XM3 d3 a x vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=4
XMPCO1 zp1 vcp ezp1 vdd sky130_fd_pr__pfet_01v8 L=0.35 W=4 nf=1 m=4
.ends cccii1
.subckt allpass vdd vss vcm iin app apn ib1 ib2
X29 xx1_d3 xx1_a iin wn sky130_fd_pr__nfet_01v8 w=1 l=0.5
X51 vss xx2_d3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=1
.ends allpass
.subckt cccii2 y x zp1 vdd vss vcp
XM3 d3 a x vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=4
.ends cccii2
