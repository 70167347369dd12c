v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {conveyor.sym} 0 0 0 0 {name=x1 cell=cccii1}
C {devices/lab_pin.sym} -100 -160 0 0 {name=l1 sig_type=std_logic lab=vcm}
C {devices/noconn.sym} -100 -160 0 0 {name=n1}
C {devices/lab_pin.sym} -100 -120 0 0 {name=l2 sig_type=std_logic lab=x1}
C {devices/noconn.sym} -100 -120 0 0 {name=n2}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l3 sig_type=std_logic lab=bp1}
C {devices/noconn.sym} -100 -80 0 0 {name=n3}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l4 sig_type=std_logic lab=bn1}
C {devices/noconn.sym} -100 -40 0 0 {name=n4}
C {devices/lab_pin.sym} -100 0 0 0 {name=l5 sig_type=std_logic lab=vcp1}
C {devices/noconn.sym} -100 0 0 0 {name=n5}
C {devices/lab_pin.sym} -100 40 0 0 {name=l6 sig_type=std_logic lab=vcn1}
C {devices/noconn.sym} -100 40 0 0 {name=n6}
C {devices/lab_pin.sym} -100 80 0 0 {name=l7 sig_type=std_logic lab=wn}
C {devices/noconn.sym} -100 80 0 0 {name=n7}
C {devices/lab_pin.sym} -100 120 0 0 {name=l8 sig_type=std_logic lab=wp}
C {devices/noconn.sym} -100 120 0 0 {name=n8}
C {devices/lab_pin.sym} 100 -40 0 1 {name=l9 sig_type=std_logic lab=apn}
C {devices/noconn.sym} 100 -40 0 1 {name=n9}
C {devices/lab_pin.sym} 100 0 0 1 {name=l10 sig_type=std_logic lab=cap}
C {devices/noconn.sym} 100 0 0 1 {name=n10}
C {devices/lab_pin.sym} 100 40 0 1 {name=l11 sig_type=std_logic lab=app}
C {devices/noconn.sym} 100 40 0 1 {name=n11}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/noconn.sym} -20 -200 0 0 {name=n12}
C {devices/lab_pin.sym} 20 200 0 1 {name=l13 sig_type=std_logic lab=0}
C {devices/noconn.sym} 20 200 0 1 {name=n13}
C {conveyor_zp.sym} 600 0 0 0 {name=x2 cell=cccii2}
C {devices/lab_pin.sym} 500 -160 0 0 {name=l14 sig_type=std_logic lab=cap}
C {devices/noconn.sym} 500 -160 0 0 {name=n14}
C {devices/lab_pin.sym} 500 -120 0 0 {name=l15 sig_type=std_logic lab=x2}
C {devices/noconn.sym} 500 -120 0 0 {name=n15}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l16 sig_type=std_logic lab=bp2}
C {devices/noconn.sym} 500 -80 0 0 {name=n16}
C {devices/lab_pin.sym} 500 -40 0 0 {name=l17 sig_type=std_logic lab=bn2}
C {devices/noconn.sym} 500 -40 0 0 {name=n17}
C {devices/lab_pin.sym} 500 0 0 0 {name=l18 sig_type=std_logic lab=vcp2}
C {devices/noconn.sym} 500 0 0 0 {name=n18}
C {devices/lab_pin.sym} 500 40 0 0 {name=l19 sig_type=std_logic lab=vcn2}
C {devices/noconn.sym} 500 40 0 0 {name=n19}
C {devices/lab_pin.sym} 500 80 0 0 {name=l20 sig_type=std_logic lab=wn}
C {devices/noconn.sym} 500 80 0 0 {name=n20}
C {devices/lab_pin.sym} 500 120 0 0 {name=l21 sig_type=std_logic lab=wp}
C {devices/noconn.sym} 500 120 0 0 {name=n21}
C {devices/lab_pin.sym} 700 -40 0 1 {name=l22 sig_type=std_logic lab=cap}
C {devices/noconn.sym} 700 -40 0 1 {name=n22}
C {devices/lab_pin.sym} 700 0 0 1 {name=l23 sig_type=std_logic lab=iin}
C {devices/noconn.sym} 700 0 0 1 {name=n23}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/noconn.sym} 580 -200 0 0 {name=n25}
C {devices/lab_pin.sym} 620 200 0 1 {name=l26 sig_type=std_logic lab=0}
C {devices/noconn.sym} 620 200 0 1 {name=n26}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 20 0 0 {name=CN
W="tcleval([::wigwag::sizes::capacitor_side])"
L="tcleval([::wigwag::sizes::capacitor_side])"
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -10 0 0 {name=l30 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 300 50 0 0 {name=l31 sig_type=std_logic lab=cap}
C {sky130_fd_pr/nfet_01v8.sym} 280 160 0 0 {name=ML
L="tcleval([::wigwag::sizes::core ML l])"
W="tcleval([::wigwag::sizes::core ML w])"
nf=1
mult="tcleval([::wigwag::sizes::core ML m])"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 130 0 1 {name=l32 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 260 160 0 0 {name=l33 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 300 190 0 1 {name=l34 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 300 160 0 1 {name=l35 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -200 300 0 0 {name=sizes only_toplevel=false value="tcleval(.param io1=[::wigwag::sizes::get cccii1 bias io] io2=[::wigwag::sizes::bias_current [::wigwag::sizes::get cccii2] 8]
.param unit1=[::wigwag::sizes::unit_current cccii1 8] unit2=[::wigwag::sizes::unit_current cccii2 8]
.param forward=[::wigwag::sizes::get local_bias forward]
.param code0=[expr [::wigwag::sizes::get cccii2 bias a] / ([::wigwag::sizes::get cccii2 bias a] + 8.0)] code15=[expr ([::wigwag::sizes::get cccii2 bias a] + 15.0) / ([::wigwag::sizes::get cccii2 bias a] + 8.0)]
[::wigwag::sizes::bench_replicas 1 io1 unit1]
[::wigwag::sizes::bench_replicas 2 code_scale*io2 code_scale*unit2])"}
C {devices/code_shown.sym} 400 300 0 0 {name=bench only_toplevel=false value="* CCCII2's bias ratios at codes 0 and 15, and the rails, for the control section
.csparam code0=\{code0\} code15=\{code15\} vcm_level=\{vcm\} vdd_level=\{vdd\}
* code_scale sets the bias of CCCII2, whose replicas are above
.param code_scale=1
vdd vdd 0 \{vdd\}
vcm vcm 0 \{vcm\}
vwn wn vcm \{forward\}
vwp vcm wp \{forward\}
* the allpass loop: ix1 sensed between iin and X1, X2 and both outputs of CCCII1 at vcm
iin 0 iin dc 0 ac 1
vsx1 iin x1 0
vsx2 vcm x2 0
vapp app vcm 0
vapn apn vcm 0
* The loop also rests with node cap near a rail, so the operating point
* starts from vcm on the loop nodes.
.nodeset v(cap)=\{vcm\} v(iin)=\{vcm\} v(x1)=\{vcm\}
* node cap held at a rail for the first microsecond of a transient, then let go
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
shold cap hold release 0 hold_switch
vhold hold 0 0
vrelease release 0 dc 0 pwl(0 1 1u 1 1.1u 0)
.control
set wr_singlescale
set wr_vecnames
let worst_cap = 0
let worst_iin = 0
foreach code 0 8 15
  if $code = 0
    alterparam code_scale = $&code0
  end
  if $code = 8
    alterparam code_scale = 1
  end
  if $code = 15
    alterparam code_scale = $&code15
  end
  * response of ix1 to iin up to 1 GHz, written only from the rest point at vcm
  reset
  op
  let rest = abs(v(cap) - vcm_level)
  if rest < 0.1
    ac dec 400 30e6 1e9
    let ixr = real(i(vsx1))
    let ixi = imag(i(vsx1))
    wrdata hf_\{$code\}.txt ixr ixi
  else
    echo code $code rests with node cap $&rest V from vcm; no response written
  end
  foreach high 0 1
    reset
    if $high = 1
      alter vhold dc = $&vdd_level
    end
    tran 10n 20u
    let cap_offset = abs(v(cap)[length(time) - 1] - vcm_level)
    let iin_offset = abs(v(iin)[length(time) - 1] - vcm_level)
    echo code $code from vdd $high cap $&cap_offset iin $&iin_offset
    if cap_offset > worst_cap
      let worst_cap = cap_offset
    end
    if iin_offset > worst_iin
      let worst_iin = iin_offset
    end
    alter vhold dc = 0
  end
end
let cap_offset_mv = 1000 * worst_cap
let iin_offset_mv = 1000 * worst_iin
print cap_offset_mv iin_offset_mv
.endc"}
T {Conveyor loop at codes 0, 8 and 15: response of ix1 to iin from 30 MHz to 1 GHz, and node cap released from either rail must come back to vcm} -200 -300 0 0 0.4 0.4 {}
