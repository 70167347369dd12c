* The cells of bench powerup
* allpass, extracted by Magic
.subckt allpass vdd vss vcm iin app apn ib1 ib2
X0 cap vcn xx2_fzp1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.35
Cw1 cap vss 4.9e-14
.ends
