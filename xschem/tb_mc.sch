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
C {devices/code_shown.sym} 300 220 0 0 {name=bench only_toplevel=false value="* the DAC stand-in at the nominal code, ideal sources of this bench
.param code=8
vdd vdd 0 \{vdd\}
vcm vcm 0 \{vcm\}
iib1 vdd ib1 \{io1\}
iib2 vdd ib2 \{(a + code) * iu\}
* outputs into sources held at vcm, as the X input of a following section
vapp app vcm 0
vapn apn vcm 0
* The loop also rests with node cap near a rail, so the operating point
* starts from vcm on the loop nodes.
.nodeset v(xdut.cap)=\{vcm\} v(iin)=\{vcm\}
iin 0 iin dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
op
let cap_offset_mv = 1e3 * (v(xdut.cap) - v(vcm))
print cap_offset_mv
ac dec 100 10e3 100e6
let app_re = real(i(vapp))
let app_im = imag(i(vapp))
let apn_re = real(i(vapn))
let apn_im = imag(i(vapn))
wrdata mc.txt app_re app_im apn_re apn_im
.endc
"}
T {Allpass mismatch bench: code 8, AP+ and AP- over 10 kHz to 100 MHz for one mismatch sample, for the post script wigwag/mc.tcl} -200 -300 0 0 0.4 0.4 {}
