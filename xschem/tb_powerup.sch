v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {allpass.sym} 0 0 0 0 {name=dut}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l1 sig_type=std_logic lab=vcm}
C {devices/noconn.sym} -100 -80 0 0 {name=n1}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l2 sig_type=std_logic lab=iin}
C {devices/noconn.sym} -100 -40 0 0 {name=n2}
C {devices/lab_pin.sym} -100 40 0 0 {name=l3 sig_type=std_logic lab=ib1}
C {devices/noconn.sym} -100 40 0 0 {name=n3}
C {devices/lab_pin.sym} -100 80 0 0 {name=l4 sig_type=std_logic lab=ib2}
C {devices/noconn.sym} -100 80 0 0 {name=n4}
C {devices/lab_pin.sym} 100 -40 0 1 {name=l5 sig_type=std_logic lab=app}
C {devices/noconn.sym} 100 -40 0 1 {name=n5}
C {devices/lab_pin.sym} 100 0 0 1 {name=l6 sig_type=std_logic lab=apn}
C {devices/noconn.sym} 100 0 0 1 {name=n6}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/noconn.sym} -20 -140 0 0 {name=n7}
C {devices/lab_pin.sym} 20 140 0 1 {name=l8 sig_type=std_logic lab=0}
C {devices/noconn.sym} 20 140 0 1 {name=n8}
C {devices/code_shown.sym} -200 220 0 0 {name=sizes only_toplevel=false value="tcleval(.param io1=[::wigwag::sizes::get cccii1 bias io] a=[::wigwag::sizes::get cccii2 bias a] iu=[::wigwag::sizes::get cccii2 bias unit])"}
C {devices/code_shown.sym} 300 220 0 0 {name=bench only_toplevel=false value="* the DAC stand-in, switched on after the supply: IO2 = (a + code) Iu and a fixed IO1
.param code=8
* powered = 0: supply ramp from zero in 10 us, bias on 20 us later in 100 ns
* powered = 1: supply and bias on from the start
.param powered=0 ramp=10u bias_on=30u edge=100n
vdd vdd 0 pwl(0 \{powered * vdd\} \{ramp\} \{vdd\})
vcm vcm 0 pwl(0 \{powered * vcm\} \{ramp\} \{vcm\})
iib1 vdd ib1 pwl(0 \{powered * io1\} \{bias_on\} \{powered * io1\} \{bias_on + edge\} \{io1\})
iib2 vdd ib2 pwl(0 \{powered * (a + code) * iu\} \{bias_on\} \{powered * (a + code) * iu\} \{bias_on + edge\} \{(a + code) * iu\})
* outputs into sources held at vcm, as the X input of a following section
vapp app vcm 0
vapn apn vcm 0
* the input source: no signal, 10 MOhm and 50 fF to vcm
iin vcm iin dc 0
rin iin vcm 10meg
cin iin vcm 50f
* The power-up runs start from zero on every node (uic). The release runs
* solve the operating point with iin held at vss by .ic and let it go at
* t = 0, without uic, as the recover bench does with node cap.
.ic v(iin)=0
.csparam vcm_level=\{vcm\}
.control
echo run code start_v cap_offset_v iin_offset_v idd_a > powerup.txt
foreach code 0 8 15
  alterparam code = $code
  alterparam powered = 0
  reset
  tran 100n 60u uic
  let last = length(time) - 1
  let start_v = v(vdd)[0]
  let cap_offset_v = v(xdut.cap)[last] - vcm_level
  let iin_offset_v = v(iin)[last] - vcm_level
  let idd_a = -i(vdd)[last]
  echo power-up code $code cap $&cap_offset_v iin $&iin_offset_v idd $&idd_a
  echo 0 $code $&start_v $&cap_offset_v $&iin_offset_v $&idd_a >> powerup.txt
  alterparam powered = 1
  reset
  tran 50n 20u
  let last = length(time) - 1
  let start_v = v(iin)[0]
  let cap_offset_v = v(xdut.cap)[last] - vcm_level
  let iin_offset_v = v(iin)[last] - vcm_level
  let idd_a = -i(vdd)[last]
  echo release code $code cap $&cap_offset_v iin $&iin_offset_v idd $&idd_a
  echo 1 $code $&start_v $&cap_offset_v $&iin_offset_v $&idd_a >> powerup.txt
end
.endc
"}
T {Allpass power-up bench: the supply ramps in 10 us and the bias switches on 20 us later in 100 ns, and iin is released from vss, at codes 0, 8 and 15 on the core with its own bias, for wigwag/powerup.tcl} -200 -300 0 0 0.4 0.4 {}
