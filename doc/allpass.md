# Allpass core

The cell `allpass` is the first-order current-mode allpass of "Cascadable
current-mode first-order allpass filter using current controlled conveyors":
the two conveyor cells, the grounded cap_mim_m3_1 behind the lead resistor
Rz, and the local bias that turns the two bias currents IO1 and IO2 into the
gate voltages each conveyor needs. It is drawn in xschem/allpass.sch, laid
out whole by the layout generator (layout/allpass.place.tcl) and signed off
as a cell of its own. CCCII1 takes the input current at its X terminal, and
CCCII2, biased by IO2, sets the pole with C:

    ix1/iin = (s Rx2 C / (α2 β2 g2) - 1) / (s Rx2 C / (α2 β2 g2) + 1)

AP+ is ix1 itself and AP- its negative, both copied out by CCCII1. α2 is the
current gain of CCCII2's g2 output over its nominal ratio and β2 the gain
from its Y to its X voltage (0.938 to 0.959 over the corners), which
stretches Rx2 to Rx2/β2 in the loop.

## Ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground (substrate) |
| vcm | supply | analog ground rail, 0.95 V; takes the return of X2 and the well bias current |
| iin | in | signal current into X1, DC level near vcm |
| app, apn | out | AP+ and AP- currents, into a node held at vcm |
| ib1 | in | IO1, current into the core (2 uA) |
| ib2 | in | IO2 = (a + code) Iu, current into the core |

## Connection and gains

We use the z+ connection (WigWag-Phaser architecture, section Allpass connection), in which CCCII2 needs no z- output.

| terminal | CCCII1 (cccii1) | CCCII2 (cccii2) |
|---|---|---|
| Y | vcm | cap |
| X | iin | vcm |
| zp1 | apn, gain 1 | cap, g2 = 1/2 |
| zp2 | cap, g1 = 1/4 | iin, g3 = 4 |
| zn | app, gain 1 | not drawn |

The gains are the mirror unit ratios of design/sizes.tcl, and g1 g3 = 2 g2
holds exactly. C is 5.9 pF (a 54.16 um square cap_mim_m3_1, bottom plate on
vss) and Rz is res_high_po 2.85/2.0 um (371 Ohm at tt). The capacitor is
smaller than the 6.31 pF that the conveyor study chose for 2 MHz, because
the layout adds 258 fF of top plate wiring and the extracted loop runs 5%
slower than the schematic one. At 6.31 pF the extracted core measured
f0 = 1.805 MHz at tt, too close to the 1.8 MHz bound of f0_design. Rz was
lengthened from 1.8 um in the same step so that Rz C stays about the same.

The DAC offset a is 2 and Iu 112.5 nA, so IO2 is 1.125 uA at code 8 as
before. With a = 3 the schematic core reached an f0 ratio of only 4.66 at
tt, because Rx2 falls more slowly than 1/IO2 at the top codes.

## Local bias

Each conveyor's input-branch source and sink gates (bp, bn) come from
diode replicas, as in the conveyor benches: ib1 and ib2 run into nfet diodes
of the sink's full size, and a one-finger copy feeds a pfet replica of half
the source. CCCII1's gates also drive three branches of one sink finger's
current (1 uA), shared by both conveyors:

| branch | devices | sets |
|---|---|---|
| p cascode gate vcp | MB7 sink, MB8 (two 4/2 pfet replicas), RP from vdd | vcp one replica VSG and 0.22 V below vdd |
| n cascode gate vcn | MB9 source, MB10 (two 4/2 nfet replicas), RN to vss | vcn one replica VGS and 0.22 V above vss |
| wells | MB11 source into wn, RWN to vcm, RWP from vcm, MB12 sink from wp | wn 0.3 V above vcm, wp 0.3 V below |

The resistors are res_high_po 0.35 um wide, 207 um (RP, RN) and 285 um (RWN,
RWP) long, drawn as 16 and 22 bars in series. A mismatch between MB11 and
MB12 flows into vcm. The ac bench prints these voltages and the supply at
code 8 on the extracted core (signoff run signoff/phaser.toml):

| corner | vdd - rp (V) | rn (V) | wn - vcm (V) | vcm - wp (V) | supply at code 8 (uA) |
|---|---|---|---|---|---|
| tt | 0.216 | 0.228 | 0.298 | 0.306 | 67.3 |
| slow_cold | 0.217 | 0.225 | 0.294 | 0.323 | 56.1 |
| fast_hot | 0.212 | 0.232 | 0.286 | 0.262 | 78.5 |

The supply includes IO1 and IO2 from the ideal bench sources. The local bias
draws 6 uA plus 1.5 IO2 in all, 2.0 to 2.9 uA more than the replicas of the
conveyor benches (3 uA plus 2 IO2), since the cascode and well branches now
run at 1 uA and the well bias is no longer an ideal source.

## Layout

The generator flattens the two conveyor instances into the core's own rows
(nets such as xx2_a), so the allpass is one flat cell of 4 rows: the n
mirrors, the loops and bias, the p mirrors, and the resistors on top. The
capacitor lies over the rows on metal3 and above, with only metal1 and
metal2 beneath, and its top plate reaches Rz on metal4. The cell is
4191.6 um² (allpass.area_um2, row core_area, at most 12000 um²) and carries
1098 fF of wiring (allpass.wiring_fF), 258 fF of which is the top plate to
vss. drc, lvs and pex pass in `signoff run signoff/phaser.toml`.

CCCII2's input-branch source (XMS) sits at the near end of its p mirror row,
above its n loop devices, and its p loop devices sit beside the n loop. That
shortens the X stage's gate nodes a and b, which carry a quarter of the X
current and so add the most lag per femtofarad. It cost 306 um² against the
first placement (3909.3 um²) and lowered the gain deviation by 0.08 to
0.14 dB (table below).

## Benches

Until the reference and DAC exist, every bench feeds IO1 and IO2 from ideal
current sources of the bench, IO2 = (a + code) Iu with a and Iu from
design/sizes.tcl. So f0_ratio and f0_monotonic are measured on this
stand-in, not on a DAC, and the reference's drift over the corners is not in
any figure yet. Outputs run into sources held at vcm.

| bench | what it does | post script | figures |
|---|---|---|---|
| ac (xschem/tb_ac.sch) | AC from 10 kHz to 100 MHz at all 16 codes in one run | wigwag/ac.tcl, with design/prediction.csv | f0_nominal_hz, f0_ratio, f0_step_min, f0_error_max_pct, gain_app_dev_db, gain_apn_dev_db, phase_app_deg, phase_apn_deg, rx1_ohm |
| thd (xschem/tb_thd.sch) | code 8, f0 measured by AC in the same run, then 20 periods of a sine at f0 for 20 and 80 uA peak-to-peak | wigwag/thd.tcl, THD to the 10th harmonic over the last 10 periods | app20_pct, apn20_pct, app80_pct, apn80_pct |
| step (xschem/tb_step.sch) | code 8, a 10 uA input step, run for 20/f0 after it | wigwag/step.tcl | residual_pct, the larger of AP+ and AP- |

The measured f0 is where the AP+ phase crosses 90 degrees. The gain and
phase figures are read around the predicted f0 of code 8, and a gain figure
is the size of the largest deviation from 0 dB between f0/10 and 10 f0.
rx1_ohm is the input resistance at f0/10 (3.68, 3.74 and 3.81 kOhm), close to
the 3.80, 3.91 and 3.97 kOhm of CCCII1 alone in doc/conveyor.md.

## Prediction

Until the sizing tool writes it, design/prediction.csv is a hand
calculation of the formula above for every corner and code, typed out by
design/hand_prediction.tcl. Rx2 at codes 0, 8 and 15 and α2 and β2 at code 8
are the conveyor bench's figures on the extracted cccii2 (the CCCII2 table
of doc/conveyor.md, characterise/conveyor.tcl), and Rx2 between those codes
follows IO2 as a power law through them. C is the drawn capacitor measured
by an AC run at each corner's passives, plus the 258 fF of top plate wiring
that `signoff extract` reports. The run's capacitance agrees with the kit's
area formula, C = Ca (w + dw)² with Ca of 2.00, 2.23 and 1.78 fF/um² and dw
of 0.150, 0.245 and 0.055 um, to four digits: 5.900, 6.602 and 5.233 pF at
tt, slow_cold and fast_hot. Without β2 the prediction ran 5% to
9% high at code 8 on schematic and the phase at the predicted f0 was 85.2
degrees at slow_cold.

## Results

From `signoff run signoff/phaser.toml` on the extracted core (ac, thd and
step benches):

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| gain_app (dB) | at most 0.5 | 0.85 | 0.66 | 1.13 |
| gain_apn (dB) | at most 0.5 | 0.87 | 0.68 | 1.13 |
| phase_app (deg) | 84 to 96 | 88.4 | 87.9 | 89.4 |
| phase_apn (deg) | -96 to -84 | -90.9 | -91.4 | -89.9 |
| f0_ratio | at least 5 | 6.30 | 6.18 | 5.91 |
| f0_monotonic | at least 1.01 | 1.051 | 1.043 | 1.050 |
| f0_prediction (%) | at most 15 | 3.8 | 7.8 | 2.8 |
| f0_design (MHz) | 1.8 to 2.2, tt only | 1.927 | | |
| thd_app (%) | at most 2 | 1.05 | 1.74 | 0.76 |
| thd_apn (%) | at most 2 | 1.00 | 1.71 | 0.72 |
| thd_app_80 (%), stretch | at most 2 | 10.04 | 14.75 | 7.52 |
| thd_apn_80 (%), stretch | at most 2 | 9.81 | 14.96 | 7.39 |
| step_settle (%) | at most 1 | 0.06 | 0.14 | 0.02 |
| core_area (um²) | at most 12000 | 4191.6 | | |

The planted fault tests/faults/cccii2_x_half_width.patch halves CCCII2's X
devices and keeps the prediction. In a schematic run with the earlier C of
6.31 pF it moved f0 at code 8 from 1.908 to 0.984 MHz at tt, and in
`signoff run` it fails f0_prediction.

## The gain rows

Both gain rows miss at every corner. The gain rises above f0 and is highest
at the top of the band: the lag of the two loop paths that meet at node iin,
which Rz cancels only in part and only at one corner. The extracted core is
worse than the schematic one (0.24, 0.43 and 0.51 dB in a schematic run of
the same bench at 6.31 pF), from wiring and from the junctions of the drawn
devices. We made these attempts, all on the extracted core with edited
copies of design/sizes.tcl and `signoff sim signoff/phaser.toml ac`:

| attempt | tt (dB) | slow_cold (dB) | fast_hot (dB) | note |
|---|---|---|---|---|
| C 6.31 pF, Rz 1.8 um (the conveyor study's) | 0.79 | 0.59 | 1.07 | f0 at tt 1.805 MHz |
| the same, Rz 3.0 um | 0.65 | 0.44 | 0.96 | |
| the same, Rz 4.5 um | 0.49 | 0.37 | 0.83 | the loop bench reached 1.15 dB at Rz 4.2 um, past loop_hf_peak |
| the same, Rz 6.0 um | 0.32 | 0.38 | 0.70 | |
| C 6.31 pF, Rz 1.8 um, every wiring capacitor but the top plate's removed from the netlist | 0.40 | 0.37 | 0.66 | a bound for any layout of these devices |
| C 5.7 pF, Rz 1.8 um | 0.91 | 0.71 | 1.21 | f0 at tt 1.99 MHz |
| C 5.9 pF, Rz 2.0 um, first placement | 0.82 | 0.63 | 1.12 | 3909.3 um² |
| C 5.9 pF, Rz 2.0 um, CCCII2's X-stage nets shortened | 0.72 | 0.55 | 0.98 | 4215.4 um²; signoff run before the matching study |
| the same, n mirror units one 2/0.5 finger for matching (committed, doc/matching.md) | 0.85 | 0.66 | 1.13 | 4191.6 um²; signoff run |

Removing the wiring of CCCII2's node a alone (M1's drain and M3's gate, fed
by the input branch at a quarter of the X current) took tt from 0.79 to
0.61 dB, the largest single net, and node b came next. The committed
placement shortens both. Of four other placements of CCCII2's groups tried
at tt, none did better than 0.72 dB. A layout with still shorter CCCII2
nets could bring tt and slow_cold near the row, but no layout of these
devices meets it at fast_hot, and no drawn Rz meets it without breaking
loop_hf_peak. The fix lies in the conveyor's lag, which is the sizing
tool's work.

## Still missing

- The gain rows, above.
- The reference and the DAC, which replace the ideal sources of the benches,
  and with them the supply and start-up rows.
- The prediction from the sizing tool, and with it the fault on the nfet
  table.
- The 80 uA peak-to-peak THD (stretch rows), 7% to 14%.
