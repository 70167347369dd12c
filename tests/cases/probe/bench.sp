* ac bench, cut down
.param code=8
.include cells.spice
Xdut vdd 0 vcm iin app apn ib1 ib2 allpass
vdd vdd 0 1.8
vcm vcm 0 0.95
iin 0 iin dc 0 ac 1
.control
op
.endc
.end
