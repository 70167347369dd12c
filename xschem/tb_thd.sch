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
.param frequency=2e6 amplitude=10e-6
iin 0 iin dc 0 ac 1 sin(0 \{amplitude\} \{frequency\})
.control
set wr_singlescale
set wr_vecnames
echo code f0_hz > thd_f0.txt
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  * f0: the AP+ phase crosses 90 degrees where its real part turns positive
  op
  ac dec 200 100e3 10e6
  let app_re = real(i(vapp))
  meas ac f0 when app_re=0 rise=1
  set f0_value = \"$&f0\"
  let period = 1 / f0
  let step = period / 200
  let stop = 20 * period
  set tstep = \"$&step\"
  set tstop = \"$&stop\"
  alterparam frequency = $f0_value
  echo $code $f0_value >> thd_f0.txt
  foreach peak 20 80
    if $peak = 20
      alterparam amplitude = 10e-6
    else
      alterparam amplitude = 40e-6
    end
    reset
    tran $tstep $tstop 0 $tstep
    linearize
    let app = i(vapp)
    let apn = i(vapn)
    wrdata thd_\{$peak\}_\{$code\}.txt app apn
  end
  * Drop this code's plots, which hold every node of the extracted core, so
  * that the 16 codes do not pile up about 1 GB.
  destroy all
end
.endc
"}
T {Allpass thd bench: every code, sine at its own measured f0, 20 and 80 uA peak-to-peak, for wigwag/thd.tcl} -200 -300 0 0 0.4 0.4 {}
