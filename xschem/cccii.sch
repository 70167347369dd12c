v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {X stage and input branch} 80 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1
L="tcleval([::wigwag::sizes::l nloop])"
W="tcleval([::wigwag::sizes::w nloop])"
nf=1
mult="tcleval([::wigwag::sizes::count nloop 1])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=wn}
C {sky130_fd_pr/pfet_01v8.sym} 200 160 0 0 {name=M2
L="tcleval([::wigwag::sizes::l ploop])"
W="tcleval([::wigwag::sizes::w ploop])"
nf=1
mult="tcleval([::wigwag::sizes::count ploop 1])"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 190 0 1 {name=l5 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 180 160 0 0 {name=l6 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 220 130 0 1 {name=l7 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 220 160 0 1 {name=l8 sig_type=std_logic lab=wp}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=M3
L="tcleval([::wigwag::sizes::l nloop])"
W="tcleval([::wigwag::sizes::w nloop])"
nf=1
mult="tcleval([::wigwag::sizes::count nloop xstage])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 290 0 1 {name=l9 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 180 320 0 0 {name=l10 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 220 350 0 1 {name=l11 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 220 320 0 1 {name=l12 sig_type=std_logic lab=wn}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=M4
L="tcleval([::wigwag::sizes::l ploop])"
W="tcleval([::wigwag::sizes::w ploop])"
nf=1
mult="tcleval([::wigwag::sizes::count ploop xstage])"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 510 0 1 {name=l13 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 180 480 0 0 {name=l14 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 220 450 0 1 {name=l15 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 220 480 0 1 {name=l16 sig_type=std_logic lab=wp}
C {sky130_fd_pr/pfet_01v8.sym} 200 640 0 0 {name=MS
L="tcleval([::wigwag::sizes::l source])"
W="tcleval([::wigwag::sizes::w source])"
nf=1
mult="tcleval([::wigwag::sizes::count source 1])"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 670 0 1 {name=l17 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 180 640 0 0 {name=l18 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 220 610 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 640 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MK
L="tcleval([::wigwag::sizes::l sink])"
W="tcleval([::wigwag::sizes::w sink])"
nf=1
mult="tcleval([::wigwag::sizes::count sink 1])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 770 0 1 {name=l21 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 180 800 0 0 {name=l22 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 220 830 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 800 0 1 {name=l24 sig_type=std_logic lab=vss}
T {I3 mirror with follower-driven gates} 500 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 0 0 0 {name=MPI
L="tcleval([::wigwag::sizes::l pmirror])"
W="tcleval([::wigwag::sizes::w pmirror])"
nf=1
mult="tcleval([::wigwag::sizes::count pmirror input])"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 30 0 1 {name=l25 sig_type=std_logic lab=ep}
C {devices/lab_pin.sym} 600 0 0 0 {name=l26 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 160 0 0 {name=MPCI
L="tcleval([::wigwag::sizes::l pcascode])"
W="tcleval([::wigwag::sizes::w pcascode])"
nf=1
mult="tcleval([::wigwag::sizes::count pcascode input])"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 190 0 1 {name=l29 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 600 160 0 0 {name=l30 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 640 130 0 1 {name=l31 sig_type=std_logic lab=ep}
C {devices/lab_pin.sym} 640 160 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 320 0 0 {name=MF
L="tcleval([::wigwag::sizes::l follower])"
W="tcleval([::wigwag::sizes::w follower])"
nf=1
mult="tcleval([::wigwag::sizes::count follower 1])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 290 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 320 0 0 {name=l34 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 640 350 0 1 {name=l35 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 640 320 0 1 {name=l36 sig_type=std_logic lab=gp}
C {sky130_fd_pr/nfet_01v8.sym} 620 480 0 0 {name=MFK
L="tcleval([::wigwag::sizes::l sink])"
W="tcleval([::wigwag::sizes::w sink])"
nf=1
mult="tcleval([::wigwag::sizes::count sink follower])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 450 0 1 {name=l37 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 600 480 0 0 {name=l38 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 640 510 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 480 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 640 0 0 {name=MCC
L="tcleval([::wigwag::sizes::l compensation])"
W="tcleval([::wigwag::sizes::w compensation])"
nf=1
mult="tcleval([::wigwag::sizes::count compensation 1])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
spice_ignore="tcleval([::wigwag::sizes::unused compensation])"
}
C {devices/lab_pin.sym} 640 610 0 1 {name=l41 sig_type=std_logic lab=vss spice_ignore="tcleval([::wigwag::sizes::unused compensation])"}
C {devices/lab_pin.sym} 600 640 0 0 {name=l42 sig_type=std_logic lab=d3 spice_ignore="tcleval([::wigwag::sizes::unused compensation])"}
C {devices/lab_pin.sym} 640 670 0 1 {name=l43 sig_type=std_logic lab=vss spice_ignore="tcleval([::wigwag::sizes::unused compensation])"}
C {devices/lab_pin.sym} 640 640 0 1 {name=l44 sig_type=std_logic lab=vss spice_ignore="tcleval([::wigwag::sizes::unused compensation])"}
T {I3 copies to the z+ outputs and the turn} 920 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPO1
L="tcleval([::wigwag::sizes::l pmirror])"
W="tcleval([::wigwag::sizes::w pmirror])"
nf=1
mult="tcleval([::wigwag::sizes::count pmirror zp1])"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
spice_ignore="tcleval([::wigwag::sizes::absent zp1])"
}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l45 sig_type=std_logic lab=ezp1 spice_ignore="tcleval([::wigwag::sizes::absent zp1])"}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l46 sig_type=std_logic lab=gp spice_ignore="tcleval([::wigwag::sizes::absent zp1])"}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l47 sig_type=std_logic lab=vdd spice_ignore="tcleval([::wigwag::sizes::absent zp1])"}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l48 sig_type=std_logic lab=vdd spice_ignore="tcleval([::wigwag::sizes::absent zp1])"}
C {sky130_fd_pr/pfet_01v8.sym} 1040 160 0 0 {name=MPCO1
L="tcleval([::wigwag::sizes::l pcascode])"
W="tcleval([::wigwag::sizes::cascode_w zp1 p])"
nf=1
mult="tcleval([::wigwag::sizes::count pcascode zp1])"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
spice_ignore="tcleval([::wigwag::sizes::absent zp1])"
}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l49 sig_type=std_logic lab=zp1 spice_ignore="tcleval([::wigwag::sizes::absent zp1])"}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l50 sig_type=std_logic lab=vcp spice_ignore="tcleval([::wigwag::sizes::absent zp1])"}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l51 sig_type=std_logic lab=ezp1 spice_ignore="tcleval([::wigwag::sizes::absent zp1])"}
C {devices/lab_pin.sym} 1060 160 0 1 {name=l52 sig_type=std_logic lab=vdd spice_ignore="tcleval([::wigwag::sizes::absent zp1])"}
C {sky130_fd_pr/pfet_01v8.sym} 1040 320 0 0 {name=MPT
L="tcleval([::wigwag::sizes::l pmirror])"
W="tcleval([::wigwag::sizes::w pmirror])"
nf=1
mult="tcleval([::wigwag::sizes::count pmirror turn])"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
spice_ignore="tcleval([::wigwag::sizes::absent turn])"
}
C {devices/lab_pin.sym} 1060 350 0 1 {name=l53 sig_type=std_logic lab=et spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l54 sig_type=std_logic lab=gp spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l55 sig_type=std_logic lab=vdd spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {devices/lab_pin.sym} 1060 320 0 1 {name=l56 sig_type=std_logic lab=vdd spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {sky130_fd_pr/pfet_01v8.sym} 1040 480 0 0 {name=MPCT
L="tcleval([::wigwag::sizes::l pcascode])"
W="tcleval([::wigwag::sizes::w pcascode])"
nf=1
mult="tcleval([::wigwag::sizes::count pcascode turn])"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
spice_ignore="tcleval([::wigwag::sizes::absent turn])"
}
C {devices/lab_pin.sym} 1060 510 0 1 {name=l57 sig_type=std_logic lab=nt spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l58 sig_type=std_logic lab=vcp spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {devices/lab_pin.sym} 1060 450 0 1 {name=l59 sig_type=std_logic lab=et spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l60 sig_type=std_logic lab=vdd spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
T {I4 mirror, copies to zp1 and the turn} 1340 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=MNCI
L="tcleval([::wigwag::sizes::l ncascode])"
W="tcleval([::wigwag::sizes::w ncascode])"
nf=1
mult="tcleval([::wigwag::sizes::count ncascode input])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=l61 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l62 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1480 30 0 1 {name=l63 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 160 0 0 {name=MNI
L="tcleval([::wigwag::sizes::l nmirror])"
W="tcleval([::wigwag::sizes::w nmirror])"
nf=1
mult="tcleval([::wigwag::sizes::count nmirror input])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 130 0 1 {name=l65 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1440 160 0 0 {name=l66 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1480 190 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 160 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 320 0 0 {name=MNO1
L="tcleval([::wigwag::sizes::l nmirror])"
W="tcleval([::wigwag::sizes::w nmirror])"
nf=1
mult="tcleval([::wigwag::sizes::count nmirror zp1])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
spice_ignore="tcleval([::wigwag::sizes::absent zp1])"
}
C {devices/lab_pin.sym} 1480 290 0 1 {name=l69 sig_type=std_logic lab=fzp1 spice_ignore="tcleval([::wigwag::sizes::absent zp1])"}
C {devices/lab_pin.sym} 1440 320 0 0 {name=l70 sig_type=std_logic lab=d4 spice_ignore="tcleval([::wigwag::sizes::absent zp1])"}
C {devices/lab_pin.sym} 1480 350 0 1 {name=l71 sig_type=std_logic lab=vss spice_ignore="tcleval([::wigwag::sizes::absent zp1])"}
C {devices/lab_pin.sym} 1480 320 0 1 {name=l72 sig_type=std_logic lab=vss spice_ignore="tcleval([::wigwag::sizes::absent zp1])"}
C {sky130_fd_pr/nfet_01v8.sym} 1460 480 0 0 {name=MNCO1
L="tcleval([::wigwag::sizes::l ncascode])"
W="tcleval([::wigwag::sizes::cascode_w zp1 n])"
nf=1
mult="tcleval([::wigwag::sizes::count ncascode zp1])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
spice_ignore="tcleval([::wigwag::sizes::absent zp1])"
}
C {devices/lab_pin.sym} 1480 450 0 1 {name=l73 sig_type=std_logic lab=zp1 spice_ignore="tcleval([::wigwag::sizes::absent zp1])"}
C {devices/lab_pin.sym} 1440 480 0 0 {name=l74 sig_type=std_logic lab=vcn spice_ignore="tcleval([::wigwag::sizes::absent zp1])"}
C {devices/lab_pin.sym} 1480 510 0 1 {name=l75 sig_type=std_logic lab=fzp1 spice_ignore="tcleval([::wigwag::sizes::absent zp1])"}
C {devices/lab_pin.sym} 1480 480 0 1 {name=l76 sig_type=std_logic lab=vss spice_ignore="tcleval([::wigwag::sizes::absent zp1])"}
C {sky130_fd_pr/nfet_01v8.sym} 1460 640 0 0 {name=MNT
L="tcleval([::wigwag::sizes::l nmirror])"
W="tcleval([::wigwag::sizes::w nmirror])"
nf=1
mult="tcleval([::wigwag::sizes::count nmirror turn])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
spice_ignore="tcleval([::wigwag::sizes::absent turn])"
}
C {devices/lab_pin.sym} 1480 610 0 1 {name=l77 sig_type=std_logic lab=ft spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {devices/lab_pin.sym} 1440 640 0 0 {name=l78 sig_type=std_logic lab=d4 spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {devices/lab_pin.sym} 1480 670 0 1 {name=l79 sig_type=std_logic lab=vss spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {devices/lab_pin.sym} 1480 640 0 1 {name=l80 sig_type=std_logic lab=vss spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {sky130_fd_pr/nfet_01v8.sym} 1460 800 0 0 {name=MNCT
L="tcleval([::wigwag::sizes::l ncascode])"
W="tcleval([::wigwag::sizes::w ncascode])"
nf=1
mult="tcleval([::wigwag::sizes::count ncascode turn])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
spice_ignore="tcleval([::wigwag::sizes::absent turn])"
}
C {devices/lab_pin.sym} 1480 770 0 1 {name=l81 sig_type=std_logic lab=pt spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {devices/lab_pin.sym} 1440 800 0 0 {name=l82 sig_type=std_logic lab=vcn spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {devices/lab_pin.sym} 1480 830 0 1 {name=l83 sig_type=std_logic lab=ft spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {devices/lab_pin.sym} 1480 800 0 1 {name=l84 sig_type=std_logic lab=vss spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
T {I3 turned into the z- sink; I4 copy to zp2} 1760 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 0 0 0 {name=MSCI
L="tcleval([::wigwag::sizes::l ncascode])"
W="tcleval([::wigwag::sizes::w ncascode])"
nf=1
mult="tcleval([::wigwag::sizes::count ncascode turn])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
spice_ignore="tcleval([::wigwag::sizes::absent turn])"
}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l85 sig_type=std_logic lab=nt spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l86 sig_type=std_logic lab=vcn spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l87 sig_type=std_logic lab=sn spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l88 sig_type=std_logic lab=vss spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {sky130_fd_pr/nfet_01v8.sym} 1880 160 0 0 {name=MSI
L="tcleval([::wigwag::sizes::l nmirror])"
W="tcleval([::wigwag::sizes::w nmirror])"
nf=1
mult="tcleval([::wigwag::sizes::count nmirror turn])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
spice_ignore="tcleval([::wigwag::sizes::absent turn])"
}
C {devices/lab_pin.sym} 1900 130 0 1 {name=l89 sig_type=std_logic lab=sn spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {devices/lab_pin.sym} 1860 160 0 0 {name=l90 sig_type=std_logic lab=nt spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {devices/lab_pin.sym} 1900 190 0 1 {name=l91 sig_type=std_logic lab=vss spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {devices/lab_pin.sym} 1900 160 0 1 {name=l92 sig_type=std_logic lab=vss spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {sky130_fd_pr/nfet_01v8.sym} 1880 320 0 0 {name=MSO
L="tcleval([::wigwag::sizes::l nmirror])"
W="tcleval([::wigwag::sizes::w nmirror])"
nf=1
mult="tcleval([::wigwag::sizes::count nmirror zn])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
spice_ignore="tcleval([::wigwag::sizes::absent zn])"
}
C {devices/lab_pin.sym} 1900 290 0 1 {name=l93 sig_type=std_logic lab=szn spice_ignore="tcleval([::wigwag::sizes::absent zn])"}
C {devices/lab_pin.sym} 1860 320 0 0 {name=l94 sig_type=std_logic lab=nt spice_ignore="tcleval([::wigwag::sizes::absent zn])"}
C {devices/lab_pin.sym} 1900 350 0 1 {name=l95 sig_type=std_logic lab=vss spice_ignore="tcleval([::wigwag::sizes::absent zn])"}
C {devices/lab_pin.sym} 1900 320 0 1 {name=l96 sig_type=std_logic lab=vss spice_ignore="tcleval([::wigwag::sizes::absent zn])"}
C {sky130_fd_pr/nfet_01v8.sym} 1880 480 0 0 {name=MSCO
L="tcleval([::wigwag::sizes::l ncascode])"
W="tcleval([::wigwag::sizes::w ncascode])"
nf=1
mult="tcleval([::wigwag::sizes::count ncascode zn])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
spice_ignore="tcleval([::wigwag::sizes::absent zn])"
}
C {devices/lab_pin.sym} 1900 450 0 1 {name=l97 sig_type=std_logic lab=zn spice_ignore="tcleval([::wigwag::sizes::absent zn])"}
C {devices/lab_pin.sym} 1860 480 0 0 {name=l98 sig_type=std_logic lab=vcn spice_ignore="tcleval([::wigwag::sizes::absent zn])"}
C {devices/lab_pin.sym} 1900 510 0 1 {name=l99 sig_type=std_logic lab=szn spice_ignore="tcleval([::wigwag::sizes::absent zn])"}
C {devices/lab_pin.sym} 1900 480 0 1 {name=l100 sig_type=std_logic lab=vss spice_ignore="tcleval([::wigwag::sizes::absent zn])"}
C {sky130_fd_pr/nfet_01v8.sym} 1880 640 0 0 {name=MNO2
L="tcleval([::wigwag::sizes::l nmirror])"
W="tcleval([::wigwag::sizes::w nmirror])"
nf=1
mult="tcleval([::wigwag::sizes::count nmirror zp2])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
spice_ignore="tcleval([::wigwag::sizes::absent zp2])"
}
C {devices/lab_pin.sym} 1900 610 0 1 {name=l101 sig_type=std_logic lab=fzp2 spice_ignore="tcleval([::wigwag::sizes::absent zp2])"}
C {devices/lab_pin.sym} 1860 640 0 0 {name=l102 sig_type=std_logic lab=d4 spice_ignore="tcleval([::wigwag::sizes::absent zp2])"}
C {devices/lab_pin.sym} 1900 670 0 1 {name=l103 sig_type=std_logic lab=vss spice_ignore="tcleval([::wigwag::sizes::absent zp2])"}
C {devices/lab_pin.sym} 1900 640 0 1 {name=l104 sig_type=std_logic lab=vss spice_ignore="tcleval([::wigwag::sizes::absent zp2])"}
C {sky130_fd_pr/nfet_01v8.sym} 1880 800 0 0 {name=MNCO2
L="tcleval([::wigwag::sizes::l ncascode])"
W="tcleval([::wigwag::sizes::cascode_w zp2 n])"
nf=1
mult="tcleval([::wigwag::sizes::count ncascode zp2])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
spice_ignore="tcleval([::wigwag::sizes::absent zp2])"
}
C {devices/lab_pin.sym} 1900 770 0 1 {name=l105 sig_type=std_logic lab=zp2 spice_ignore="tcleval([::wigwag::sizes::absent zp2])"}
C {devices/lab_pin.sym} 1860 800 0 0 {name=l106 sig_type=std_logic lab=vcn spice_ignore="tcleval([::wigwag::sizes::absent zp2])"}
C {devices/lab_pin.sym} 1900 830 0 1 {name=l107 sig_type=std_logic lab=fzp2 spice_ignore="tcleval([::wigwag::sizes::absent zp2])"}
C {devices/lab_pin.sym} 1900 800 0 1 {name=l108 sig_type=std_logic lab=vss spice_ignore="tcleval([::wigwag::sizes::absent zp2])"}
T {I4 turned into the z- source; I3 copy to zp2} 2180 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=MRCI
L="tcleval([::wigwag::sizes::l pcascode])"
W="tcleval([::wigwag::sizes::w pcascode])"
nf=1
mult="tcleval([::wigwag::sizes::count pcascode turn])"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
spice_ignore="tcleval([::wigwag::sizes::absent turn])"
}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l109 sig_type=std_logic lab=pt spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l110 sig_type=std_logic lab=vcp spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l111 sig_type=std_logic lab=rn spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l112 sig_type=std_logic lab=vdd spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {sky130_fd_pr/pfet_01v8.sym} 2300 160 0 0 {name=MRI
L="tcleval([::wigwag::sizes::l pmirror])"
W="tcleval([::wigwag::sizes::w pmirror])"
nf=1
mult="tcleval([::wigwag::sizes::count pmirror turn])"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
spice_ignore="tcleval([::wigwag::sizes::absent turn])"
}
C {devices/lab_pin.sym} 2320 190 0 1 {name=l113 sig_type=std_logic lab=rn spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {devices/lab_pin.sym} 2280 160 0 0 {name=l114 sig_type=std_logic lab=pt spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {devices/lab_pin.sym} 2320 130 0 1 {name=l115 sig_type=std_logic lab=vdd spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {devices/lab_pin.sym} 2320 160 0 1 {name=l116 sig_type=std_logic lab=vdd spice_ignore="tcleval([::wigwag::sizes::absent turn])"}
C {sky130_fd_pr/pfet_01v8.sym} 2300 320 0 0 {name=MRO
L="tcleval([::wigwag::sizes::l pmirror])"
W="tcleval([::wigwag::sizes::w pmirror])"
nf=1
mult="tcleval([::wigwag::sizes::count pmirror zn])"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
spice_ignore="tcleval([::wigwag::sizes::absent zn])"
}
C {devices/lab_pin.sym} 2320 350 0 1 {name=l117 sig_type=std_logic lab=rzn spice_ignore="tcleval([::wigwag::sizes::absent zn])"}
C {devices/lab_pin.sym} 2280 320 0 0 {name=l118 sig_type=std_logic lab=pt spice_ignore="tcleval([::wigwag::sizes::absent zn])"}
C {devices/lab_pin.sym} 2320 290 0 1 {name=l119 sig_type=std_logic lab=vdd spice_ignore="tcleval([::wigwag::sizes::absent zn])"}
C {devices/lab_pin.sym} 2320 320 0 1 {name=l120 sig_type=std_logic lab=vdd spice_ignore="tcleval([::wigwag::sizes::absent zn])"}
C {sky130_fd_pr/pfet_01v8.sym} 2300 480 0 0 {name=MRCO
L="tcleval([::wigwag::sizes::l pcascode])"
W="tcleval([::wigwag::sizes::w pcascode])"
nf=1
mult="tcleval([::wigwag::sizes::count pcascode zn])"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
spice_ignore="tcleval([::wigwag::sizes::absent zn])"
}
C {devices/lab_pin.sym} 2320 510 0 1 {name=l121 sig_type=std_logic lab=zn spice_ignore="tcleval([::wigwag::sizes::absent zn])"}
C {devices/lab_pin.sym} 2280 480 0 0 {name=l122 sig_type=std_logic lab=vcp spice_ignore="tcleval([::wigwag::sizes::absent zn])"}
C {devices/lab_pin.sym} 2320 450 0 1 {name=l123 sig_type=std_logic lab=rzn spice_ignore="tcleval([::wigwag::sizes::absent zn])"}
C {devices/lab_pin.sym} 2320 480 0 1 {name=l124 sig_type=std_logic lab=vdd spice_ignore="tcleval([::wigwag::sizes::absent zn])"}
C {sky130_fd_pr/pfet_01v8.sym} 2300 640 0 0 {name=MPO2
L="tcleval([::wigwag::sizes::l pmirror])"
W="tcleval([::wigwag::sizes::w pmirror])"
nf=1
mult="tcleval([::wigwag::sizes::count pmirror zp2])"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
spice_ignore="tcleval([::wigwag::sizes::absent zp2])"
}
C {devices/lab_pin.sym} 2320 670 0 1 {name=l125 sig_type=std_logic lab=ezp2 spice_ignore="tcleval([::wigwag::sizes::absent zp2])"}
C {devices/lab_pin.sym} 2280 640 0 0 {name=l126 sig_type=std_logic lab=gp spice_ignore="tcleval([::wigwag::sizes::absent zp2])"}
C {devices/lab_pin.sym} 2320 610 0 1 {name=l127 sig_type=std_logic lab=vdd spice_ignore="tcleval([::wigwag::sizes::absent zp2])"}
C {devices/lab_pin.sym} 2320 640 0 1 {name=l128 sig_type=std_logic lab=vdd spice_ignore="tcleval([::wigwag::sizes::absent zp2])"}
C {sky130_fd_pr/pfet_01v8.sym} 2300 800 0 0 {name=MPCO2
L="tcleval([::wigwag::sizes::l pcascode])"
W="tcleval([::wigwag::sizes::cascode_w zp2 p])"
nf=1
mult="tcleval([::wigwag::sizes::count pcascode zp2])"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
spice_ignore="tcleval([::wigwag::sizes::absent zp2])"
}
C {devices/lab_pin.sym} 2320 830 0 1 {name=l129 sig_type=std_logic lab=zp2 spice_ignore="tcleval([::wigwag::sizes::absent zp2])"}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l130 sig_type=std_logic lab=vcp spice_ignore="tcleval([::wigwag::sizes::absent zp2])"}
C {devices/lab_pin.sym} 2320 770 0 1 {name=l131 sig_type=std_logic lab=ezp2 spice_ignore="tcleval([::wigwag::sizes::absent zp2])"}
C {devices/lab_pin.sym} 2320 800 0 1 {name=l132 sig_type=std_logic lab=vdd spice_ignore="tcleval([::wigwag::sizes::absent zp2])"}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=y}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=x}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=zp1 spice_ignore="tcleval([::wigwag::sizes::absent zp1])"}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=zp2 spice_ignore="tcleval([::wigwag::sizes::absent zp2])"}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=zn spice_ignore="tcleval([::wigwag::sizes::absent zn])"}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=bp}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=bn}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=vcp}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=vcn}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=wn}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=wp}
