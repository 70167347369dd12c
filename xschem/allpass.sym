v {xschem version=3.4.7 file_version=1.2}
K {type=primitive
format="@spiceprefix@name @pinlist allpass"
template="name=x1 spiceprefix=X"}
G {}
V {}
S {}
E {}
B 4 -80 -120 80 120 {}
T {allpass} -30 -140 0 0 0.3 0.3 {}
T {@name} -30 125 0 0 0.25 0.25 {}
L 4 -20 -140 -20 -120 {}
B 5 -22.5 -142.5 -17.5 -137.5 {name=vdd dir=inout}
T {vdd} -28 -115 0 0 0.2 0.2 {}
L 4 20 140 20 120 {}
B 5 17.5 137.5 22.5 142.5 {name=vss dir=inout}
T {vss} 12 100 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vcm dir=inout}
T {vcm} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=iin dir=inout}
T {iin} -75 -46 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=app dir=out}
T {app} 75 -46 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=apn dir=out}
T {apn} 75 -6 0 1 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ib1 dir=in}
T {ib1} -75 34 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=ib2 dir=in}
T {ib2} -75 74 0 0 0.2 0.2 {}
