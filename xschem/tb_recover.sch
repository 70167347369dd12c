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
C {devices/code_shown.sym} 300 220 0 0 {name=bench only_toplevel=false value="* the DAC stand-in: IO2 = (a + code) Iu and a fixed IO1, ideal sources of this bench
.param code=8
vdd vdd 0 \{vdd\}
vcm vcm 0 \{vcm\}
iib1 vdd ib1 \{io1\}
iib2 vdd ib2 \{(a + code) * iu\}
* outputs into sources held at vcm, as the X input of a following section
vapp app vcm 0
vapn apn vcm 0
iin 0 iin dc 0
.nodeset v(iin)=\{vcm\}
* Node cap is inside the core, so the operating point holds it at a rail
* through .ic and the transient lets it go at t = 0. The transient runs
* without uic, because only then does .ic reach every piece of an extracted net.
.param rail=0
.ic v(xdut.cap)=\{rail\}
.csparam vcm_level=\{vcm\} vdd_level=\{vdd\}
.control
echo code high rail_v start_v cap_offset_v iin_offset_v > recover.txt
foreach code 0 8 15
  foreach high 0 1
    alterparam code = $code
    if $high = 1
      alterparam rail = $&vdd_level
    else
      alterparam rail = 0
    end
    reset
    tran 10n 20u
    let last = length(time) - 1
    let rail_v = $high * vdd_level
    let start_v = v(xdut.cap)[0]
    let cap_offset_v = v(xdut.cap)[last] - vcm_level
    let iin_offset_v = v(iin)[last] - vcm_level
    echo code $code from vdd $high start $&start_v cap $&cap_offset_v iin $&iin_offset_v
    echo $code $high $&rail_v $&start_v $&cap_offset_v $&iin_offset_v >> recover.txt
  end
end
.endc
"}
T {Allpass recovery bench: node cap released from vss and from vdd at codes 0, 8 and 15, the core on its own bias, for wigwag/recover.tcl} -200 -300 0 0 0.4 0.4 {}
