# Bias reference study

The cell ibias will replace the two ideal bias sources of the allpass core. A
self-biased reference with a start-up circuit sets one current, a fixed pfet
copy of it gives IO1 = 2 uA, and the DAC copies it into IO2 = (a + code) Iu.
The rule for its choice is that the reference current at fast_hot may be at
most 1.10 times its tt value, on res_high_po. A current that falls at
fast_hot is allowed and buys supply margin. This page compares candidates on
schematic, with kit devices only, at the three lock corners.

## Resistor

The kit's res_high_po has a body sheet resistance of 325 Ohm/sq at nominal,
277 at res low and 370 at res high, with a positive temperature coefficient
(tc1 = 514 ppm/K from 30 C). It is not the 2000 Ohm/sq poly, which is
res_xhigh_po and is not used. At 0.35 um width it measures 1005 Ohm/um at tt,
1075 at slow_cold and 940 at fast_hot, so the spread is only -6.4% and +7.0%
over the lock corners, because the hot corner's positive tempco undoes much of
the low corner.

## Candidates

Every VGS/R candidate has the same loop. R runs from the gate x of the nfet
MN1 to vss, the follower MN2 drives x from MN1's drain y, and the pfet diode
MP1 (gate pg) in the follower's drain carries the resistor current, which
the outputs copy. MP2, half of MP1, feeds MN1, so MN1 runs at half the
resistor current. The start-up circuit is shared by every candidate.

| candidate | core | pfet mirror (W/L um) | resistor (0.35 um wide) | branch currents at tt |
|---|---|---|---|---|
| beta | beta multiplier, nfet diode 1/8 and a 4/8 nfet with R in its source, I ~ 1/(μ Cox R²) | 20/1 | 129 um | 1 uA and 1 uA |
| vgs | VGS/R, MN1 2/2, follower 10/1 | 20/1 | 320 um | 2 uA in R, 1 uA in MN1 |
| vgs_low | VGS/R, MN1 8/1, follower 10/1 | 20/1 | 270 um | 2 uA in R, 1 uA in MN1 |
| vgs_wide | as vgs_low with a wider, shorter mirror | 80/0.5 | 270 um | 2 uA in R, 1 uA in MN1 |
| vgs_mid | VGS/R, MN1 20/1, follower 20/1 | 160/0.5 | 260 um | 2 uA in R, 1 uA in MN1 |
| vgs_weak | VGS/R, MN1 40/1 in weak inversion, follower 10/1 | 160/0.5 | 250 um | 2 uA in R, 1 uA in MN1 |
| vgs_cs | as vgs_low, the follower replaced by a common-source 4/1 nfet from vss into a 10/1 diode, and a 20/1 pfet from pg into R | 20/1 | 270 um | 2 uA in R, 1 uA in MN1, 1 uA in the diode |

The VGS/R resistor carries VGS of about 0.5 V to 0.6 V, so at 1 uA it would
need 500 um or more. We run it at 2 uA instead and halve the current of
MN1's branch, which keeps the resistor between 250 um and 320 um.

The follower topology has one hard headroom limit. The diode MP1 sits on top
of the follower, so pg = vdd - VSG(MP1) must stay above x = VGS(MN1) by the
follower's saturation voltage. At slow_cold (1.71 V, -40 C) a 20/1 pfet at
2 uA needs VSG = 1.13 V, which leaves pg at 0.58 V, level with x. The later
candidates attack both sides of that limit. A shorter, wider mirror lowers
VSG, and a wider MN1 lowers VGS. MP1 of vgs_mid, 160/0.5 um, needs 0.99 V
at slow_cold against the 1.13 V of the 20/1 diode of vgs (vdd - pg in the
node voltages that the script prints).

In weak inversion width buys only about n UT ln 2 per doubling, so length
gives the larger step. We stop at L = 0.5 um because the outputs
copy pg at a different VSD from the diode, and the shorter the mirror, the
more the copies move with the corner.

vgs_cs removes the limit instead. Its diode hangs on a common-source nfet
from vss, so pg needs only that nfet's saturation voltage. The price is a
third node in the loop, with all of pg's gate load on it, and vgs_cs
oscillates (see Results).

The start-up circuit is a stack of five 0.42/20 pfets from vdd to node kick
with their gates at vss, a 10/0.5 nfet that pulls kick low once the
reference's own gate node (n1 or x) is up, and a 1/1 nfet from pg into that
same gate node while kick is high. The injector must drive the gate node and
not vss. In a first try it sank pg to vss, and in the VGS/R cores it then held
pg below the follower's source so the reference never came up. The sense
nfet was 4/0.5 at first, which was too weak for the 0.36 V to 0.48 V that x
reaches in vgs_weak. kick then stayed at 1.3 V and the injector kept running
current into x.

A PTAT/CTAT mix (a weak-inversion beta multiplier summed with a VGS/R copy)
was considered and not built, because the VGS/R core alone already meets the
rule.

## Results

From `tclsh study/reference/reference.tcl` (study/reference/reference.tsv,
about 55 s with 6 jobs). Outputs run into a 0.6 V source, each output pfet's
width was set at tt so IO1 and IO2 are exact there, and the ratio is to tt.
The supply is the reference core and its start-up, without the output
copies, which the core's figure already includes. The margin is the least
VDS - VDSsat over the core and output transistors, with VDSsat taken as at
least 4 UT (80 mV at -40 C) because BSIM reports about 40 mV in weak
inversion. The start-up devices work as switches and are left out.

| candidate | corner | Iref (uA) | Iref / tt | IO1 (uA) | IO2 code 8 (uA) | IO2 code 15 (uA) | IO / tt | supply (uA) | margin (mV, device) | fast_hot rule |
|---|---|---|---|---|---|---|---|---|---|---|
| beta | tt | 1.029 | 1.000 | 2.000 | 1.125 | 1.912 | 1.00 | 2.17 | 572 (xmn2) | |
| beta | slow_cold | 0.766 | 0.745 | 1.474 | 0.831 | 1.409 | 0.74 | 1.61 | 420 (xmn2) | |
| beta | fast_hot | 1.479 | 1.437 | 2.904 | 1.631 | 2.777 | 1.45 | 3.11 | 490 (xmn1) | fail |
| vgs | tt | 1.996 | 1.000 | 2.000 | 1.125 | 1.912 | 1.00 | 3.12 | 52 (xmn2) | |
| vgs | slow_cold | 1.689 | 0.846 | 1.680 | 0.951 | 1.607 | 0.84 | 1.82 | -290 (xmn2) | |
| vgs | fast_hot | 1.872 | 0.938 | 1.893 | 1.062 | 1.810 | 0.95 | 2.99 | 375 (xmn2) | pass |
| vgs_low | tt | 2.035 | 1.000 | 2.000 | 1.125 | 1.913 | 1.00 | 3.19 | 140 (xmn2) | |
| vgs_low | slow_cold | 1.974 | 0.970 | 1.926 | 1.091 | 1.843 | 0.96 | 2.36 | -289 (xmn2) | |
| vgs_low | fast_hot | 1.803 | 0.886 | 1.788 | 1.003 | 1.710 | 0.89 | 2.88 | 482 (xmn2) | pass |
| vgs_wide | tt | 2.025 | 1.000 | 2.000 | 1.125 | 1.912 | 1.00 | 3.12 | 299 (xmn2) | |
| vgs_wide | slow_cold | 2.125 | 1.049 | 2.039 | 1.148 | 1.950 | 1.02 | 3.18 | -5 (xmn2) | |
| vgs_wide | fast_hot | 1.802 | 0.890 | 1.849 | 1.040 | 1.768 | 0.93 | 2.88 | 486 (xmp1) | pass |
| vgs_mid | tt | 1.943 | 1.000 | 2.001 | 1.125 | 1.913 | 1.00 | 3.01 | 381 (xmn2) | |
| vgs_mid | slow_cold | 2.082 | 1.072 | 2.080 | 1.169 | 1.988 | 1.04 | 3.13 | 63 (xmn2) | |
| vgs_mid | fast_hot | 1.647 | 0.848 | 1.768 | 0.995 | 1.690 | 0.88 | 2.66 | 441 (xmp1) | pass |
| vgs_weak | tt | 1.900 | 1.000 | 2.000 | 1.125 | 1.912 | 1.00 | 2.94 | 412 (xmn2) | |
| vgs_weak | slow_cold | 2.074 | 1.092 | 2.118 | 1.191 | 2.025 | 1.06 | 3.12 | 87 (xmn2) | |
| vgs_weak | fast_hot | 1.537 | 0.809 | 1.688 | 0.950 | 1.614 | 0.84 | 2.49 | 437 (xmp1) | pass |
| vgs_cs | tt | 2.054 | 1.000 | 2.000 | 1.125 | 1.912 | 1.00 | 4.30 | 482 (xmn1) | |
| vgs_cs | slow_cold | 2.160 | 1.052 | 2.109 | 1.193 | 2.016 | 1.05 | 4.52 | 486 (xmn2) | |
| vgs_cs | fast_hot | 1.818 | 0.885 | 1.766 | 0.991 | 1.688 | 0.88 | 3.84 | 358 (xmn1) | pass |

The beta multiplier rises by 44% at fast_hot, as its 1/(μ Cox R²) law
predicts with mobility down at 125 C and R low, and fails the rule by a wide
margin. Every VGS/R core falls at fast_hot, because the threshold drops
faster than the resistor rises.

vgs and vgs_low do not regulate at slow_cold. The follower MN2 sits at a few
mV of VDS with y at vdd, and their slow_cold currents are set by the pfet
diode and the follower in triode, so those rows are not a design value.
vgs_wide brings the follower to 75 mV, just short of 4 UT. vgs_mid and
vgs_weak regulate at every corner. At slow_cold their follower has 143 mV
and 168 mV of VDS (63 mV and 87 mV above 4 UT), and every other device has
more than 300 mV. A wider MN1 buys headroom but steepens the fall at
fast_hot (0.85 for vgs_mid, 0.81 for vgs_weak), because a device in weak
inversion has the larger negative temperature coefficient. The mirror at
L = 0.5 um also lets IO drift from Iref by about 4% at the corners, as the
diode and the outputs sit at different VSD.

vgs_cs has the widest margin of all at DC, but its loop rings. At the end of
every start-up run its current lies anywhere between 0.9 uA and 6.8 uA, and
it never settles in the 10 us ramp run. The loop has poles at y, at pg and at
x, all in the MHz range. The script sizes no compensation for it, so we did
not pursue it.

## Hand check

For a VGS/R core the resistor current must be VGS(MN1)/R. We take R of the
res_high_po at tt and 27 C from the kit's model, which is one head of
345.8 Ohm/sq, 1 um long and (weff + 0.156 um) wide, and a body of 325 Ohm/sq over
(l + 0.247 um)/weff with weff = 0.326 um for a 0.35 um drawn width and
tc1 = 514 ppm/K from 30 C. For vgs_mid (l = 260 um) this gives
R = 259.65 kOhm. MN1's VGS from the operating point is 0.5045 V, so
VGS/R = 1.9430 uA, against 1.9430 uA simulated. Every VGS/R candidate agrees
within 0.01%. The script prints this check for each of them and fails if
one is off by more than 3%. Note that the kit's res_high_po has no voltage
coefficient, which is why the agreement is exact.

## Start-up

Every candidate except vgs_cs ends at its operating current at every corner
from each of these starts:

| start | what is run | result |
|---|---|---|
| 10 us VDD ramp | transient to 50 us | operating current at every corner; within 2% of the final value by the end of the ramp for the VGS/R cores, and 6.7 to 20 us after it for beta |
| 1 ms VDD ramp | transient to 1.1 ms | operating current at every corner |
| VDD high, zero state | transient of 50 us with `uic` from pg at vdd and the gate nodes at 0 | operating current with the start-up (within 0.5% for vgs_mid and vgs_weak, 4.6% low for vgs at tt); without it every core stays at 0 |
| VDD high, nodesets | operating point with `.nodeset` at the zero state | operating current with the start-up |

The transient from the zero state is the real test. The operating point with
the nodesets often finds the live state even without the start-up, since
ngspice releases nodesets after the first iterations, so it proves little.
The start-up's own current when idle is the pfet stack's current, 0.108 uA
at tt, 0.081 uA at slow_cold and 0.140 uA at fast_hot. kick sits within
22 mV of vss at the operating point of every regulating candidate, at 36 mV
for vgs_weak at fast_hot.

## Loop stability

In the VGS/R core the regulating loop is a negative-feedback loop. When
the follower's gate y rises, x follows, MN1 sinks more current and pulls y
back down. Around it runs a positive loop through the mirror. The larger
current in R and MN2 pulls pg down, and MP2 then pushes more current into
y. Per volt at x the first path takes gm1 R times the follower current from
y and the second returns half of it, so the loop stays negative as long as
gm1 R is above 1/2. At the operating point gm1 R lies between 3.6 and 7.6.

We break the loop at the follower's gate, because every loop of the core
passes through it. With MN2's gate held, no loop is left in the circuit. At
MN1's gate this would not hold, since the pg-y-pg loop would stay closed with
a gain above 1. The gain T is taken by Middlebrook's double injection (a
voltage source from y to the gate and a current source into the gate, in two
ac runs), which keeps MN2's gate load on y. T is the return ratio with the
sign chosen so that a positive T is negative feedback, and the closed loop
goes as 1/(1 + T). The phase margin is 180 degrees plus the phase of T at
|T| = 1. The start-up and the output copies are in place, so pg carries its
full gate load. The script also makes a hand calculation of T from the operating
point's gm and gds, and that estimate agrees with the simulated T at 1 kHz within
0.1 dB at every corner.

From `tclsh study/reference/stability.tcl` (study/reference/stability.tsv,
about 5 s with 6 jobs), with ac from 1 kHz to 1 GHz:

| candidate | corner | T at 1 kHz (dB) | unity gain (MHz) | phase margin (deg) | gain margin (dB) | LC break: unity gain (MHz), margin (deg) |
|---|---|---|---|---|---|---|
| vgs_mid | tt | 35.7 | 30.1 | 51.1 | none to 1 GHz | 72.1, 40.4 |
| vgs_mid | slow_cold | 36.0 | 35.1 | 51.4 | none to 1 GHz | 84.3, 40.4 |
| vgs_mid | fast_hot | 33.8 | 20.7 | 55.8 | none to 1 GHz | 52.8, 42.8 |
| vgs_weak | tt | 35.7 | 30.9 | 28.8 | 7.8 | 52.7, 18.4 |
| vgs_weak | slow_cold | 36.2 | 37.5 | 27.8 | 7.7 | 64.0, 17.4 |
| vgs_weak | fast_hot | 33.6 | 20.1 | 34.9 | 9.1 | 35.2, 22.8 |

vgs_mid has at least 51 degrees of phase margin at every lock corner.
vgs_weak has only 28 to 35 degrees, which is a concern. The start-up
transients did not show this, because their ramps are slow next to a loop
at 30 MHz. The dominant pole is at y, and the second one is at x, where
MN1's gate hangs on the follower's source. vgs_weak puts a 40/1 gate on a
10/1 follower, while vgs_mid has a 20/1 gate on a 20/1 follower, so the
second pole of vgs_mid lies much higher. Capacitance added at x lowers
that pole, so the wiring at x must be kept short in layout, and vgs_weak
would need a capacitor from y to vss. The script does not sweep either yet.

The LC break (1 GH from y to the gate, 1 F from the gate to the ac source)
gives the same T at 1 kHz but drops MN2's gate from y. Its unity gain is
therefore 1.7 to 2.5 times as high and its margin 10 to 13 degrees lower,
so it is shown only for comparison. The script fails if the two breaks differ
by more than 1 dB at 1 kHz.

## Mismatch

vgs_mid was run at slow_cold with the kit's mismatch (the ss_mm section,
which sets MC_MM_SWITCH=1) for the seeds 1 to 30, one ngspice run per seed,
with the same output widths as at nominal. The kit draws mismatch for the
transistors and for res_high_po. The margin is taken as in the Results
section, with 4 UT = 80 mV at -40 C.

| quantity | nominal (Results) | mean | sigma | min | max |
|---|---|---|---|---|---|
| Iref (uA) | 2.082 | 2.081 | 0.009 | 2.063 | 2.095 |
| IO1 (uA) | 2.080 | 2.078 | 0.034 | 2.010 | 2.155 |
| xmn2 margin (mV) | 63 | 62.8 | 2.4 | 58.8 | 67.2 |

The follower stays in saturation for every seed. It is the device with the
least margin in each of them, and none of the 30 seeds falls below 0 mV. Its
VDS moves between 139 mV and 148 mV. Even at 4.5 sigma the margin would
still be about 52 mV, so the follower's headroom is set by the corner and
not by mismatch. Iref spreads by only 0.45% (one sigma), because it is
VGS/R with a large resistor and a 20/1 MN1. IO1 spreads by 1.7%, which is
the mismatch between the 160/0.5 diode and its output copy.

## Effect on f0 and on the supply

f0 follows 1/Rx2, and Rx2 goes as IO2^-0.928 (the Rx exponent of CCCII2 in
the matching budget). Scaling the predicted f0 of the Prediction section of
"Allpass core" by the simulated IO2 at code 8 gives:

| candidate | tt (MHz) | slow_cold (MHz) | fast_hot (MHz) |
|---|---|---|---|
| ideal IO2 (prediction) | 1.921 | 1.683 | 2.081 |
| beta | 1.921 | 1.271 | 2.937 |
| vgs | 1.921 | 1.440 | 1.972 |
| vgs_low | 1.922 | 1.635 | 1.871 |
| vgs_wide | 1.921 | 1.715 | 1.936 |
| vgs_mid | 1.921 | 1.745 | 1.856 |
| vgs_weak | 1.921 | 1.775 | 1.779 |
| vgs_cs | 1.922 | 1.778 | 1.850 |

The slow_cold entries of vgs and vgs_low come from an unregulated point, and
vgs_cs from an operating point the circuit never settles to. Every code's IO2
copies the same gate, so the reference's corner factor is common to all
codes and the ratio f0(15)/f0(0) stays at the prediction's 6.53, 6.66 and
5.85 within 0.6%. vgs_mid keeps f0 at code 8 within +3.7% and -10.8% of the
prediction, and vgs_weak within +5.5% and -14.5%, close to the 15% of
f0_prediction. With any reference, the prediction must then be computed at
the reference's IO2 per corner, not at the ideal (a + code) Iu.

The core draws 99.92 uA at fast_hot, code 15, with ideal IO1 and IO2. If its
current scales with the bias factor, the whole phaser comes to about 148 uA
with beta (1.45 × 99.92 + 3.1), 91.0 uA with vgs_mid (0.884 × 99.92 + 2.7)
and 86.8 uA with vgs_weak, each before the DAC's own overhead, against the
limit of 120 uA. This is an estimate by proportion, not a simulation of the
core at these currents. The reference itself draws at most 3.13 uA
(vgs_mid, slow_cold).

## Recommendation

We recommend the VGS/R reference sized as vgs_mid, with the 10/0.5 sense
nfet in its start-up. It is the smallest change from vgs_low that regulates
at all three lock corners, meets the fast_hot rule at 0.85 times tt, starts
from every ramp and from the zero state, and keeps f0 at code 8 within 11%
of the ideal-bias prediction. Its loop has at least 51 degrees of phase
margin. Its weak point is the follower at slow_cold, at 143 mV of VDS, which
is 63 mV above 4 UT and never less than 59 mV over 30 mismatch samples. If
that proves too thin once layout is in, vgs_weak gives 24 mV more at the cost
of a further 4% fall at fast_hot, but its loop has only 28 to 35 degrees of
phase margin and would need a capacitor from y to vss. vgs_cs would free
0.4 V of headroom but rings without a compensation that is not sized yet. The beta multiplier is out, since it rises 44%
at fast_hot.

## Not done yet

- Layout of the reference, its resistor, the 160/0.5 mirror in fingers and
  the start-up circuit.
- The DAC itself. The study uses one scaled pfet per code, calibrated at tt,
  in place of switched unit cells, so code 0 and the DAC's steps are not
  simulated. With the mirror at L = 0.5 um the DAC units must use the same
  length.
- Mismatch at tt and fast_hot, and of the DAC units. Only vgs_mid at
  slow_cold has been run with mismatch.
- The compensation of vgs_weak at y, checked at every corner, if it is
  chosen after all.
- The loop gain with the layout's capacitance at x and y.
- The core with the reference's currents in place of the ideal sources,
  for f0, the supply and the start-up bench.
