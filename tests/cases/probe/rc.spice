* 100 kOhm || 0.1 pF on wp and 200 kOhm || 0.2 pF on the port ib1; iin also drives 1 A into wp while its AC is on
.subckt allpass vdd vss vcm iin app apn ib1 ib2
Riin iin vss 1k
Gin vss wp iin vss 1m
Rwp wp vss 100k
Cwp wp vss 0.1p
Rib1 ib1 vss 200k
Cib1 ib1 vss 0.2p
.ends allpass
