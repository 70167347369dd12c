* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=1
.option seed=3
.temp 27
.param vdd=1.8
.param vcm=0.95
.include cells.spice
Xdut vdd 0 vcm iin app apn ib1 ib2 allpass
.param code=8
.control
tran 20n 60u uic
.endc
.end
