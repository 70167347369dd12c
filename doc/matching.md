# Allpass core under mismatch

The allpass is a ratio circuit. Its gain below f0 is set by the loop ratios
of both conveyors, (1 + e2)/(2(1 + e1)(1 + e3) − (1 + e2)) times the output
ratio, and its gain above f0 by the output ratio alone (WigWag-Phaser
architecture, section Matching). So an error e1 of CCCII1's g1 output, e2 of CCCII2's g2 output or
e3 of its g3 output moves the low band by about 2(e2 − e1 − e3), an error of
CCCII1's app or apn copy moves the whole band, and f0 follows g2/(Rx2 C),
which adds the error of CCCII2's Iq/IO. Every one of these ratios is a mirror
of pfet or nfet units in weak inversion, so the kit's threshold mismatch
reaches the gain and the phase directly.

## The mc bench and its rows

The mc bench (xschem/tb_mc.sch) drives the extracted core at tt, code 8,
with ideal IO1 and IO2 and the AC source of the ac bench, and writes the
app and apn responses from 10 kHz to 100 MHz. Its post script
(wigwag/mc.tcl) reads, for each sample, the sample's own f0 (the 90°
crossing of AP+), the signed largest gain deviation of app and apn between
f0/10 and 10 f0 about that f0, and the AP+ and AP− phase at the predicted f0
of code 8 (design/prediction.csv). signoff runs it on 30 samples with its
fixed seeds and judges the mean ± 3σ.

| row | figure | limit | committed sizes with the lead | committed sizes before the lead | sizes before this study |
|---|---|---|---|---|---|
| mc_gain_app | gain deviation of app, mean ± 3σ (dB) | −0.5 to 0.5 | −5.11 to +5.67 | −3.94 to +5.01 | −6.06 to +7.22 |
| mc_gain_apn | gain deviation of apn, mean ± 3σ (dB) | −0.5 to 0.5 | −5.43 to +5.52 | −4.12 to +4.86 | −5.47 to +6.78 |
| mc_phase_app | AP+ phase at the predicted f0, mean ± 3σ (deg) | 84 to 96 | 69.1 to 108.1 | 64.7 to 112.3 | 63.7 to 110.7 |
| mc_phase_apn | AP− phase at the predicted f0, mean ± 3σ (deg) | −96 to −84 | −110.2 to −71.2 | −114.6 to −67.0 | −115.7 to −68.8 |
| f0_sigma (stretch) | f0 σ/mean | at most 5% | 11.1% | 13.1% | 13.5% |
| samples inside all four windows | | | 3 of 30 | 1 of 30 | 0 of 30 |

The figures with the lead are from `signoff run signoff/phaser.toml` after
the allpass core took its lead (Allpass core, section Lead); the study
below was made before it. The figures before the lead are from the same
command then, and those two columns also from `tclsh study/matching/core.tcl` (study/matching/core.tsv,
variants drawn and before), which gave the same figures for the committed
sizes. The last line counts samples with study/matching/yield.tcl. All four
mismatch rows stay open with out_of_reach records, for the reasons below.

## Device mismatch

The kit models mismatch as a threshold shift only. For pfet_01v8 it is
5.856 mV·µm/√(WL); for nfet_01v8 the same form carries a length, width and
area term that favours wide and long single fingers. We fitted A_VT (and a
current-factor term A_β) per length from pairs of single devices under the
kit's mismatch, 40 fixed seeds with four pairs each, at four current
densities from weak to strong inversion (`tclsh study/matching/pairs.tcl`,
study/matching/avt.tsv). The fit reproduces the kit within 10% at every
length the core uses, compared width by width. A_β comes out at most
1.6%·µm from L = 0.2 µm up (2.8%·µm for the nfet at 0.15 µm), so the
current factor adds little beside the threshold term. The same run puts a
1:1 pfet 1.4/0.35 mirror pair at 250 nA at σ = 19.4% of its current over
160 pairs and a 4/4 pair at 3.1%. The 26.5% of the architecture's Matching
section came from one pair over 20 seeds, and one pair over 20 seeds reads
27.5% in this run, so a single pair's figure can lie far from the
160-pair one.

| L (µm) | nfet A_VT (mV·µm) | kit nfet, by width | pfet A_VT (mV·µm) | kit pfet |
|---|---|---|---|---|
| 0.2 | 5.20 | 6.02 (1.4 µm), 4.62 (6.25 µm) | 5.74 | 5.86 |
| 0.35 | 4.63 | 5.00 (1.4 µm), 4.63 (2 µm), 4.20 (4 µm) | 5.81 | 5.86 |
| 0.5 | 4.46 | 5.05 (1 µm), 4.31 (2 µm), 3.96 (4 µm) | 5.70 | 5.86 |
| 0.7 | 4.20 | 4.38 (1.4 µm), 3.93 (2.8 µm) | 5.82 | 5.86 |
| 0.75 | 4.12 | 4.34 (1.4 µm), 4.28 (1.5 µm), 3.78 (4 µm) | 5.79 | 5.86 |
| 1.0 | 3.79 | 4.20 (1.4 µm), 3.68 (4 µm) | 5.78 | 5.86 |
| 2.8 | 3.75 | 3.93 (1.4 µm), 3.51 (4 µm) | 6.03 | 5.86 |

The kit's column is its own expression evaluated at each width. Within one
length the nfet fit also keeps A_VT by width (study/matching/avt.tsv), and
the budget uses that where the table has the width.

## Hand budget

study/matching/budget.tcl takes the sizes, the fitted A_VT and the
operating point of the schematic core at tt, code 8 (an ngspice op of the mc
bench's circuit, and a second one with IO2 2% higher for the slope of Rx2
against Iq2). The σ of each finger group follows from A_VT and the group's
gm/ID. Each output ratio is a weighted sum of its p and n halves, weighted
by the share of the X current each half carries (gm + gmbs + gds of M3 and
M4). CCCII2's Iq/IO comes from its translinear loop and the chain of bias
copies that feeds it. The band-edge gains then move by the output error plus
2(e2 − e1 − e3)/(1 + r²) with r the edge over f0, and f0 by e1 + e3 and the
Rx2 slope times the Iq2 error. The phase at f0 moves by one radian per unit
of relative f0 error.

| ratio | σ (%) | largest sources |
|---|---|---|
| e1 (CCCII1 g1 = 1/4) | 7.67 | CCCII1 XMPO2 49%, XMNO2 31%, XMPI 12% |
| e2 (CCCII2 g2 = 1/2) | 7.63 | CCCII2 XMPO1 51%, XMPI 25%, XMNO1 16% |
| e3 (CCCII2 g3 = 4) | 4.93 | CCCII2 XMPI 61%, XMNI 19%, XMPO2 15% |
| app copy | 8.44 | CCCII1 XMRI 22%, XMPT 20%, XMNT 13% |
| apn copy | 4.85 | CCCII1 XMPO1 31%, XMPI 31%, XMNO1 19% |
| loop, e2 − e1 − e3 | 10.12 | CCCII2 XMPO1 29%, CCCII1 XMPO2 28%, CCCII1 XMNO2 18% |
| Iq/IO of CCCII2 | 12.28 | IO2 diode XMB2 30%, CCCII2 XM1 24%, XMB5 14% |

The shares are of the variance. The single-unit outputs (g1 of CCCII1 and
g2 of CCCII2, one unit against four and two) and the one-finger devices of
CCCII2's X stage and its bias chain carry most of it.

The budget is the second simulation of the mc figures. Against the 30
samples of `signoff run` on the committed sizes
(`tclsh study/matching/budget.tcl --samples build/signoff/phaser/spec/mc`,
which .ci/run also runs and which fails outside 0.5 to 2 times the measured
σ; its output is kept in study/matching/budget.txt):

| figure | budget σ | mc σ | ratio | mc σ with the lead, before CCCII2's n mirror changed | ratio then | mc σ before the lead | ratio then |
|---|---|---|---|---|---|---|---|
| f0 (σ/mean) | 14.6% | 13.1% | 1.12 | 11.1% | 1.31 | 13.1% | 1.11 |
| app gain at f0/10 (dB) | 1.79 | 1.39 | 1.29 | 1.77 | 1.01 | 1.46 | 1.23 |
| app gain at 10 f0 (dB) | 0.73 | 0.58 | 1.25 | 0.60 | 1.18 | 0.58 | 1.21 |
| apn gain at f0/10 (dB) | 1.69 | 1.39 | 1.22 | 1.81 | 0.94 | 1.44 | 1.18 |
| apn gain at 10 f0 (dB) | 0.42 | 0.39 | 1.06 | 0.39 | 1.03 | 0.39 | 1.02 |
| AP+ phase at the predicted f0 (deg) | 8.36 | 7.73 | 1.08 | 6.51 | 1.28 | 7.94 | 1.05 |
| AP− phase at the predicted f0 (deg) | 8.36 | 7.72 | 1.08 | 6.50 | 1.28 | 7.93 | 1.05 |

The budget reads the band edges rather than the largest deviation, because
the largest deviation jumps from one edge to the other between samples and
is no linear figure. The budget runs from 6% to 29% above the bench, well
inside the factor of 2 it must meet (6% below to 31% above with the lead
before CCCII2's n mirror changed, 2% to 23% above before the lead). The
seeds are the same in every run, but each layout numbers its devices anew,
so the draws differ from one layout to the next.
It has no term for the allpass core's lead, whose device it does not list,
so its f0 and phase figures did not move, while the bench's fell by a sixth
with the lead. A σ measured on 30 samples is itself
uncertain by about 13%. The row's
largest deviation spreads by about the low-band σ (1.5 dB), which is nine
times what ±0.5 dB at 3σ allows.

## Trade study

`tclsh study/matching/trade.tcl` simulates each mirror group alone with the
core's operating point: its input diode and cascode, every output with its
cascode into a source at the core's drain voltage, and for a p mirror the
nfet follower that closes its loop. Each candidate unit replaces the group's
unit at the drawn ratio, so the current does not change. It reads σ of each
output ratio over 30 fixed seeds at tt, code 8, the frequency of 45° lag
(f45), the lag at 2 and 20 MHz, the peak of the response, the room left at
the mirror's diode node at slow_cold, code 15 (after 100 mV of margin and
40 mV of signal swing), the gate and row area, and the speed-accuracy-power
current 2π·f45·(4/3)·Cox·(gm/ID)·A_VT²/σ² for the σ and f45 the candidate
reaches. The full table is study/matching/trade.tsv (205 ngspice runs, 77 s
on six cores); the rows below are the single output of each group that the
budget names first.

| group, output | unit | σ (%) | f45 (MHz) | peak at slow_cold (dB) | room at slow_cold (mV) | gate area (µm²) | gm/ID |
|---|---|---|---|---|---|---|---|
| CCCII1 p mirror, XMPO2 (1 of 4) | 1.4/0.35, drawn | 12.9 | 258 | 11.3 | 51 | 5.4 | 13.0 |
| | 2/0.5 | 8.0 | 221 | 17.0 | 18 | 11.0 | 13.4 |
| | 1.4/0.35 × 4 | 8.9 | 169 | 32.0 | 128 | 21.6 | 16.2 |
| | 2.8/0.7 | 6.1 | 183 | 43.2 | −2 | 21.6 | 13.6 |
| | 1.4/1.4 | 4.7 | 140 | unstable | −98 | 21.6 | 8.4 |
| CCCII1 n mirror, XMNO2 (1 of 4) | 1.4/0.35 | 15.9 | 321 | 0.3 | 41 | 5.4 | 18.8 |
| | 2/0.5, drawn | 9.4 | 200 | 0 | 62 | 11.0 | 19.2 |
| | 2.8/0.7 | 7.1 | 121 | 0 | 88 | 21.6 | 19.5 |
| | 5.6/1.4 | 3.0 | 37 | 0 | 117 | 86.2 | 20.5 |
| CCCII2 p mirror, XMPO1 (1 of 2) | 1.4/0.35, drawn | 13.9 | 194 | 8.6 | 36 | 5.4 | 12.5 |
| | 2/0.5 | 9.6 | 167 | 12.9 | 5 | 11.0 | 12.9 |
| | 2.8/0.7 | 7.3 | 138 | 21.3 | −14 | 21.6 | 13.1 |
| CCCII2 n mirror, XMNO1 (1 of 2) | 1.4/0.35 | 17.7 | 214 | 0 | 8 | 5.4 | 18.4 |
| | 2/0.5 | 10.8 | 128 | 0 | 29 | 11.0 | 18.7 |
| | 2.8/0.7 | 6.9 | 75 | 0 | 56 | 21.6 | 19.0 |

CCCII2's n mirror is now drawn with 1.5/0.75 units and 2/0.35 cascodes,
which keep its g2 output weaker than CCCII1's g1 output with node cap far
below vcm (Allpass core, section Sizes); the trade study was not rerun for
that unit.

For CCCII2's X-stage loop the study reads σ of Iq/IO. The drawn pair
(n 1/0.5, p 6.25/0.2 × 2) spreads by 10.8%, a pair twice as long
(n 1/1, p 6.25/0.4 × 2) by 4.1% for twice the gate area, and a pair
twice as wide again by 3.0%.

Three limits show in the table. Every p mirror in CCCII1 and CCCII2 sits
inside the follower loop that holds its diode node, and more gate area at
that node lowers the loop's phase margin: the peak rises from 11 dB to
43 dB at slow_cold for 2.8/0.7, and the longer units are unstable with the
group alone. The n mirrors have no such loop, but their pole falls with
area, from 321 MHz to 37 MHz, and their lag at 20 MHz rises from 2.7° to
26°. Lower gm/ID would cost less current per σ, but the room at the diode
node at slow_cold, code 15, runs out first: p units below gm/ID 13 and
n units below about 14 leave negative room.

### Speed, accuracy and power

For the gain rows σ of the band-edge gain must stay near 0.17 dB (0.5 dB
at 3σ, with the nominal deviation brought to zero by the lead). Split as in
the architecture's Matching section, that is 1.4% for each output copy and 0.7% for the loop
combination. The loop holds six mirror pairs (the p and n halves of e1, e2
and e3), each weighted by about one half, so each pair needs σ near 0.57%.
With the fitted A_VT, the least gm/ID the headroom allows (13 for the pfet
at L = 0.35, 14 for the nfet at L ≥ 1) and Cox = 8.4 fF/µm², the current
each pair then needs is (a hand calculation with the formula above):

| pole of each mirror | loop, six pairs at 0.57% | app copy, four pairs at 1.4% | apn copy, two pairs at 2.0% | sum |
|---|---|---|---|---|
| 20 MHz (10 f0) | 81 µA | 9 µA | 2 µA | 93 µA |
| 100 MHz | 406 µA | 45 µA | 11 µA | 463 µA |

A pole at 10 f0 puts 45° of lag at the top of the band, which the lead
would have to cancel at every corner, so the second line is the realistic
one. Today's mirrors have their f45 between 128 and 258 MHz. Even the first
line is close to the whole supply row: the core may draw 100 µA at
fast_hot, code 15, and draws 99.6 µA today, X stages and followers
included. The phase rows need f0 within 3.5% (σ/mean), a factor of 3.7
below today's 13.1%, which asks for about 14 times the gate area of every
f0 source at the same current. The mismatch rows are therefore out of reach
for this architecture within the supply row, not only for today's sizes.

## Core variants

Each variant below is design/sizes.tcl with some groups replaced, built
and simulated whole by `tclsh study/matching/core.tcl` (one run of each,
study/matching/core.tsv): the mc bench over 30 samples, then the ac, thd,
step and loop benches at the three lock corners on the extracted core.
Figures are at tt, corners in the order tt, slow_cold and fast_hot.

| variant | change from the sizes before the study | mc_gain_app (dB) | mc_phase_app (deg) | f0 σ/mean | inside all four | gain_app (dB) | loop_hf_peak (dB) | supply at fast_hot (µA) | rows met today that break |
|---|---|---|---|---|---|---|---|---|---|
| before | none | −6.06 to +7.22 | 63.7 to 110.7 | 13.5% | 0/30 | 0.72 / 0.55 / 0.98 | 0.77 / 0.71 / 0.83 | 99.6 | none |
| n2s | n mirror units one 2/0.5 finger | −3.94 to +5.01 | 64.7 to 112.3 | 13.1% | 1/30 | 0.85 / 0.66 / 1.13 | 0.80 / 0.75 / 0.95 | 99.9 | none |
| n2f | n units two 1.4/0.35 fingers | −4.97 to +6.74 | 60.0 to 114.4 | 15.6% | 0/30 | 0.87 / 0.68 / 1.15 | not read | 100.6 | loop_recovery_cap 444 and 282 mV at tt and fast_hot, supply |
| n2x | n units one 2.8/0.7 finger | −3.23 to +4.26 | 64.6 to 112.4 | 13.7% | 1/30 | 0.96 / 0.77 / 1.24 | 0.82 / 0.65 / 1.15 | 100.4 | loop_recovery_cap 215 mV at tt, loop_hf_peak, supply |
| n4f | n units four 1.4/0.35 fingers | −4.46 to +4.96 | 63.2 to 113.8 | 14.1% | 1/30 | 0.96 / 0.77 / 1.27 | not read | 101.5 | loop_recovery_cap 483 and 321 mV at tt and fast_hot, supply |
| p2f | p units two 1.4/0.35 fingers | −2.00 to +5.08 | 64.7 to 110.4 | 12.9% | 0/30 | 1.04 / 0.77 / 1.37 | 1.44 / 1.92 / 0.94 | 100.3 | loop_hf_peak, supply |
| m2s | p and n units one 2/0.5 finger | −3.26 to +4.00 | 69.8 to 106.5 | 10.3% | 0/30 | 0.92 / 0.71 / 1.24 | 1.61 / 1.68 / 1.21 | 99.5 | loop_hf_peak |
| m2x | p and n units one 2.8/0.7 finger | −2.72 to +3.16 | 72.7 to 103.7 | 8.8% | 0/30 | 0.74 / 0.59 / 1.03 | 2.55 / 3.45 / 1.59 | 99.5 | loop_hf_peak |
| m4f | p and n units four 1.4/0.35 fingers | −3.72 to +5.27 | 63.7 to 116.4 | 14.8% | 0/30 | 1.11 / 0.85 / 1.49 | 1.59 / 9.32 / 1.32 | 102.8 | loop_hf_peak, supply |
| bias4 | input-branch source and sink of four fingers | −4.24 to +4.44 | 70.9 to 105.9 | 10.0% | 1/30 | 0.90 / 1.01 / 1.43 | 1.13 / 1.09 / 0.93 | 97.7 | f0_ratio 4.90 and f0_prediction 44% at slow_cold, loop_hf_peak |
| sinkw | n2s, sink fingers 4/0.5 | −3.96 to +5.00 | 67.2 to 110.3 | 11.9% | 1/30 | 0.86 / 0.67 / 1.13 | 0.83 / 0.78 / 0.99 | 101.3 | supply |
| loopn2w | n2s, CCCII2 n loop 2/0.5 | −3.75 to +5.10 | 70.6 to 113.8 | 11.8% | 0/30 | 0.94 / 0.73 / 1.24 | 0.82 / 0.82 / 1.09 | 100.2 | thd_app 2.72% and 2.68% at tt and slow_cold, loop_hf_peak, supply |
| loopn2l | n2s, CCCII2 n loop 1/1 | −4.63 to +4.71 | 63.7 to 108.8 | 13.0% | 0/30 | 0.93 / 0.74 / 1.19 | 0.70 / 0.53 / 1.00 | 100.1 | thd_app 2.16% and 3.80% at tt and slow_cold, f0_prediction 15.2% at slow_cold, supply |
| loopl2 | n2s, CCCII2 loop pair twice as long | −2.88 to +4.77 | 70.8 to 104.5 | 9.5% | 0/30 | 1.12 / 3.66 / 1.36 | 0.80 / 0.44 / 1.08 | 99.4 | f0_ratio 2.84, f0_prediction 131% and thd_app 17.5% at slow_cold, thd_app 3.00% at tt, loop_hf_peak |
| loopl | n2s, both loop pairs twice as long | −4.46 to +5.80 | 64.7 to 111.8 | 13.1% | 0/30 | 1.17 / 3.66 / 1.44 | 0.86 / 0.33 / 1.15 | 99.1 | as loopl2 |

"Not read" marks a loop bench whose node stayed latched, so that its
high-frequency figure was not printed. The supply column is the core_supply
row (at most 100 µA, with ideal IO1 and IO2).

What the variants show agrees with the trade study. Bigger p units narrow
the spread most (m2x halves it) but lift the follower loop's peak past
loop_hf_peak at every step we tried. With n units of two or four
1.4/0.35 fingers or one 2.8/0.7 finger, the allpass loop stays latched
after release from a rail at tt, while one 2/0.5 finger, with about the
gate area of two 1.4/0.35 fingers, comes back. Stronger n units let
CCCII2's g2 output sink more into node cap, far below vcm, than CCCII1's
g1 output sources, which is why the core now draws CCCII2's n mirror weaker
still (Allpass core, section Sizes).
Longer X-stage loops and wider bias replicas cut the f0 spread, but the
first fail at slow_cold (f0 ratio 2.84 and THD 17.5% for loopl2) and the
second cost more than the 0.1 µA the supply row leaves.

### More current

IO1 sets the current of CCCII1's X stage and, through its mirrors, most of
the core's supply. Raising it (variants io1x15 and io1x2, on the chosen
sizes) shows what current buys at fixed device sizes:

| IO1 | mc_gain_app (dB) | mc_gain_apn (dB) | f0 σ/mean | inside all four | gain_app (dB) | supply at fast_hot (µA) |
|---|---|---|---|---|---|---|
| 2 µA, drawn | −3.94 to +5.01 | −4.12 to +4.86 | 13.1% | 1/30 | 0.85 / 0.66 / 1.13 | 99.9 |
| 3 µA | −3.66 to +4.58 | −3.95 to +4.56 | 12.9% | 0/30 | 0.80 / 0.60 / 0.98 | 122.3 |
| 4 µA | −3.98 to +4.36 | −4.21 to +4.40 | 13.1% | 0/30 | 0.81 / 0.64 / 0.91 | 144.2 |

The spread hardly moves, because the mirrors stay in weak inversion, where
σ of a ratio does not depend on the current. Current buys yield only
together with the area the speed-accuracy-power estimate asks for, and
both variants break the supply row by 22 and 44 µA (io1x2 also lifts
thd_app to 2.69% at slow_cold). We kept IO1 at 2 µA.

## Choice

We chose n2s: every n mirror unit is one 2/0.5 finger (twice the gate area
of the 1.4/0.35 unit) and the p units stay 1.4/0.35. It is the only variant
that narrows the spread and keeps every row met before, at all three
corners: phase, f0 ratio and steps, prediction, THD at 20 µA, step, the
loop rows, the area (4191.6 µm² against 12000 µm²) and the supply
(99.9 µA). The gain spread at 3σ fell from 13.3 dB to 8.9 dB (app) and
from 12.2 dB to 9.0 dB (apn), the f0 spread from 13.5% to 13.1%, and
one sample in 30 now lies inside all four windows, against none. The
price is 0.13 to 0.15 dB of nominal gain deviation at the top of the band,
from the larger gate capacitance in the loop. That row is open already and
is the lead's work. f0 at tt moved from 1.919 to 1.927 MHz. We reran the
conveyor characterisation on the new cells (`make characterise`,
Conveyor cells) and typed the prediction out again from it
(`tclsh design/hand_prediction.tcl`), and f0_prediction reads 3.8%, 7.8%
and 2.8% at the three corners. drc, lvs and pex pass in `signoff run`.

The core has no current left to spend: the supply row stands at 99.6 µA,
and 8 of the 13 other size variants cross it by 0.1 to 2.8 µA.

## Out of reach

The four mismatch rows carry out_of_reach records in signoff/phaser.toml,
each with the attempts above that came closest (m2x, p2f, n2x and m4f for
the gain, m2x, loopl2, bias4 and sinkw for the phase), and stay in
signoff/pending. The analysis above puts them beyond the supply row for
this architecture. Two later steps can move them. The lead cancels loop
lag, which would let the follower loops take bigger p units (m2x's spread,
±3 dB, is still six times the row). And the high-frequency repair may give
the follower loops the margin that the p units lack today.

## Limits of the study

- The trade study reads each group alone with an ideal input. It sees the
  follower loop of a p mirror, but not the allpass loop around it, so its
  peaks say where loop_hf_peak will suffer, not by how much.
- The budget is linear. The mc bench's largest deviation is not, which is
  why the budget is compared on the band-edge gains.
- Yields of 30 samples are counts, not rates: 1 of 30 and 0 of 30 are not
  different with any confidence.
- The trade study's σ moves by up to about 14% between runs when the list
  of candidates changes, because the instances draw their mismatch in a
  different order.
