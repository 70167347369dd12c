# Allpass core

The cell `allpass` is the first-order current-mode allpass of "Cascadable
current-mode first-order allpass filter using current controlled conveyors":
the two conveyor cells, the grounded cap_mim_m3_1 with the lead in series
with it, and the local bias that turns the two bias currents IO1 and IO2 into the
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
| vcm | supply | analog ground rail, held at 0.95 V by a low-impedance source; it takes the return of X2 and the well bias current. 50 mV away from 0.95 V the gain row fails at slow_cold, and a 1 kOhm source moves f0 below the f0_design bound at tt. |
| iin | in | signal current into X1, from a current source whose output resistance is far above Rx1; a source resistance near Rx1 or below pulls the core away from vcm or latches it, and one of a few times Rx1 fails the gain row. |
| app, apn | out | AP+ and AP- currents, into a node held at vcm |
| ib1 | in | IO1, current into the core (2 uA) |
| ib2 | in | IO2 = (a + code) Iu, current into the core |

The notes on vcm and iin come from `tclsh study/allpass/ports.tcl`, which
runs the ac and powerup benches on the nominal die with vcm moved or fed
through a resistor and with a source resistance on iin
(study/allpass/ports.tsv). With vcm at 0.90 or 1.00 V the gain at slow_cold
reads 0.65 and 1.01 dB, and with 1 kOhm in series with vcm f0 at tt, code 8
falls to 1.63 MHz. A source of 2 kOhm on iin latches the core at every
corner (node cap or iin 530 to 830 mV from vcm after power-up and after
release), 3 kOhm leaves them 113 to 240 mV away, 3.7 kOhm about 80 mV and
5 kOhm 20 to 36 mV, while 10 kOhm puts the gain at code 8 off by 3.5 to
3.8 dB and 100 kOhm keeps it within 0.30 dB.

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
holds exactly. C is 5.9 pF (a 54.16 um square cap_mim_m3_1) from node cap,
its bottom plate, to node m, its top plate; the lead ML, an nfet_01v8 of
13/0.6 um in 8 fingers in triode, runs from m to vss with its gate on the
ib2 diode (section Lead, and section Response up to 1 GHz for the width). The capacitor is smaller than the 6.31 pF that the
conveyor study chose for 2 MHz, because the layout adds wiring on node cap
and the extracted loop runs 5% slower than the schematic one. At 6.31 pF
the extracted core measured f0 = 1.805 MHz at tt, too close to the 1.8 MHz
bound of f0_design.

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
| well capacitor | MW, a pfet from wp to vdd | holds wp above the divider's pole (section Response up to 1 GHz) |

The resistors are res_high_po 0.35 um wide, 207 um (RP, RN) and 285 um (RWN,
RWP) long, drawn as 16 and 22 bars in series. A mismatch between MB11 and
MB12 flows into vcm. The ac bench prints these voltages and the supply at
code 8 on the extracted core (signoff run signoff/phaser.toml):

| corner | vdd - rp (V) | rn (V) | wn - vcm (V) | vcm - wp (V) | supply at code 8 (uA) |
|---|---|---|---|---|---|
| tt | 0.216 | 0.228 | 0.298 | 0.306 | 67.4 |
| slow_cold | 0.217 | 0.225 | 0.294 | 0.323 | 56.3 |
| fast_hot | 0.212 | 0.232 | 0.286 | 0.262 | 78.6 |

The supply includes IO1 and IO2 from the ideal bench sources. The local bias
draws 6 uA plus 1.5 IO2 in all, 2.0 to 2.9 uA more than the replicas of the
conveyor benches (3 uA plus 2 IO2), since the cascode and well branches now
run at 1 uA and the well bias is no longer an ideal source.

## Sizes

The sizes of both conveyors and of the core are kept in design/sizes.tcl.
They are variant w2 of the conveyor study (Conveyor X-stage study, section
Choice), chosen from the study's variants and not written by the sizing
tool, which will write the file later.

| entry | contents |
|---|---|
| groups | each device group of a conveyor as finger width and length in um and the fingers of one unit, as drawn |
| units | mirror units of the X stage, the input branch, each output, the turn and the follower |
| bias | IO1 in A for CCCII1, and the DAC offset a and the unit current Iu in A for CCCII2 |
| local_bias | the well forward bias and the cascode drop in V, the replica size and its shares, and the drop and well resistors as width and length in um |
| allpass | C in F, and the lead and the well capacitor as finger width and length in um and finger count |

An output of zero mirror units is left out of the drawing and the layout,
and so is the turn where no z- output needs it. The loop wells are forward
biased around vcm, and the sources of the cascode replicas sit below the
rails. The source and sink replicas carry
replica_share of IO with as few fingers, and the cascode replica carries
cascode_share of one unit's current and is that much longer.

IO1 is 2 uA so that CCCII1's mirrors add little lag to the allpass loop.

With node cap far below vcm, CCCII2's X stage runs at its largest current
and its g3 output pulls iin towards vss until CCCII1's p mirror saturates.
The loop comes back from there only if CCCII1's g1 output (zp2), its gate
then at vss, sources more into node cap than CCCII2's g2 output (zp1)
sinks. Both currents are set by saturated devices and by the cascode gates
vcp and vcn, whose mismatch spreads them by several uA, so CCCII2's n
mirror is kept weak: its units are one 1.5/0.75 finger, of about the gate
area of CCCII1's 2/0.5 units and half their strength, and its cascodes are
2/0.35 um, half as wide as CCCII1's. With node cap held 150 mV or more
below vcm at code 8, the core then drives at least 4.8 uA back into
it on every sample of the powerup bench at every corner
(study/allpass/latch.tsv, variant drawn), and no sample rests away from
vcm after power-up or after iin is let go (rows core_powerup and
core_release).

Iu is 1.12497e-7 A rather than a round 112.5 nA. The conveyor study ran
CCCII2 at 4.5 uA at code 8, and with its input branch at Iq/4 that made
IO2 = 1.125 uA at code 8, eleven steps of 1.0227e-7 A with a = 3. When a
went to 2 we kept IO2 at code 8 at 11 × 1.0227e-7 A, the current C was
sized for, so Iu is that current over 10.

The cascode gate and well branches run at one CCCII1 sink finger's current
(1 uA), so the drop and well resistors must be near 220 and 300 kOhm at tt
for the 0.22 V drop and the 0.3 V well bias. res_high_po 0.35 um wide has
995 Ohm per um, and the heads of the 16 and 22 bars add about 7%, so the
drawn lengths of 207 and 285 um are that much shorter.

CCCII1's n mirror units are one 2/0.5 finger, twice the gate area of the p
units, for matching (variant n2s of Allpass core under mismatch, section
Choice). A larger p unit or p mirror loads the follower loop past
loop_hf_peak.

The compensation group is the gate capacitor on d3, 4 fingers of 6/1 um in
CCCII1. CCCII2 has none, because there it only adds lag to the allpass loop.
That capacitor, the lead's width of 13 um and the well capacitor, a pfet from
the well wp to vdd, come from section Response up to 1 GHz, and the lead's
length of 0.6 um in 8 fingers from section Lead.

## Layout

The generator flattens the two conveyor instances into the core's own rows
(nets such as xx2_a), so the allpass is one flat cell of 4 rows: the n
mirrors, the loops and bias, the p mirrors, and the resistors on top. The
capacitor lies over the rows on metal3 and above, with only metal1 and
metal2 beneath; its bottom plate takes the tracks of node cap at its right
edge, and its top plate reaches the lead on metal4. The lead sits at the
left end of the top row, beside the plate: a metal2 bar joins its drain
stripes and carries the via stack to metal4, which must keep its distance
from the plate. Placed at the end of row 1, 2 or 3, under the plate, the
generator stopped with "the via stack of m lies too near XCN" in each case
(trial placements, not kept). The cell's area is row core_area of the
Results table (allpass.area_um2, at most 12000 um²); the d3 and well
capacitors added 320.5 um² to the 4201.8 um² before them (4191.6 um² with
Rz), and CCCII2's longer n mirror units another 41.3 um². `signoff extract
signoff/phaser.toml allpass` gives node cap 453 fF of wiring: 253 fF to m,
beside the capacitor, and 200 fF to the rails and to the rows beneath the
bottom plate (49 fF to vss, 32 fF to vdd, then iin 10.0 fF, wp 8.7 fF, vcn
7.5 fF, CCCII2's gate node xx2_gp 7.4 fF and the other bias and X-stage
nodes 4 to 6 fF each). drc, lvs and pex pass in `signoff run
signoff/phaser.toml`.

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
| ac (xschem/tb_ac.sch) | AC from 10 kHz to 1 GHz at all 16 codes in one run | wigwag/ac.tcl, with design/prediction.csv | f0_nominal_hz, f0_ratio, f0_step_min, f0_error_max_pct, gain_app_dev_db, gain_apn_dev_db, phase_app_deg, phase_apn_deg, rx1_ohm; per code gain_app_dev_db_K and gain_apn_dev_db_K about its own f0, their largest gain_codes_db; hf_app_db_K and hf_apn_db_K from 30 MHz to 1 GHz at codes 0, 8 and 15 |
| thd (xschem/tb_thd.sch) | every code: its f0 measured by AC, then 20 periods of a sine at that f0 for 20 and 80 uA peak-to-peak, all in one run | wigwag/thd.tcl, THD to the 10th harmonic over the last 10 periods | app20_pct, apn20_pct, app80_pct, apn80_pct, the largest over the codes, and the codes that give them (app20_code and so on); per code app20_pct_K to apn80_pct_K and thd_f0_hz_K |
| step (xschem/tb_step.sch) | code 8, a 10 uA input step, run for 20/f0 after it | wigwag/step.tcl | residual_pct, the larger of AP+ and AP- |
| recover (xschem/tb_recover.sch) | codes 0, 8 and 15, node cap held at vss or vdd by .ic, 20 us of transient | wigwag/recover.tcl | core_cap_offset_mv, core_iin_offset_mv, the furthest from vcm over the six runs |
| powerup (xschem/tb_powerup.sch) | codes 0, 8 and 15 on every mismatch sample (30 fixed seeds) at every corner: vdd and vcm ramp from zero in 10 us and IO1 and IO2 switch on 20 us later in 100 ns, with 30 us after that; then iin held at vss by .ic and let go, 20 us; iin from 10 MOhm and 50 fF to vcm | wigwag/powerup.tcl | powerup_offset_mv and release_offset_mv, the furthest of cap and iin from vcm over the codes, for rows core_powerup and core_release (at most 100 mV on every sample); powerup_idd_ua |

The measured f0 is where the AP+ phase crosses 90 degrees. The gain and
phase figures are read around the predicted f0 of code 8, and a gain figure
is the size of the largest deviation from 0 dB between f0/10 and 10 f0.
gain_codes_db reads each code between a tenth and ten times its own
measured f0, so that the band edges of codes 0 and 15 are judged where they
are; every code's band must lie inside the sweep.
rx1_ohm is the magnitude of the input impedance at f0/10 (3.68, 3.73 and 3.81
kOhm). The impedance is Rx1 times the allpass response, about -Rx1 below
f0. Its size is close to the 3.80, 3.91 and 3.97 kOhm of CCCII1 alone in
Conveyor cells.

## Prediction

Until the sizing tool writes it, design/prediction.csv is a hand
calculation of the formula above for every corner and code, typed out by
design/hand_prediction.tcl. Rx2 at codes 0, 8 and 15 and α2 and β2 at code 8
are the conveyor bench's figures on the extracted cccii2 (the CCCII2 table
of Conveyor cells, characterise/conveyor.tcl), and Rx2 between those codes
follows IO2 as a power law through them. C is the drawn capacitor measured
by an AC run at each corner's passives, plus the 453 fF of wiring on node
cap that `signoff extract` reports (section Layout). The lead is left out
of the formula. The run's capacitance agrees with the kit's
area formula, C = Ca (w + dw)² with Ca of 2.00, 2.23 and 1.78 fF/um² and dw
of 0.150, 0.245 and 0.055 um, to four digits: 5.900, 6.602 and 5.233 pF at
tt, slow_cold and fast_hot. Without β2 the prediction ran 5% to
9% high at code 8 on schematic and the phase at the predicted f0 was 85.2
degrees at slow_cold.

## Results

From `signoff run signoff/phaser.toml` on the extracted core (ac, thd,
step, loop, recover, powerup and mc benches). The last column holds the
figures of the previous version of this page, before CCCII2's n mirror was
weakened and before the thd bench read every code; the power-up rows of
that design come from study/allpass/latch.tsv (variant before):

<!-- results begin -->

The columns from row to fast_hot are written by `tclsh doc/datasheet.tcl` from the sign-off run, and the last column is typed.

| row | limit | tt | slow_cold | fast_hot | before the repair |
| --- | --- | --- | --- | --- | --- |
| gain_app (dB) | at most 0.5 | 0.15 | 0.40 | 0.20 | 0.15 / 0.39 / 0.20 |
| gain_apn (dB) | at most 0.5 | 0.15 | 0.39 | 0.22 | 0.15 / 0.39 / 0.22 |
| phase_app (deg) | 84 to 96 | 89.1 | 88.4 | 90.1 | 89.1 / 88.4 / 90.2 |
| phase_apn (deg) | -96 to -84 | -90.2 | -90.9 | -89.1 | -90.2 / -91.0 / -89.0 |
| f0_ratio | at least 5 | 6.225 | 6.115 | 5.793 | 6.287 / 6.162 / 5.909 |
| f0_monotonic | at least 1.01 | 1.050 | 1.042 | 1.046 | 1.051 / 1.042 / 1.049 |
| f0_prediction (%) | at most 15 | 2.93 | 7.16 | 1.73 | 2.78 / 7.07 / 1.40 |
| f0_design (MHz) | 1.8 to 2.2, tt only | 1.877 |  |  | 1.891 |
| thd_app (%) | at most 2 | 13.44 at code 0 | 16.73 at code 0 | 8.74 at code 0 | 1.24 / 1.88 / 1.13 (code 8 only) |
| thd_apn (%) | at most 2 | 13.42 at code 0 | 16.71 at code 0 | 8.73 at code 0 | 1.18 / 1.84 / 1.09 (code 8 only) |
| thd_app_80 (%), stretch | at most 2 | 23.18 at code 0 | 40.61 at code 0 | 20.69 at code 0 | 10.55 / 14.78 / 8.12 (code 8 only) |
| thd_apn_80 (%), stretch | at most 2 | 23.00 at code 0 | 41.17 at code 0 | 20.60 at code 0 | 10.25 / 14.93 / 7.91 (code 8 only) |
| core_area (um²) | at most 12000, the bounding box of allpass | 4563.7 |  |  | 4522.3 |
| step_settle (%) | at most 1 | 0.05 | 0.05 | 0.03 | 0.04 / 0.05 / 0.02 |
| f0_sigma, stretch | at most 0.05, tt, sigma/mean of 30 samples | 0.131 |  |  |  |
| loop_hf_peak (dB) | at most 1 | 0.83 | 0.74 | 0.96 | 0.83 / 0.76 / 0.97 |
| core_hf_peak (dB) | at most 1 | 0.62 | 0.45 | 0.41 | 0.73 / 0.48 / 0.50 |
| loop_recovery_cap (mV) | at most 100 | 4.2 | 6.1 | 1.1 | 3.9 / 5.9 / 1.3 |
| loop_recovery_iin (mV) | at most 100 | 3.1 | 5.7 | 4.8 | 3.1 / 5.7 / 4.8 |
| core_recovery_cap (mV) | at most 100 | 4.5 | 5.8 | 2.1 | 4.2 / 5.5 / 1.6 |
| core_recovery_iin (mV) | at most 100 | 4.3 | 4.9 | 3.3 | 4.2 / 4.9 / 3.3 |
| core_powerup (mV), worst of 30 samples | at most 100 | 35.7 | 38.2 | 34.6 | 892.9 / 884.7 / 869.3, 13 of 90 samples latched |
| core_release (mV), worst of 30 samples | at most 100 | 35.7 | 38.2 | 34.6 | 882.3 / 47.5 / 37.4, 3 of 90 samples latched |
| gain_codes (dB) | at most 0.5 | 0.44 | 0.84 | 0.68 | 0.37 / 0.84 / 0.68 |
| core_supply (uA) | at most 100 | 85.71 | 71.52 | 99.57 | 85.93 / 71.67 / 99.92 |
| mc_gain_app (dB) | -0.5 to 0.5, tt, 3sigma of 30 samples | -4.46 to 4.30 |  |  | -3.98 to 4.35 |
| mc_gain_apn (dB) | -0.5 to 0.5, tt, 3sigma of 30 samples | -4.51 to 3.71 |  |  | -3.32 to 3.94 |
| mc_phase_app (deg) | 84 to 96, tt, 3sigma of 30 samples | 66.0 to 112.3 |  |  | 73.2 to 109.6 |
| mc_phase_apn (deg) | -96 to -84, tt, 3sigma of 30 samples | -113.3 to -67.0 |  |  | -106.2 to -69.7 |

<!-- results end -->

CCCII2's weaker n mirror keeps every row that held before at each corner.
It lowers THD at code 8 at slow_cold from 1.88% to 1.82% and core_supply
at fast_hot from 99.92 to 99.57 uA, and moves f0 at code 8 at tt from
1.891 to 1.877 MHz. gain_codes rises from 0.37 to 0.44 dB at tt and still
meets its bound there, but not at slow_cold and fast_hot (section Every
code). The thd rows now read every code and miss (section Large signal at
every code). The margins to every row are in the datasheet (Allpass core
datasheet, section Specification).

The planted fault tests/faults/cccii2_x_half_width.patch halves CCCII2's X
devices and keeps the prediction. In a schematic run with the earlier C of
6.31 pF it moved f0 at code 8 from 1.908 to 0.984 MHz at tt, and in
`signoff run` it fails f0_prediction. tests/faults/quarter_lead.patch draws
the lead with 2 of its 8 fingers; in `signoff run` loop_hf_peak then reads
1.42 to 2.46 dB and fails. tests/faults/no_d3_capacitor.patch takes away
CCCII1's d3 capacitor; core_hf_peak then reads 9.96 to 12.91 dB and fails.
tests/faults/cccii1_half_io.patch halves IO1; loop_hf_peak then reads
1.12 to 1.51 dB and fails. tests/faults/strong_cccii2_n_mirror.patch draws
CCCII2's n mirror with 2/0.5 um units and 4/0.35 um cascodes;
core_powerup then reads up to 892.9 mV, with 13 of the 90
samples latched, and fails.

## Lead

Before the lead, both gain rows missed at every corner: the gain rose above
f0 and was highest at 10 f0, the lag of the two loop paths that meet at node
iin. A resistor in series with C cancels that lag, but the ideal one is
1109, 950 and 1469 Ohm at tt, slow_cold and fast_hot (0.86 and 1.33 times
tt, close to the ratio of absolute temperatures), while every kit resistor
moves the other way (DR16). The earlier attempts with a drawn res_high_po
Rz are in the last table of this page.

The lead that replaces Rz is an nfet_01v8 in triode from the capacitor's top
plate (node m) to vss, its gate on the ib2 diode, which carries IO2 and sets
CCCII2's loop. Its channel resistance falls as that diode's overdrive rises,
so it follows 1/gm of CCCII2 over temperature and process, and in part over
the codes. The capacitor was turned round for it: the lead must sit between
the top plate and vss, so the bottom plate is node cap.

A lead of res_high_po in series with the nfet was tried first
(study/allpass/lead_poly.tsv, kept as a record from an earlier version of
study/allpass/lead.tcl): with 0.5 to 2.0 um of 2.85 um wide poly the two
crossings that the specification pairs, ff, 1.89 V, 125 C with R and C
high, and ss, 1.71 V, 125 C with R and C low, stayed 0.99 to 1.17 dB apart
at every width and poly share. The nfet alone at L = 0.5 um
gave the same spread (0.98 dB at 110 um), so the poly part added area and
no gain, and it was dropped.

The nfet alone was then swept at L = 0.5, 0.55, 0.6, 0.75 and 1 um in 8
fingers, each variant built whole and run by `tclsh study/allpass/lead.tcl`
with the ac bench at every crossing of study/allpass/crossings.toml (tt, tt
with R and C low and high, and ss and ff at -40 and 125 C, 1.71 and 1.89 V,
R and C both low or both high; slow_cold is ss_cold_1v71_high and fast_hot
ff_hot_1v89_low), and most also with the loop bench at the lock corners
("not run" where not; the committed lead's loop_hf_peak is under Results). The table is the signed deviation at code 8 about each corner's own
f0, typed out by `tclsh study/allpass/report.tcl` from
study/allpass/lead.tsv (drawn is the committed lead, l0.6-n130, and the
attempts q8, g2 and src2 of the next section are in it too):

| variant | tt | slow_cold | fast_hot | ff, 1.89 V, 125 C, R and C high | ss, 1.71 V, 125 C, R and C low | worst crossing, code 8 | worst crossing, every code | loop_hf_peak (dB) |
|---|---|---|---|---|---|---|---|---|
| drawn | +0.28 | -0.39 | +0.28 | -0.31 | +0.46 | -0.62 at ss_cold_1v71_low | -1.67 at ss_cold_1v71_low | not run |
| g2 | +0.75 | +0.79 | no figure | +0.61 | +1.01 | no figure at tt_rc_high | no figure at tt_rc_high | no figure |
| l0.55-n110 | -0.15 | -0.40 | -0.27 | -0.51 | +0.32 | -0.62 at ss_cold_1v71_low | -1.67 at ss_cold_1v71_low | 1.03 |
| l0.55-n115 | -0.15 | -0.39 | -0.22 | -0.45 | +0.35 | -0.62 at ss_cold_1v71_low | -1.67 at ss_cold_1v71_low | 0.99 |
| l0.55-n121 | +0.19 | -0.39 | -0.22 | -0.38 | +0.39 | -0.62 at ss_cold_1v71_low | -1.67 at ss_cold_1v71_low | 0.95 |
| l0.6-n115 | +0.19 | -0.39 | -0.23 | -0.46 | +0.37 | -0.62 at ss_cold_1v71_low | -1.67 at ss_cold_1v71_low | 1.00 |
| l0.6-n120 | +0.22 | -0.39 | -0.22 | -0.40 | +0.40 | -0.62 at ss_cold_1v71_low | -1.67 at ss_cold_1v71_low | 0.97 |
| l0.6-n130 | +0.28 | -0.39 | +0.28 | -0.31 | +0.46 | -0.62 at ss_cold_1v71_low | -1.67 at ss_cold_1v71_low | 0.91 |
| l0.75-n150 | +0.52 | +0.56 | +0.60 | +0.31 | +0.76 | +0.81 at ss_cold_1v71_low | -1.67 at ss_cold_1v71_low | 0.86 |
| l0.75-n165 | +0.58 | +0.60 | +0.67 | +0.39 | +0.82 | +0.85 at ss_cold_1v71_low | -1.67 at ss_cold_1v71_low | 0.81 |
| l0.75-n180 | +0.63 | +0.64 | +0.73 | +0.46 | +0.87 | +0.88 at ss_cold_1v71_low | -1.67 at ss_cold_1v71_low | 0.76 |
| l1-n200 | +0.71 | +0.71 | +0.83 | +0.54 | +0.97 | +0.97 at ss_hot_1v89_low | -1.67 at ss_cold_1v71_low | 0.79 |
| l1-n220 | +0.75 | +0.74 | +0.88 | +0.60 | +1.02 | +1.02 at ss_hot_1v89_low | -1.67 at ss_cold_1v71_low | 0.78 |
| l1-n240 | +0.79 | +0.76 | +0.93 | +0.65 | +1.05 | +1.06 at ss_hot_1v89_low | -1.67 at ss_cold_1v71_low | 0.82 |
| n100 | -0.20 | -0.40 | -0.38 | -0.63 | +0.40 | -0.63 at ff_hot_1v89_high | -1.67 at ss_cold_1v71_low | 1.11 |
| n105 | +0.19 | -0.40 | -0.31 | -0.56 | +0.45 | -0.62 at ss_cold_1v71_low | -1.67 at ss_cold_1v71_low | not run |
| n110 | +0.23 | -0.40 | +0.29 | -0.49 | +0.49 | -0.62 at ss_cold_1v71_low | -1.67 at ss_cold_1v71_low | 1.02 |
| n115 | +0.27 | -0.39 | +0.33 | -0.43 | +0.52 | -0.62 at ss_cold_1v71_low | -1.67 at ss_cold_1v71_low | not run |
| n120 | +0.30 | -0.39 | +0.37 | -0.38 | +0.55 | +0.63 at ss_cold_1v71_low | -1.67 at ss_cold_1v71_low | 0.95 |
| n130 | +0.36 | +0.42 | +0.44 | -0.29 | +0.61 | +0.67 at ss_cold_1v71_low | -1.67 at ss_cold_1v71_low | not run |
| n70 | -0.71 | -0.43 | -1.04 | -1.32 | -0.71 | -1.32 at ff_hot_1v89_high | -1.81 at ff_hot_1v89_high | not run |
| n80 | -0.50 | -0.40 | -0.76 | -1.03 | -0.48 | -1.03 at ff_hot_1v89_high | -1.67 at ss_cold_1v71_low | not run |
| n90 | -0.33 | -0.40 | -0.55 | -0.81 | +0.30 | -0.81 at ff_hot_1v89_high | -1.67 at ss_cold_1v71_low | not run |
| q8 | +0.59 | +0.66 | +0.63 | +0.40 | +0.80 | +0.89 at ss_cold_1v71_low | +1.05 at ss_cold_1v89_low | 0.98 |
| src2 | +0.33 | +0.40 | +0.34 | -0.30 | +0.52 | +0.64 at ss_cold_1v71_low | -1.46 at ss_cold_1v71_low | 0.89 |

A narrow lead (more resistance) leaves a dip and a wide one a rise, and at
L = 0.5 um the window between them is under 10% of the width (100 um misses
at the first named crossing, 115 um at the second), as DR16 warned. At L =
0.5 um, 110 um met the window at the lock corners and both named crossings
but lifted loop_hf_peak to 1.02 dB. At L = 0.75 and 1 um every width tried
rises to +0.52 dB and more at tt while loop_hf_peak falls; we read this as
the longer channel's gate capacitance from m to the ib2 node shunting the
lead above f0, which no run isolated. L = 0.6 um at 130 um (16.25 um fingers) keeps the
lock corners at +0.28, -0.39 and +0.28 dB, the named crossings at -0.31 and
+0.46 dB and loop_hf_peak at 0.91 dB; L = 0.55 um at 121 um had a little
more gain margin (+0.39 dB at worst) but a core response up to 1 GHz 1.5 dB
higher at code 15 (section Response up to 1 GHz) and loop_hf_peak at
0.95 dB, so
the lead became 16.25/0.6 in 8 fingers. The repair of the response up to
1 GHz later narrowed it to 13/0.6 um (section Response up to 1 GHz); the
rows of this section, variant lead-only in lead.tsv, are from before that.
With its gate on ib2 the lead draws no current, and core_supply is
unchanged.

Two crossings still leave the window at code 8: ss, 1.71 V, -40 C with R and
C low at -0.62 dB and ss, 1.89 V, -40 C with R and C low at +0.55 dB. They
are rows of the study's configuration (crossing_gain_app, crossing_gain_apn
and crossing_gain_codes in study/allpass/crossings.toml, which
`signoff sim study/allpass/crossings.toml ac` judges) and are listed in
signoff/pending; CI does not run them. The first is the loss below f0 of
slow_cold, deeper with low passives.
With the sizes as now drawn (variant drawn of study/allpass/lead.tsv,
rerun with CCCII2's n mirror of 1.5/0.75 um units) the same two crossings
read -0.62 dB and +0.54 dB, and the other seventeen stay inside the window
at code 8.

## Every code

gain_codes reads the largest deviation over all 16 codes and both outputs,
each code about its own f0. With the lead it is 0.56 dB at tt (+0.56 at
code 15, a rise above f0), 0.84 dB at slow_cold (-0.84 at code 15) and
0.67 dB at fast_hot (-0.67 at code 0); before the lead it was 1.06, 0.84 and
1.44 dB. The losses lie below f0: they come from CCCII2's Y input
conductance, the current of its input-branch source following node cap
where that source has little headroom (Conveyor X-stage study, Y input
conductance), and no lead acts below f0. At tt the rise at code 15 is, as
we read it, lag that the lead cancels less well at the top code than at
code 8.

We retried the conveyor study's two attempts on that conductance with the
lead, since their cost there was band-edge lag that the lead now takes back,
and made one more. Each is recorded in study/allpass/attempts/ (typed out by
`tclsh study/allpass/attempts.tcl` from study/allpass/lead.tsv); gain_codes
figures are at tt, slow_cold and fast_hot:

| attempt | change | gain_codes (dB) | what it broke |
|---|---|---|---|
| q8 | CCCII2's input branch at Iq/8, lead twice as wide | 0.75 / 0.82 / 0.83 | gain at code 8 0.59 to 0.66 dB; thd_app 2.06% at slow_cold |
| g2 | g2 = 1 and g3 = 8, CCCII2 at half its current, lead twice as wide | 1.02 / 1.07 / no figure | the loop latches at tt and fast_hot (node cap 488 and 324 mV from vcm after release) |
| src2 | CCCII2's input-branch source twice as wide | 0.59 / 0.73 / 0.67 | the crossing ss, 1.71 V, 125 C, R and C low at +0.52 dB |

Iq/8 and g2 = 1 still slow the Y-to-X path more than the lead takes back,
and the wider source only trims the loss at slow_cold. The conveyor study's
analysis stands: a replica that cancels the conductance needs a third
buffer, and a source freed from vdd - v(cap) - VGS1 needs a level shift that
the 1.71 V rail cannot hold. gain_codes stays a listed miss, recorded as out
of reach with these three attempts (out_of_reach of the row in
signoff/phaser.toml).

## Large signal at every code

thd_app and thd_apn read the largest THD over all 16 codes, each code's
sine at its own measured f0. At 20 uA peak-to-peak they hold near the
middle codes only; the datasheet gives every code at every corner (Allpass
core datasheet, section Large signal at every code) and names the codes
within 2%.

The cause is CCCII2's X stage. It is a class-AB translinear pair in weak
inversion, so its current follows the voltage from Y to X exponentially
and Rx2 follows 1/gm of the instantaneous current. At f0 the loop drives a
signal current of about (g1/g2) iin/√2 into X2, 3.5 uA peak for 20 uA
peak-to-peak at every code, while X2's quiescent current is 4 IO2: 0.9 uA
at code 0, 4.5 uA at code 8 and 7.6 uA at code 15. At code 0 the signal is
four times the quiescent current and the pole moves with the signal; the
third harmonic dominates. At slow_cold the top codes miss as well. There
the conveyor study left CCCII2's input-branch source 15 mV above
saturation at code 15 at the input peak (Conveyor X-stage study, section
Choice), which we take as the cause; no run here separated it.

THD stays within 2% while the signal current is at most about 0.8 of X2's
quiescent current at slow_cold, the corner that binds (code 8 reads 1.82%
there at a ratio of 0.79), and about 1 at tt and fast_hot. Two things set
that ratio, and both cost the same current. Lowering g1/g2 lowers the
signal, but g1 g3 = 2 g2 raises g3, and the g3 output carries g3 times X2's
quiescent current: its peak current at f0 is √2 iin whatever the gains
(14.1 uA), so at a ratio of 0.8 it needs 17.7 uA of quiescent current at
code 0. Raising IO2 at code 0 instead costs the same, because the g3
output's quiescent current then rises to 17.7 uA at code 0 through X2.
Either way the top code carries that current times the span of IO2, and an
f0 ratio of at least 5 needs IO2 to span at least 6.6 (f0 follows IO2 to
the power 0.85 at tt, where a span of 8.5 gives an f0 ratio of 6.23). So
the g3 output alone would draw 116 uA or more at code 15, against the 100
uA of core_supply for the whole core, and THD at every code is out of
reach within the supply row for this structure. The three attempts are recorded
in study/allpass/attempts/ (typed out by `tclsh study/allpass/thd.tcl
--records` from study/allpass/thd.tsv); figures are the larger of AP+ and
AP- at tt, slow_cold and fast_hot:

| attempt | change | THD at the worst code (%) | codes within 2% | what it broke |
|---|---|---|---|---|
| committed | none | 13.44 / 16.73 / 8.74 | 6 to 15; 7 to 9; 5 to 15 | |
| thd_g2-1 | g2 = 1 and g3 = 8, C doubled to keep f0 | 5.85 / 7.78 / 3.56 | 3 to 15; 3 to 15; 2 to 15 | core_supply 132.9 uA at fast_hot, gain_app 1.38 dB, core_hf_peak 1.42 dB, and the core latches after power-up on 7 and 6 of 30 samples at tt and slow_cold |
| thd_a3 | DAC offset a = 3, Iu = 1.0227e-7 A, the same IO2 at code 8 | 9.73 / 12.12 / 5.96 | 6 to 15; 7 to 10; 4 to 15 | f0_ratio 4.33 at fast_hot |
| thd_g2-1-a3 | both | 4.18 / 5.23 / 2.51 | 3 to 15; 3 to 15; 1 to 15 | as both, core_supply 129.9 uA and f0_ratio 4.31 at fast_hot |

Halving the signal current (thd_g2-1) cuts THD at code 0 by more than half
and costs 33 uA at fast_hot, and raising code 0's current by half (thd_a3)
costs the tuning ratio; together they still leave codes 0 to 2 past 2%.
thd_app and thd_apn stay listed in signoff/pending as out of reach with
these figures.

## Response up to 1 GHz

The core's own row core_hf_peak reads |app| and |apn| on the ac bench, into
sources held at vcm, from 30 MHz to 1 GHz at codes 0, 8 and 15, and takes the
largest (at most +1 dB at every corner). loop_hf_peak stays on the loop
bench, which drives the conveyors from ideal gate and well sources.

### Cause

With the lead in place, the core rang near 150 MHz: |app| peaked at 2.60,
6.40 and 10.43 dB at codes 0, 8 and 15 at tt, and |apn| up to 11.87 dB. To
find the nodes that carry the peak, `tclsh study/allpass/probe.tcl before`
adds ideal parts to copies of the extracted core of variant `before` (the
sizes before this repair) and reruns the bench's AC at each corner; none of
them is in the block. A held node has 1 uF to the rail or to vcm that it
follows. Largest |app| / |apn| in dB (study/allpass/probe.tsv):

| probe on the core before the repair | tt, code 0 | tt, code 15 | slow_cold, code 15 | fast_hot, code 15 |
|---|---|---|---|---|
| none | 2.60 / 3.84 | 10.43 / 11.87 | 9.33 / 11.13 | 7.31 / 8.44 |
| wn held | 2.59 / 3.87 | 7.41 / 8.92 | 7.07 / 9.03 | 5.31 / 6.44 |
| wp held | 2.54 / 3.75 | 8.38 / 9.85 | 8.28 / 10.16 | 5.12 / 6.30 |
| both wells held | 2.53 / 3.77 | 5.92 / 7.49 | 6.26 / 8.29 | 3.57 / 4.74 |
| vcp and vcn held | 2.48 / 3.62 | 9.67 / 10.82 | 8.00 / 9.39 | 7.16 / 8.14 |
| bp1 and bp2 held | 2.43 / 3.69 | 7.61 / 8.95 | 6.76 / 8.50 | 5.76 / 6.76 |
| ib1 and ib2 held | 2.70 / 3.98 | 10.21 / 11.60 | 9.04 / 10.80 | 7.37 / 8.45 |
| all eight bias nodes held | 2.34 / 3.56 | 3.75 / 4.94 | 3.38 / 4.92 | 2.74 / 3.62 |
| 200 fF from CCCII1's d3 to vss | 0.43 / 0.47 | 0.61 / 0.65 | 0.69 / 0.73 | 0.53 / 0.57 |
| 100 fF on d3 of both conveyors | 0.49 / 0.52 | 1.96 / 2.24 | 1.71 / 2.00 | 1.90 / 2.17 |

So the bias network lets the ring grow at the high codes, with the wells and
the p gates first, but even with every bias node held the outputs still
peak 2.3 to 4.9 dB. That part is CCCII1's p mirror. Its input device takes
its gate from the follower MF, which drives gp, the gates of eleven p units,
so the mirror is a loop of two poles: d3 integrates the current that MPI
does not take, and the follower lags behind d3 with the load on gp. On the
schematic core with every bias node held, the p output of zp1 over the
current of M3 (XMPCO1 over XM3) peaks 8.5 dB at 309 MHz at codes 0 and 15
(`tclsh study/allpass/probe.tcl schematic`). A capacitor on d3 lowers the
loop's crossing below the follower's pole, and 200 fF there alone takes the
whole core below 0.75 dB at every corner. The same capacitor on CCCII2's d3
adds lag to the allpass loop and lifts the response near 60 to 80 MHz.

### Fix

- CCCII1's d3 carries an nfet gate capacitor to vss (MCC, 4 fingers of
  6/1 um, about 200 fF in strong inversion), in the row of CCCII1's bias
  devices. CCCII2 has none.
- The capacitor slows CCCII1's mirror into node cap, so the lead gets more
  resistance: 13/0.6 um in 8 fingers in place of 16.25/0.6 um.
- The well wp is held to vdd by a pfet capacitor (MW, 6 fingers of
  4/1.5 um, gate on wp, about 300 fF), at the end of the p mirror row. Its
  divider resistor of about 300 kOhm and the well's own capacitance put the
  well's pole near 10 MHz, so above it the loop devices' bodies followed the
  signal. The gate sits 1.1 V below vdd, so the capacitor stays in strong
  inversion at every corner. It draws no current, and core_supply at
  fast_hot, code 15, is the same as before the repair.

Each node's own impedance, with 1 A of AC into it and no other AC source,
on the extracted core at tt, code 15 (`tclsh study/allpass/probe.tcl
--impedance before` and `w6-k6x1-4`, study/allpass/impedance.tsv):

| node | 1 MHz (kOhm) | 30 MHz | 150 MHz | 150 MHz, repaired |
|---|---|---|---|---|
| wn | 289 | 65.4 | 18.6 | 14.3 |
| wp | 268 | 24.9 | 6.5 | 2.5 |
| vcp | 306 | 35.0 | 8.0 | 7.5 |
| vcn | 285 | 29.6 | 6.2 | 6.2 |
| bp1 | 57.7 | 43.9 | 15.1 | 12.5 |
| bp2 | 60.2 | 48.7 | 22.1 | 18.7 |
| ib1 | 24.2 | 22.6 | 12.3 | 11.2 |
| ib2 | 25.0 | 7.7 | 1.7 | 2.0 |

At 150 MHz wp looked like about 160 fF to ground, so MW's 300 fF lowers its
impedance by a factor of 2.6; a 1 pF probe in its place took only another
0.1 to 0.2 dB off the peaks (set wp_1p of probe.tsv). The other bias nodes
are left as drawn. On the repaired core no held node
moves the largest response by more than 0.33 dB, and none makes a peak
above 40 MHz (`tclsh study/allpass/probe.tcl w6-k6x1-4`, the committed
sizes): the largest response now sits at the bottom of the band, where code
15 is still within ten times its f0.

| repaired core, probe | tt, code 0 | tt, code 15 | slow_cold, code 15 | fast_hot, code 15 |
|---|---|---|---|---|
| none | 0.70 / 0.73 | 0.25 / 0.28 | 0.39 / 0.43 | 0.17 / 0.20 |
| all eight bias nodes held | 0.59 / 0.61 | 0.43 / 0.46 | 0.41 / 0.44 | 0.35 / 0.38 |
| wp held | 0.64 / 0.67 | 0.07 / 0.10 | 0.18 / 0.21 | -0.05 / -0.02 |
| bp1 and bp2 held | 0.65 / 0.68 | 0.54 / 0.57 | 0.60 / 0.64 | 0.50 / 0.54 |

### Choice of the sizes

The d3 capacitor and the lead pull against loop_hf_peak. More capacitance
flattens the outputs but slows the loop, and ix1 on the loop bench then
rises near 40 MHz at fast_hot, code 15. Every variant was built and run
whole (`tclsh study/allpass/hf.tcl`, ac, loop, thd and step at the lock
corners, study/allpass/hf.tsv). Largest figure over the three corners:

| variant | d3 capacitor | lead | well capacitor | core_hf_peak (dB) | loop_hf_peak (dB) | gain_app (dB) | gain_codes (dB) | thd_app (%) |
|---|---|---|---|---|---|---|---|---|
| before | none | 16.25/0.6 | none | 11.87 | 0.91 | 0.39 | 0.84 | 1.84 |
| c1-4 | 4 x 3/1 | 16.25/0.6 | none | 2.24 | 0.90 | 0.44 | 0.84 | 1.85 |
| c1-6 | 6 x 3/1 | 16.25/0.6 | none | 1.46 | 1.01 | 0.61 | 1.13 | 1.85 |
| c1-8 | 8 x 3/1 | 16.25/0.6 | none | 0.68 | 1.10 | 0.43 | 0.84 | 1.86 |
| c1-10 | 10 x 3/1 | 16.25/0.6 | none | 0.92 | 1.14 | 0.62 | 0.96 | 1.89 |
| c1-12 | 12 x 3/1 | 16.25/0.6 | none | 0.61 | 1.18 | 0.58 | 0.91 | 1.91 |
| c1-8-w13 | 8 x 3/1 | 13/0.6 | none | 0.80 | 1.00 | 0.39 | 0.84 | 1.85 |
| k5x1-4 | 4 x 5/1 | 13/0.6 | none | 0.96 | 0.95 | 0.39 | 0.84 | 1.87 |
| w6-k5x1-5 | 5 x 5/1 | 13/0.6 | 6 x 4/1.5 | 0.67 | 0.98 | 0.39 | 0.84 | 1.93 |
| w6-c1-8 | 8 x 3/1 | 13/0.6 | 6 x 4/1.5 | 0.64 | 1.00 | 0.39 | 0.84 | 1.89 |
| w6-k6x1-4, committed | 4 x 6/1 | 13/0.6 | 6 x 4/1.5 | 0.73 | 0.97 | 0.39 | 0.84 | 1.88 |
| w4-k6x1-4 | 4 x 6/1 | 13/0.6 | 4 x 4/1.5 | 0.71 | 0.97 | 0.39 | 0.84 | 1.90 |

The figures do not follow the capacitance smoothly: c1-6 and c1-10 read
worse than c1-8 and c1-12. The d3 capacitor shares its row with the bias
devices XMB1, XMB3, XMB7 and XMB12, so each size moves them and their
wiring, and the wiring of the bias nodes moves the response at the band
edge by a few tenths of a dB (the probes above). The committed sizes keep
about 0.27 dB to core_hf_peak and about 0.03 dB to loop_hf_peak in this
study's runs, a balance between the two rows rather than a wide margin on
either. Seven and nine fingers of the 16.25 um lead could not be tried in
the study: extraction found ib2 shorted to vss, because Magic had saved
that kit cell in lambdas and the generator read it at half its size and
placed the resistors over it. The generator now reads the cell's scale
(tests/lead_fingers.test).

## Recovery on the core

The recover bench (xschem/tb_recover.sch, wigwag/recover.tcl) runs the core
on its own bias with the DAC stand-in. An .ic holds node cap at vss or vdd
at the start of a 20 us transient at codes 0, 8 and 15, and the bench
reads how far cap and iin end from vcm; the post script fails a run whose
node did not start at its rail. Rows core_recovery_cap and
core_recovery_iin (at most 100 mV) stand beside the loop bench's rows
(figures in the Results table). What they read is the rest point itself
rather than a slow return: the runs from vss and from vdd end within a
microvolt of each other.

## Mismatch with the lead

The mc bench (30 fixed seeds, tt, code 8, `signoff run`) reads with the
lead: gain of AP+ -5.11 to +5.67 dB and of AP- -5.43 to +5.52 dB at mean and
3 sigma (-3.94 to +5.01 and -4.12 to +4.86 dB before it), AP+ phase 69.1 to
108.1 degrees and AP- -110.2 to -71.2 degrees (64.7 to 112.3 and -114.6 to
-67.0 before), f0 sigma/mean 11.1% (13.1% before), and 3 of 30 samples
inside all four windows (1 of 30 before; study/matching/yield.tcl). The
hand budget, which has no term for the lead, still predicts 14.5% for f0
(Allpass core under mismatch). The seeds are the
same, but the lead's own mismatch is now part of the draw, and no run split
the change between the lead's tracking and its own mismatch. The four rows
stay out of reach (Allpass core under mismatch).

With the d3 and well capacitors and the narrower lead (the same 30 seeds)
the spread narrows; the mc rows and f0_sigma of the Results table hold the
figures. No run separated the parts of this change.

CCCII2's weaker n mirror changes the layout's device order, so the same 30
seeds draw other values, and the mc rows of the Results table read wider
than before. Over 100 samples (`signoff sim signoff/phaser.toml mc
--samples 100`) f0 spreads by 11.9% with it and by 11.3% before it, and
the AP+ gain by -3.80 to +3.79 dB against -4.21 to +4.21 dB.

## Earlier attempts with a drawn Rz

Before the lead, all on the extracted core with edited copies of
design/sizes.tcl and `signoff sim signoff/phaser.toml ac` (sweep to 100 MHz):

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
| the same, n mirror units one 2/0.5 finger for matching (Allpass core under mismatch) | 0.85 | 0.66 | 1.13 | 4191.6 um²; signoff run |

Removing the wiring of CCCII2's node a alone (M1's drain and M3's gate, fed
by the input branch at a quarter of the X current) took tt from 0.79 to
0.61 dB, the largest single net, and node b came next; the placement
shortens both.

## Still missing

- gain_codes (section Every code) at slow_cold and fast_hot, out of reach
  with three attempts, and the two crossings of section Lead.
- The reference and the DAC, which replace the ideal sources of the benches,
  and with them the supply and start-up rows.
- The prediction from the sizing tool, and with it the fault on the nfet
  table.
- THD at 20 uA peak-to-peak over every code (thd_app and thd_apn), out of
  reach within the supply row (section Large signal at every code), and
  the 80 uA peak-to-peak stretch rows.
- The mismatch rows (Allpass core under mismatch).
