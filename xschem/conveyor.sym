v {xschem version=3.4.7 file_version=1.2}
K {type=primitive
format="@spiceprefix@name @pinlist @cell"
template="name=x1 cell=cccii1 spiceprefix=X"}
G {}
V {}
S {}
E {}
B 4 -80 -180 80 180 {}
T {@cell} -30 -200 0 0 0.3 0.3 {}
T {@name} -30 185 0 0 0.25 0.25 {}
L 4 -100 -160 -80 -160 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=y dir=in}
T {y} -75 -166 0 0 0.2 0.2 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=x dir=inout}
T {x} -75 -126 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=zp1 dir=out}
T {zp1} 75 -46 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=zp2 dir=out}
T {zp2} 75 -6 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=zn dir=out}
T {zn} 75 34 0 1 0.2 0.2 {}
L 4 -20 -200 -20 -180 {}
B 5 -22.5 -202.5 -17.5 -197.5 {name=vdd dir=inout}
T {vdd} -28 -175 0 0 0.2 0.2 {}
L 4 20 200 20 180 {}
B 5 17.5 197.5 22.5 202.5 {name=vss dir=inout}
T {vss} 12 160 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=bp dir=in}
T {bp} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=bn dir=in}
T {bn} -75 -46 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcp dir=in}
T {vcp} -75 -6 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vcn dir=in}
T {vcn} -75 34 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=wn dir=in}
T {wn} -75 74 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=wp dir=in}
T {wp} -75 114 0 0 0.2 0.2 {}
