v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {conveyor.sym} 0 0 0 0 {name=x1 cell=cccii1}
C {devices/lab_pin.sym} -100 -160 0 0 {name=l1 sig_type=std_logic lab=y1}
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
C {devices/lab_pin.sym} 100 -40 0 1 {name=l9 sig_type=std_logic lab=za1}
C {devices/noconn.sym} 100 -40 0 1 {name=n9}
C {devices/lab_pin.sym} 100 0 0 1 {name=l10 sig_type=std_logic lab=zb1}
C {devices/noconn.sym} 100 0 0 1 {name=n10}
C {devices/lab_pin.sym} 100 40 0 1 {name=l11 sig_type=std_logic lab=zc1}
C {devices/noconn.sym} 100 40 0 1 {name=n11}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/noconn.sym} -20 -200 0 0 {name=n12}
C {devices/lab_pin.sym} 20 200 0 1 {name=l13 sig_type=std_logic lab=0}
C {devices/noconn.sym} 20 200 0 1 {name=n13}
C {conveyor_zp.sym} 600 0 0 0 {name=x2 cell=cccii2}
C {devices/lab_pin.sym} 500 -160 0 0 {name=l14 sig_type=std_logic lab=y2}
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
C {devices/lab_pin.sym} 700 -40 0 1 {name=l22 sig_type=std_logic lab=za2}
C {devices/noconn.sym} 700 -40 0 1 {name=n22}
C {devices/lab_pin.sym} 700 0 0 1 {name=l23 sig_type=std_logic lab=zb2}
C {devices/noconn.sym} 700 0 0 1 {name=n23}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/noconn.sym} 580 -200 0 0 {name=n25}
C {devices/lab_pin.sym} 620 200 0 1 {name=l26 sig_type=std_logic lab=0}
C {devices/noconn.sym} 620 200 0 1 {name=n26}
C {devices/code_shown.sym} -200 300 0 0 {name=sizes only_toplevel=false value="tcleval(.param io1=[::wigwag::sizes::get cccii1 bias io] io2=[::wigwag::sizes::bias_current [::wigwag::sizes::get cccii2] 8]
.param unit1=[::wigwag::sizes::unit_current cccii1 8] unit2=[::wigwag::sizes::unit_current cccii2 8]
.param forward=[::wigwag::sizes::get local_bias forward]
.param c1zp1=[::wigwag::sizes::gain cccii1 zp1] c1zp2=[::wigwag::sizes::gain cccii1 zp2] c1zn=[::wigwag::sizes::gain cccii1 zn]
.param c2zp1=[::wigwag::sizes::gain cccii2 zp1] c2zp2=[::wigwag::sizes::gain cccii2 zp2]
.param low=[expr [::wigwag::sizes::get cccii2 bias a] / ([::wigwag::sizes::get cccii2 bias a] + 8.0)] high=[expr ([::wigwag::sizes::get cccii2 bias a] + 15.0) / ([::wigwag::sizes::get cccii2 bias a] + 8.0)]
[::wigwag::sizes::bench_replicas 1 bias_scale*io1 bias_scale*unit1]
[::wigwag::sizes::bench_replicas 2 bias_scale*io2 bias_scale*unit2])"}
C {devices/code_shown.sym} 400 300 0 0 {name=bench only_toplevel=false value="* the nominal gains and the code-0 and code-15 bias ratios, for the control section
.csparam c1zp1=\{c1zp1\} c1zp2=\{c1zp2\} c1zn=\{c1zn\} c2zp1=\{c2zp1\} c2zp2=\{c2zp2\}
.csparam low=\{low\} high=\{high\}
* bias_scale sets the bias of both conveyors, whose replicas are above
.param bias_scale=1
vdd vdd 0 \{vdd\}
vcm vcm 0 \{vcm\}
vwn wn vcm \{forward\}
vwp vcm wp \{forward\}
* Y and the outputs held at vcm through sense sources, X fed by a current
vy1 y1 vcm dc 0 ac 0
vy2 y2 vcm dc 0 ac 0
ix1 vcm x1 dc 0 ac 1
ix2 vcm x2 dc 0 ac 1
vza1 vcm za1 0
vzb1 vcm zb1 0
vzc1 vcm zc1 0
vza2 vcm za2 0
vzb2 vcm zb2 0
.control
* Rx at the bias of codes 0, 15 and 8
alterparam bias_scale = $&low
reset
ac lin 1 1e3 1e3
let c1_rx_low_ohm = real(v(x1))
let c2_rx_low_ohm = real(v(x2))
print c1_rx_low_ohm c2_rx_low_ohm
alterparam bias_scale = $&high
reset
ac lin 1 1e3 1e3
let c1_rx_high_ohm = real(v(x1))
let c2_rx_high_ohm = real(v(x2))
print c1_rx_high_ohm c2_rx_high_ohm
alterparam bias_scale = 1
reset
ac lin 1 1e3 1e3
let c1_rx_ohm = real(v(x1))
let c2_rx_ohm = real(v(x2))
let c1_alpha1 = real(i(vza1)) / c1zp1
let c1_alpha2 = real(i(vzb1)) / c1zp2
let c1_gamma = -real(i(vzc1)) / c1zn
let c2_alpha1 = real(i(vza2)) / c2zp1
let c2_alpha2 = real(i(vzb2)) / c2zp2
print c1_rx_ohm c2_rx_ohm c1_alpha1 c1_alpha2 c1_gamma c2_alpha1 c2_alpha2
* beta with Y driven and no current into X
alter @ix1[acmag] = 0
alter @ix2[acmag] = 0
alter @vy1[acmag] = 1
alter @vy2[acmag] = 1
ac lin 1 1e3 1e3
let c1_beta = real(v(x1))
let c2_beta = real(v(x2))
print c1_beta c2_beta
.endc"}
T {Conveyor characterisation: Rx at three bias currents, the gain of each output over its nominal gain and beta at the design bias} -200 -300 0 0 0.4 0.4 {}
