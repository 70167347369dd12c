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
* The loop also rests with node cap near a rail, so the operating point
* starts from vcm on the loop nodes.
.nodeset v(xdut.cap)=\{vcm\} v(iin)=\{vcm\}
iin 0 iin dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
* the largest supply over the codes, ideal IO1 and IO2 included, kept in the const plot
setplot const
let idd_most = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  op
  let idd_now = -1e6 * i(vdd)
  if idd_now > const.idd_most
    let const.idd_most = idd_now
  end
  if $code = 8
    let drop_p_v = v(vdd) - v(xdut.rp)
    let drop_n_v = v(xdut.rn)
    let well_n_v = v(xdut.wn) - v(vcm)
    let well_p_v = v(vcm) - v(xdut.wp)
    let idd_ua = -1e6 * i(vdd)
    print drop_p_v drop_n_v well_n_v well_p_v idd_ua
  end
  ac dec 100 10e3 1e9
  let app_re = real(i(vapp))
  let app_im = imag(i(vapp))
  let apn_re = real(i(vapn))
  let apn_im = imag(i(vapn))
  let vin_re = real(v(iin))
  let vin_im = imag(v(iin))
  wrdata ac_\{$code\}.txt app_re app_im apn_re apn_im vin_re vin_im
end
setplot const
let core_idd_max_ua = idd_most
print core_idd_max_ua
.endc
"}
T {Allpass ac bench: AP+ and AP- over 10 kHz to 1 GHz at all 16 codes, for the post script wigwag/ac.tcl} -200 -300 0 0 0.4 0.4 {}
