** a cut-down conveyor for the trade tests
.subckt cccii1 y x zp1 vdd vss bp bn vcp vcn
XMPI ep gp vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1.4 nf=1 m=4
XMPCI d3 vcp ep vdd sky130_fd_pr__pfet_01v8 L=0.35 W=4 nf=1 m=4
XMF vdd d3 gp gp sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=8
XRZ a b vss sky130_fd_pr__res_high_po W=0.35 L=2 mult=1 m=1
.ends cccii1
.subckt other a b
XMX a b a a sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=2 m=1
.ends other
