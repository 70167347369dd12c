** typed for tests/budget.test in the form xschem writes tb_mc: IO1 3 uA, a = 2, Iu 112.497 nA
Xdut vdd 0 vcm iin app apn ib1 ib2 allpass
.param io1=3e-6 a=2 iu=1.12497e-7
.param code=8
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
iib1 vdd ib1 {io1}
iib2 vdd ib2 {(a + code) * iu}
iin 0 iin dc 0 ac 1
.control
op
wrdata mc.txt i(vapp)
.endc
.end
