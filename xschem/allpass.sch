v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Allpass loop in the z+ connection} -200 -340 0 0 0.4 0.4 {}
C {conveyor.sym} 0 0 0 0 {name=x1 cell=cccii1}
C {devices/lab_pin.sym} -100 -160 0 0 {name=l1 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -100 -120 0 0 {name=l2 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l3 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l4 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} -100 0 0 0 {name=l5 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} -100 40 0 0 {name=l6 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} -100 80 0 0 {name=l7 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} -100 120 0 0 {name=l8 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 100 -40 0 1 {name=l9 sig_type=std_logic lab=apn}
C {devices/lab_pin.sym} 100 0 0 1 {name=l10 sig_type=std_logic lab=cap}
C {devices/lab_pin.sym} 100 40 0 1 {name=l11 sig_type=std_logic lab=app}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l13 sig_type=std_logic lab=vss}
C {conveyor_zp.sym} 500 0 0 0 {name=x2 cell=cccii2}
C {devices/lab_pin.sym} 400 -160 0 0 {name=l14 sig_type=std_logic lab=cap}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l15 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l16 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 400 -40 0 0 {name=l17 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 400 0 0 0 {name=l18 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 400 40 0 0 {name=l19 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 400 80 0 0 {name=l20 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 400 120 0 0 {name=l21 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 600 -40 0 1 {name=l22 sig_type=std_logic lab=cap}
C {devices/lab_pin.sym} 600 0 0 1 {name=l23 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 200 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 20 0 0 {name=CN
W="tcleval([::wigwag::sizes::capacitor_side])"
L="tcleval([::wigwag::sizes::capacitor_side])"
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 800 -10 0 0 {name=l29 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 800 50 0 0 {name=l30 sig_type=std_logic lab=cap}
T {Lead: the MIM from cap to m (top plate on m), the triode nfet ML from m to vss} 640 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 160 0 0 {name=ML
L="tcleval([::wigwag::sizes::core ML l])"
W="tcleval([::wigwag::sizes::core ML w])"
nf=1
mult="tcleval([::wigwag::sizes::core ML m])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 130 0 1 {name=l120 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 760 160 0 0 {name=l121 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 800 190 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 160 0 1 {name=l123 sig_type=std_logic lab=vss}
T {Local bias} -200 330 0 0 0.4 0.4 {}
T {Bias inputs and source gates} -200 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 440 0 0 {name=MB1
L="tcleval([::wigwag::sizes::core MB1 l])"
W="tcleval([::wigwag::sizes::core MB1 w])"
nf=1
mult="tcleval([::wigwag::sizes::core MB1 m])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -80 410 0 1 {name=l31 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} -120 440 0 0 {name=l32 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} -80 470 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 440 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 440 0 0 {name=MB3
L="tcleval([::wigwag::sizes::core MB3 l])"
W="tcleval([::wigwag::sizes::core MB3 w])"
nf=1
mult="tcleval([::wigwag::sizes::core MB3 m])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 410 0 1 {name=l35 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 80 440 0 0 {name=l36 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 120 470 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 440 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MB4
L="tcleval([::wigwag::sizes::core MB4 l])"
W="tcleval([::wigwag::sizes::core MB4 w])"
nf=1
mult="tcleval([::wigwag::sizes::core MB4 m])"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 630 0 1 {name=l39 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 80 600 0 0 {name=l40 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 120 570 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 600 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 440 0 0 {name=MB2
L="tcleval([::wigwag::sizes::core MB2 l])"
W="tcleval([::wigwag::sizes::core MB2 w])"
nf=1
mult="tcleval([::wigwag::sizes::core MB2 m])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 410 0 1 {name=l43 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 280 440 0 0 {name=l44 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 320 470 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 440 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 440 0 0 {name=MB5
L="tcleval([::wigwag::sizes::core MB5 l])"
W="tcleval([::wigwag::sizes::core MB5 w])"
nf=1
mult="tcleval([::wigwag::sizes::core MB5 m])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 410 0 1 {name=l47 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 480 440 0 0 {name=l48 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 520 470 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 440 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MB6
L="tcleval([::wigwag::sizes::core MB6 l])"
W="tcleval([::wigwag::sizes::core MB6 w])"
nf=1
mult="tcleval([::wigwag::sizes::core MB6 m])"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 630 0 1 {name=l51 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 480 600 0 0 {name=l52 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 520 570 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 600 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {Cascode gates, one cascode drop inside each rail} -200 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -80 840 0 0 {name=RP
W="tcleval([::wigwag::sizes::core RP w])"
L="tcleval([::wigwag::sizes::core RP l])"
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -80 810 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -80 870 0 0 {name=l56 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} -100 840 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 940 0 0 {name=MB8
L="tcleval([::wigwag::sizes::core MB8 l])"
W="tcleval([::wigwag::sizes::core MB8 w])"
nf=1
mult="tcleval([::wigwag::sizes::core MB8 m])"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 970 0 1 {name=l58 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 80 940 0 0 {name=l59 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 120 910 0 1 {name=l60 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 120 940 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=MB7
L="tcleval([::wigwag::sizes::core MB7 l])"
W="tcleval([::wigwag::sizes::core MB7 w])"
nf=1
mult="tcleval([::wigwag::sizes::core MB7 m])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l62 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 80 1100 0 0 {name=l63 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 120 1130 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1100 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 840 0 0 {name=MB9
L="tcleval([::wigwag::sizes::core MB9 l])"
W="tcleval([::wigwag::sizes::core MB9 w])"
nf=1
mult="tcleval([::wigwag::sizes::core MB9 m])"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 870 0 1 {name=l66 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 380 840 0 0 {name=l67 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 420 810 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 840 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MB10
L="tcleval([::wigwag::sizes::core MB10 l])"
W="tcleval([::wigwag::sizes::core MB10 w])"
nf=1
mult="tcleval([::wigwag::sizes::core MB10 m])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 970 0 1 {name=l70 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l71 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l72 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 580 1100 0 0 {name=RN
W="tcleval([::wigwag::sizes::core RN w])"
L="tcleval([::wigwag::sizes::core RN l])"
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 580 1070 0 0 {name=l74 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 580 1130 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 1100 0 0 {name=l76 sig_type=std_logic lab=vss}
T {Wells forward biased about vcm} -200 1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1320 0 0 {name=MB11
L="tcleval([::wigwag::sizes::core MB11 l])"
W="tcleval([::wigwag::sizes::core MB11 w])"
nf=1
mult="tcleval([::wigwag::sizes::core MB11 m])"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1350 0 1 {name=l77 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 80 1320 0 0 {name=l78 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 120 1290 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1320 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 300 1420 0 0 {name=RWN
W="tcleval([::wigwag::sizes::core RWN w])"
L="tcleval([::wigwag::sizes::core RWN l])"
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 1390 0 0 {name=l81 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 300 1450 0 0 {name=l82 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 280 1420 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 1520 0 0 {name=RWP
W="tcleval([::wigwag::sizes::core RWP w])"
L="tcleval([::wigwag::sizes::core RWP l])"
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 1490 0 0 {name=l84 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 300 1550 0 0 {name=l85 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 280 1520 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 1620 0 0 {name=MB12
L="tcleval([::wigwag::sizes::core MB12 l])"
W="tcleval([::wigwag::sizes::core MB12 w])"
nf=1
mult="tcleval([::wigwag::sizes::core MB12 m])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1590 0 1 {name=l87 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 80 1620 0 0 {name=l88 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 120 1650 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1620 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1820 0 0 {name=MW
L="tcleval([::wigwag::sizes::core MW l])"
W="tcleval([::wigwag::sizes::core MW w])"
nf=1
mult="tcleval([::wigwag::sizes::core MW m])"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
spice_ignore="tcleval([::wigwag::sizes::core_unused MW])"
}
C {devices/lab_pin.sym} 120 1850 0 1 {name=l95 sig_type=std_logic lab=vdd spice_ignore="tcleval([::wigwag::sizes::core_unused MW])"}
C {devices/lab_pin.sym} 80 1820 0 0 {name=l96 sig_type=std_logic lab=wp spice_ignore="tcleval([::wigwag::sizes::core_unused MW])"}
C {devices/lab_pin.sym} 120 1790 0 1 {name=l97 sig_type=std_logic lab=vdd spice_ignore="tcleval([::wigwag::sizes::core_unused MW])"}
C {devices/lab_pin.sym} 120 1820 0 1 {name=l98 sig_type=std_logic lab=vdd spice_ignore="tcleval([::wigwag::sizes::core_unused MW])"}
T {Well wp held to vdd above the well resistor's pole} -200 1720 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -500 80 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -500 120 0 0 {name=p4 lab=iin}
C {devices/opin.sym} -500 160 0 0 {name=p5 lab=app}
C {devices/opin.sym} -500 200 0 0 {name=p6 lab=apn}
C {devices/ipin.sym} -500 240 0 0 {name=p7 lab=ib1}
C {devices/ipin.sym} -500 280 0 0 {name=p8 lab=ib2}
