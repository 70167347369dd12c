# Conveyor X-stage study

We chose the conveyor's X stage on schematic before any layout. Every candidate
is simulated inside the allpass loop with both conveyors at transistor level,
ideal reference currents and a cap_mim_m3_1 capacitor, at the three lock
corners (tt, slow_cold and fast_hot with the resistor and capacitor files of
each). The capacitor of each variant is set for 2 MHz at tt, code 8, from its
own Rx2. `make study` reruns everything (`tclsh study/conveyor/run.tcl`, then
`tclsh study/conveyor/report.tcl`, which writes the tables below); the decks are
written by study/conveyor/benches.tcl and land in
build/study/conveyor/VARIANT/CORNER/BENCH/deck.cir. A whole run took 71 minutes
on seven cores.

The study ran in two passes. The first compared X-stage candidates in the
paper's connection and chose variant 1f-wide. Its own loop decks then showed
that 1f-wide cannot carry the gain, THD and supply rows, so the second pass
moved the allpass to the z+ connection, added a lead resistor Rz in series with
the capacitor and worked through the Y input conductance, the follower loop,
the mirrors and the supply. The second pass chose variant s. When the cells of
s were laid out, the loop on the extracted cells lagged far more than on
schematic, and a short cell pass on the extracted loop moved the choice to
variant w2.

## First pass: candidates

Both candidates share the output stage. I3, the current of the upper X device
(an nfet whose source is X), is copied by a p mirror. A diode at vdd - VSG
leaves M3 no drain voltage at slow_cold (a 50/0.15 pfet needs 0.78 V at 2 uA
there, by the Headroom table of WigWag-Phaser architecture, which puts the
diode below X), so the p
mirror's gate is driven by an nfet follower from M3's drain, which holds that
drain a follower VGS above the mirror gate. The follower closes a local loop
that rings without compensation, so an nfet gate capacitor (W/L 3/2) on M3's
drain is part of the cell. I4 is copied by a low-voltage cascode n mirror.
Every mirror is cascoded with its input held at its outputs' drain voltage,
and the cascode gates come from a 4/0.5 replica at one unit's current. The z-
outputs take I3 and I4 through one turn each, scaled 1:2 against the two z-
outputs. At slow_cold, code 15, the follower-driven mirror input keeps 0.27 V
(CCCII1) and 0.15 V (CCCII2) above saturation at the input peak (the X-branch
table below), so the p mirror of the X branch fits where a diode would not.

| variant | what it is |
|---|---|
| 1a | candidate 1 as first sized: the mixed translinear loop with a stacked input branch, the n half in moderate inversion (W/L 3/0.5), the p half in weak inversion (50/0.15), bodies at the sources |
| 1f | candidate 1 with both loop halves in wells forward biased by 0.3 V about vcm (p-well at vcm + 0.3 V inside deep n-well, n-well at vcm - 0.3 V), p half 100/0.15 |
| 1f-paper | 1f with the paper's gains g1 = g2 = 1, g3 = 2 |
| 1f-turn4 | 1f with the turns scaled 1:4 instead of 1:2 |
| 1f-wide2, 1f-wide3, 1f-wide | 1f with every p cascode of CCCII1 two, three and four times as wide as the replica (8, 12 and 16 um per unit) |
| 1f-turnwide | 1f with only the p cascodes of CCCII1's turns and z- sources four times as wide |
| 2 | candidate 2: the loop gates driven by source followers from Y (a pfet for M3's gate, an nfet for M4's), fed from sources at the rails |

Candidate 3 (an X stage of one device type) was not built.

The forward-biased wells are the main finding. At slow_cold the loop needs
VGS(n) + VSG(p) plus two saturation voltages and two 100 mV margins within
1.71 V, and with the pfet near 0.78 V at 2 uA that leaves nothing. A 0.3 V
forward bias lowers VGS by 77 mV on the 3/0.5 nfet and 81 mV on the 100/0.15
pfet at slow_cold, while the junctions carry at most 1 nA (the well table
below). A common well also puts both halves' bodies at a fixed voltage, which
brings the n and p laws closer than tied bodies do.

## First pass: recovery from a rail

The loop has a second stable state. With node cap below vcm, CCCII2's z+
output pulls cap further down, and only CCCII1's z- output (g1 of ix1, where
ix1 is g3 times ix2) pulls it back. Far from the operating point both
conveyors clip, and each output clips where its p cascode runs out of gate
drive: the cascode gate sits one drop plus a replica VSG below vdd, so a
cascode as wide as the replica passes only a few times its unit current. In
1f, CCCII1's turn clips before CCCII2's z+ output does, and cap rests near
0.57 V at tt. That is a state a power-up can reach, since cap starts at vss.

The recovery benches look for it. A swept source holds cap at every voltage
from vss to vdd and reads the current the loop drives into it, so every rest
point shows as a zero crossing (wigwag::measure::rest_points); two transients
hold cap at vss or vdd, let go after the solver has settled, and read cap 20 us
later. They agree wherever the table below lists both. 1f latches from vss at
eight of the nine corner and code points and from vdd at fast_hot, code 15.
Its 80 uApp signal at tt, code 8, swings cap down to 0.846 V (deck
1f/tt/tran_8_80), 34 mV above the unstable point at 0.812 V.

Widening CCCII1's p cascodes against the replica raises the current its z-
outputs can carry. Two and three times the width still leave a second state at
some points; four times leaves one rest point at every corner and code, and
cap comes back from both rails. Widening only the cascodes of the turns and z-
sources (1f-turnwide) also removes the latch, but then the I3 turn's mirror
sees another VSD than its input and eγ1 grows to 1.71% at fast_hot, so every p
cascode of CCCII1 is widened. The cost is about 0.14 points of THD at tt,
0.2 degrees of lag on CCCII1's z- paths, and 38 mV (tt) and 33 mV
(slow_cold) of quiescent margin on CCCII1's M3 cascode (PCI), because the wide
cascode leaves its own drain less room. At slow_cold, code 15, that cascode keeps 55 mV at the input peak.
The loop bench on the extracted cells (Conveyor cells) repeats the transient
check in sign-off.

## First pass: choice

The first pass chose variant 1f-wide: candidate 1 in forward-biased wells,
with g1 = 1/4, g2 = 1/2 and g3 = 4, and CCCII1's p cascodes four times as wide
as their replica. None of the variants meets every study limit. 1f-wide is the
closest of those that cannot latch: 1f is a little better on THD and margin
but latches at eight of nine points. Its figures against the limits of the
first pass (the second pass replaces them with its own):

| limit | 1f-wide at tt, slow_cold, fast_hot | miss |
|---|---|---|
| THD of ix1, 20 uApp at f0, code 8, at most 1.5% | 2.25%, 2.18%, 1.70% | 0.75 points over at tt |
| margin above saturation at slow_cold, code 15, input peak, at least 100 mV | -12 mV (input-branch source of CCCII2) | 112 mV short |
| output-path lag at f0, at most 2 degrees | CCCII1 z- paths 2.43, 2.16, 2.76 | 0.76 degrees over at fast_hot |
| Iq/IO within 10% across corners | CCCII1 0.84, 0.61, 1.34 | -35% to +45% |
| vcm window of 100 mV margin, per corner | none at any corner (least quiescent margins 49, 4 and 17 mV) | no window |
| supply of the conveyors and their bias branches at fast_hot, code 15, at most 110 uA | 160.0 uA | 50 uA over |
| abs(eγ1 + eγ2 - eα2) at most 1.5% | 0.10%, 0.40%, 0.46% | met |
| one rest point and recovery from both rails, codes 0, 8 and 15 | at every corner | met |

The supply limit is the 110 uA target of WigWag-Phaser architecture (section Budgets) at fast_hot, code 15, for the
whole block, so it is a necessary, not a sufficient, bound on the conveyors.
They draw 128 uA there, and their bias branches another 32 uA, before the
reference and the DAC. Most of it is the quiescent current of the z- outputs
(g3 Iq2) and their 1:2 turns, which the THD needs: a behavioural, matched
sinh-law X stage in the same loop gives 1.84% at g3 Iq2 = 12 uA and 0.84% at
18 uA (the behavioural table below), so THD and supply trade directly through
g3 Iq2. The paper's gains save 23 uA but double the THD, and 1:4 turns save the
same and break the lag limit. Iq/IO rises from tt to fast_hot through the
pfet's DIBL at L = 0.15 um and falls at slow_cold, and CCCII2 alone goes from
67 uA at tt to 94 uA at fast_hot at code 15 with a flat reference. A reference
that rises from tt to fast_hot adds to that, so the reference must stay within
about 10% of its tt current at fast_hot.

The loop's gain deviates by 1.4 dB to 1.7 dB between f0/10 and 10 f0. The
second pass below traces that to the lag of the two loop paths and to CCCII2's
Y input conductance.

## Second pass: the z+ connection

In the z+ connection CCCII1 feeds node cap from a z+ output of gain g1 and
CCCII2 feeds node iin from a z+ output of gain g3, so CCCII2 needs no z- output
and no turn. Variant z is that connection of 1f-wide; the study names every
later variant by its parent and the one change it makes (the variant table
below). The runs that started the second pass were made by editing generated
decks, and the first five variants reproduce them:

| change | figure | earlier run, tt / slow_cold / fast_hot | this study | variant |
| --- | --- | --- | --- | --- |
| z+ connection | gain deviation of ix1, code 8 (dB) | 0.85 / -1.66 / 1.06 | 0.84 / -1.66 / 1.05 | z |
| z+ connection | THD of ix1, 20 uApp (%) | 1.78 / 1.96 / 1.12 | 1.84 / 2.01 / 1.17 | z |
| z+ connection | both conveyors at code 15 (uA) | 70.7 / 59.9 / 97.5 | 66.4 / 52.2 / 91.7 | z |
| ideal 700 Ω in series with C | gain deviation (dB) | -0.55 / -1.67 / -0.36 | -0.55 / -1.67 / -0.36 | z-rz700 |
| same, CCCII2's input-branch sources ideal | gain deviation (dB) | 0.20 / 0.11 / not run | 0.12 / -0.03 / 0.21 | z-rz700-ideal |
| CCCII2's input branch at Iq/4 | loss below f0 (dB) | 0.13 / 0.18 / 0.10 | 0.11 / 0.17 / 0.08 | z-q4 |
| same | THD of ix1, 20 uApp (%) | 6.6 / 7.1 / 4.6 | 6.17 / 6.67 / 4.16 | z-q4 |
| Rz as res_high_po w = 1, l = 1, code 15 | largest response of ix1 above 30 MHz (dB) | 10.3 / 21.4 / not run | 9.07 / 25.65 / 4.95 | z-po |

The gain and THD figures of z agree within 0.06. Its conveyors draw 4 to 8 uA
less than the earlier run. The outputs of the edited deck are not recorded; z
draws CCCII1's one z- output of gain 1 with its turn at 1:2, and a deck that
kept the paper's second z- output of CCCII1 would draw about that much more.
z-rz700-ideal and z-q4 get their own capacitor from their own Rx2 (6.28 pF and
6.57 pF against 5.95 pF), which moves their f0 and explains the differences
there. The response of z-po peaks at 25.65 dB at slow_cold, code 15. The study
reads the response up to 1 GHz from a second sweep at 400 points a decade,
because a peak that sharp is narrower than the step of the 40-point sweep.

### Y input conductance

Gcap Rx2/g2 is read in the loop from a 0 V probe in CCCII2's Y lead as
-Re(iy/ix2)/g2, and checked against CCCII2 alone with X held and Y driven at
the loop's operating point (the table of the Y conductance below; the two agree
within 15%, and within 10% in s). In z it is 3.17%, 9.84% and 2.01% at code 8
and 20.9% at slow_cold, code 15. The source of the input branch is left with
vdd - v(cap) - VGS1, 0.128 V at slow_cold by WigWag-Phaser architecture
(section Tracking errors and parasitics), so its current follows node cap.

The input branch at Iq/4 of the earlier run (z-q4) cuts the share to 0.71%,
1.35% and 0.46% but takes THD to 6.17%, 6.67% and 4.16%. That cost turned out
not to be the quarter current itself: z-q4 makes M3 four times as wide as M1,
which puts the whole n half at a quarter of its density and so in weaker
inversion than the p half it must match. The X transfer of CCCII2 alone shows
it: vx - vy at -12 uA and +12 uA is -52.6 mV and +64.8 mV at tt, against
-67.0 mV and +65.6 mV in z (bench transfer_cccii2_8). y-q4n keeps M3 as it
was and makes M1 a quarter of M3 (0.75 um fingers); THD comes back to 1.85%, 1.96% and 1.25%, and the share is 0.85%,
2.43% and 0.55%. Every later variant keeps this input branch.

Three further attempts were made at slow_cold, where the share is still five
times the limit:

| attempt | share at code 8, tt / slow_cold / fast_hot (%) | cost |
| --- | --- | --- |
| y-q4n-long: source and sink at L = 1 | 0.58 / 2.89 / 0.33 | worse at slow_cold, margin -13 mV |
| s-q8: CCCII2's input branch at Iq/8 (from the chosen s) | 0.41 / 1.22 / 0.30 | gain deviation 1.15 dB at fast_hot, THD 1.81% |
| s-g2: g2 = 1, g3 = 8, CCCII2 at half its current (the larger g2 with a smaller Iq2 of WigWag-Phaser architecture) | 0.41 / 1.22 / 0.31 | gain deviation 1.24 dB, THD 1.71% |
| z-long: pfet 100/4 and nfet 50/4 source and sink (DR13) | 1.11 / 6.39 / 0.59 | THD 2.14% |

The two changes that halve the share both slow the Y-to-X path: at Iq/8 the
gate nodes of M3 and M4 are driven from an eighth of the current, and with
g2 = 1 the g3 mirror input runs at half the current into twice the gates. Both
then lose more at the band edge than they gain below f0. The architecture's two other
candidates were not built. A replica that cancels Gy needs a copy of v(cap)
that does not load node cap, which is a third buffer with its own offset and
current, and a source whose voltage is not set by vdd - v(cap) - VGS1 needs a
level shift of at least a pfet VSG (0.7 V at slow_cold) between the source and
M1's gate, which the 1.71 V rail cannot hold. The share stays a listed miss:
2.45% at slow_cold in s.

### Follower loop and the lead resistor

With Rz drawn (y-rz, res_high_po w = 1.41, l = 1.8, 692 Ω at tt) the response
peaks at 8.2 dB near 85 MHz at slow_cold, code 15, and at 13.0 dB with Rz 1.3
times larger. Damping the follower loops was tried first:

| attempt | largest response up to 1 GHz (dB) | gain deviation, code 8 (dB) | largest lag (deg) |
| --- | --- | --- | --- |
| y-rz, as drawn | 13.02 | 0.73 | 2.84 |
| y-cc2, y-cc4, y-cc8: gate capacitor on d3 two, four, eight times wider | 2.49, 1.77, 2.52 | 0.96, 1.44, 2.29 | 3.21, 3.97, 5.53 |
| y-rc2, y-rc4: the same with res_high_po in series | 1.77, 1.53 | 0.96, 1.42 | 3.21, 3.97 |
| y-bypass: 15% of C on node cap directly | 5.51 | 0.94 | 2.84 |

Every damping that holds the peak near 1.5 dB lowers the d3 pole, and the
output paths lag more, which brings the gain peak near 5 f0 back faster than
Rz removes it. The resonance is mostly CCCII1's: from m-m4, twice the gate
capacitor in CCCII1 alone (m-cc2) takes the worst response from 3.72 dB to
2.12 dB, in CCCII2 alone (m-cc2two) only to 3.10 dB. What loaded CCCII1's
follower loop were its p cascodes, four times as wide as the replica since the
first pass: with them at the replica's width (b-cascode) the worst response
falls from 3.30 dB to 1.61 dB and the largest lag from 3.18 to 2.64 degrees,
without any damping. The loop then latches again, which CCCII1's g1 output
alone settles (below).

The ideal Rz sweep on the chosen s finds the Rz·C that cancels the path lag:

| variant | Rz (Ω) | loss, peak at code 8, tt (dB) | same, slow_cold | same, fast_hot | largest response (dB) |
| --- | --- | --- | --- | --- | --- |
| s-r500 | 500 | 0.23, 0.67 | 0.43, 0.51 | 0.23, 0.92 | 1.31 |
| s-r700 | 700 | 0.23, 0.48 | 0.43, 0.30 | 0.23, 0.76 | 1.74 |
| s-r1000 | 1000 | 0.23, 0.19 | 0.43, 0.00 | 0.23, 0.52 | 2.51 |
| s-r1400 | 1400 | 0.42, -0.20 | 0.57, -0.41 | 0.28, 0.20 | 3.70 |

The peak above f0 disappears near 1000 Ω at tt and slow_cold (Rz·C of 6.3 ns
and 7.1 ns) and needs more than 1400 Ω at fast_hot, while the response up to
1 GHz grows with Rz everywhere. The drawn res_high_po moves the wrong way for
that: it is 692, 764 and 625 Ω at the three corners, so Rz·C is 4.37, 5.40 and
3.50 ns and falls most where the lag is largest (DR12). s keeps w = 1.41,
l = 1.8, a compromise between the band edge and the 1 GHz limit; s-po22
(l = 2.2) trades 0.07 dB at the band edge for 0.22 dB more at high frequency.
The lag itself was not cut in this pass. The two loop paths of s lag 1.64 and
1.17 degrees at tt and 1.84 and 1.40 at fast_hot (CCCII1's g1 path and
CCCII2's g3 path), against 1.29 and 1.14, 1.48 and 1.39 in z: what the smaller
p mirror units and CCCII1's narrower cascodes gained, its wider g1 cascode and
input branch at Iq/4 gave back. The release transients show no ripple in s
(below 0.05 nA in the last microsecond) and none in any damped variant; only
the undamped Rz rings, 491 nA in z-rz700 and 903 nA in z-po, each with Rz 1.3
times larger.

### Mirrors, loop halves and Iq/IO

Iq/IO of CCCII1 is 0.84, 0.61 and 1.34 in z. M2 sits with VSD = VSG as a
diode and M4 at the drain voltage of the n mirror's input, so the two differ
by another amount at each corner, and the DIBL of the p half at L = 0.15
turns that into current. Longer p halves flatten it: 0.85, 0.71 and 0.99 at L = 0.25 (m-p25),
0.85, 0.70 and 0.97 at L = 0.35 (m-p35), and 0.85, 0.70 and 1.02 in s at
L = 0.2. That is still 19.6% about the mean against 10%, and longer halves
cost THD (worst 3.15% in m-p25 and 3.86% in m-p35) until the n half is widened
again (m-n1, m-n15) and the p half shortened to 0.2. We put what is left down
to the weak-inversion p half in a well forward biased by a fixed 0.3 V, whose
threshold moves with temperature unlike the n half's.

The smaller p mirror units (2/0.25, m-pm) took THD to 1.64% but leave the
cascode of CCCII1's p mirror input out of saturation at fast_hot (-19 mV in
m-pm, -50 mV in m-n1 and m-n15): d3 sits a follower VGS above the mirror gate,
and with the small VSG of those units at fast_hot that is close to the
cascode's source. With 2/0.5 (m-pm05) every device keeps at least 34 mV at
fast_hot. THD of s is 1.13%, 1.61% and 1.00%. The best was 1.39% (b-zp1,
whose tracking error is 3.47%), then 1.47% (b-replicas, which keeps CCCII1's wide cascodes and their 3.30 dB
response, and b-cascode, which latches); widening CCCII1's g1 p cascode to
stop the latch costs 0.11 to 0.17 points.

### Latch

With CCCII1's p cascodes at the replica's width the loop latches again from vss
at tt, codes 8 and 15, and at fast_hot, code 15 (b-cascode), as the first pass
found. Far below vcm CCCII2's g2 output pushes node cap away through its n
cascode and CCCII1's g1 output pulls it back through a p cascode, and an nfet
of the same width carries about three times the current of the pfet. Two fixes
were tried: the g2 output's n cascodes at half width (b-zp1) removes the latch but its mirror then sees less
drain voltage and the tracking error grows to 3.47%; CCCII1's g1 output alone
with p cascodes two or three times as wide (b-zp2-8, b-zp2-12) removes it at a
tracking error of 0.51% and 0.74%. s keeps three times (12 um), because with
CCCII1's input branch at Iq/4 as well two times is not enough (s-zp2-8).

### Supply

At fast_hot, code 15, flat bias, both conveyors of z draw 91.7 uA and their
bias branches 32.1 uA. In s they draw 70.5 uA and 5.2 uA: the input branches of
both conveyors at Iq/4, Iq/IO at fast_hot down from 1.34 to 1.02 by the longer
p halves, and replicas of the source and sink at half and of the cascode gates
at a quarter of their current (b-replicas, 21.0 uA to 8.2 uA of branches).
CCCII1's turn stays at 1:2, the lowest the lag allows (a 1:1 turn, s-turn,
costs 4.1 uA and gains 0.2 degrees). Halving the follower current (s-follower)
saves 6.3 uA but raises the worst response up to 1 GHz from 1.72 dB to 2.17 dB,
so it was not kept. With every bias 10% higher, s draws 77.1 uA and 5.7 uA.
Within the 110 uA target of WigWag-Phaser architecture that leaves 27.2 uA for the reference core,
the DAC inputs, start-up and leakage at fast_hot; against the 120 uA row, 37.2
uA.

## Cell pass: lag on the extracted cells

The loop bench reads the response of ix1 from 30 MHz to 1 GHz on the extracted
cells (row loop_hf_peak, at most +1 dB). With the cells of s it reached 1.64,
1.43 and 1.72 dB at tt, slow_cold and fast_hot, against 1.28 to 1.72 dB on
schematic (Rz at 1 and 1.3 times), and the peak sat at 35 to 50 MHz, not at
the follower resonance near 117 MHz. At code 15, 10 f0 is 33 MHz, so this is the top of the allpass
band. There a lag τ of the loop paths lifts the magnitude of the response
above 1 by about 2 ω0 τ, and on the extracted cells the paths of s lagged
37.8 degrees (CCCII1 from X to its g1 output), 19.4 degrees (CCCII2 from Y to
X) and 17.6 degrees (CCCII2's g3 output) at 30 MHz, code 15, tt. Taking the
wiring capacitance out of the extracted netlist took the peak without Rz from
2.15 dB to 1.74 dB, and the junction areas from there to the schematic's
1.55 dB. Probing the nodes put most of CCCII1's lag on its mirror gates (d4
and gp) at 1 uA a unit, and most of CCCII2's Y to X lag on the gate node b of
its p half, which the input branch drives at IO2. A partial cut can make the
figure worse, because the plateau then reaches further above 30 MHz, so each
step below was judged by the extracted figure at all three corners and not by
the lag alone: the cheap steps of t-lean raised it on their own, and paid off
only with IO1 doubled (t).
These runs used the loop bench of signoff/phaser.toml on cells built from
edited copies of design/sizes.tcl; each row below is a study variant with the
same devices, so its schematic figures are in the tables.

| variant | change | response up to 1 GHz, extracted, tt / slow_cold / fast_hot (dB) |
| --- | --- | --- |
| s | as chosen in the second pass | 1.64 / 1.43 / 1.72 |
| t-lean | p halves a quarter (CCCII1) and half (CCCII2) as wide, half the gate capacitor on d3, CCCII2's mirror units 1.4/0.35 | 2.36 / 1.92 / 2.03 |
| t | IO1 doubled with the follower current kept, Rz 200 Ω | 1.06 / 0.86 / 1.11 |
| u | CCCII2's p half back at the width of s, which t had cost in Gcap Rx2/g2 (3.72%) and margin | 0.98 / 0.77 / 1.24 |
| u-r2 | Rz 348 Ω, the best of six drawn values from 200 Ω to 462 Ω | 1.13 / 0.99 / 1.11 |
| v | CCCII1's mirror units 1.4/0.35, cascodes at L = 0.35 in both, IO1 2.2 uA, no wide g1 cascode | 0.85 / 0.74 / 0.91 |
| w | no gate capacitor on d3 | 0.67 / 0.61 / 0.74 |
| w2 | IO1 back at 2 uA | 0.70 / 0.64 / 0.77 |

Two findings changed parts of s. The gate capacitor on d3, which the first pass
added against a peak near 250 MHz, only adds lag on the extracted cells:
without it the response stays flat to about 170 MHz at every corner and falls
from there, and the schematic loop of w2 peaks at 0.78 dB at worst with no
ripple. And at IO1 = 2 uA CCCII1's g1 output holds node cap against CCCII2's
g2 output by itself, so its three-times-wide cascode went; the loop still
recovered at 1.3 uA and latched at 1 uA (at fast_hot). Other steps were
tried on the extracted loop and not kept: CCCII2's input branch at Iq/2 (on t,
0.83 dB without Rz at tt, but Gcap Rx2/g2 doubles and the loss below f0 rose
from 0.28 to 0.63 dB), IO1 at 2.5 uA (0.93, 0.76 and 1.00 dB on t, about
9 uA more), narrower n and p mirror units in CCCII1 alone, smaller gate
capacitors, and n mirror units 1/0.25 (whose mismatch we did not want in the
gains).

## Choice

We chose variant w2: the z+ connection, both input branches at Iq/4 with M1 a
quarter of M3 and M2 a quarter of M4, p halves at L = 0.2 (CCCII1's at a
quarter and CCCII2's at half the width of the second pass), n fingers 1 um
wide, mirror units 1.4/0.35 with cascodes at L = 0.35, no gate capacitor on
d3, replicas at reduced current, IO1 = 2 uA with the follower current of s,
and Rz as res_high_po w = 2.85, l = 1.8 (348 Ω at tt). Its figures against the
study limits, on schematic:

| limit | tt | slow_cold | fast_hot | verdict |
| --- | --- | --- | --- | --- |
| THD of ix1, 20 uApp at f0, at most 1.5% | 1.03% | 1.27% | 0.76% | met |
| gain deviation of ix1, f0/10 to 10 f0, code 8, at most 0.35 dB | 0.23 (peak) | -0.42 (loss) | 0.46 (peak) | missed at slow_cold and fast_hot |
| margin above saturation, slow_cold, code 15, input peak, at least 100 mV | | 15 mV (CCCII2's source) | | missed |
| abs(e1 + e3 - e2), at most 1.5% | 0.13% | 0.01% | 0.12% | met |
| Gcap Rx2/g2, code 8, at most 0.5% | 0.82% | 2.46% | 0.61% | missed |
| output-path lag at f0, at most 2 degrees | 0.66 | 0.61 | 0.81 | met |
| Iq/IO about its mean, within 10% | 0.79 | 0.63 | 0.94 | missed, 20.3% |
| one rest point and recovery, codes 0, 8, 15 | yes | yes | yes | met |
| response of ix1 up to 1 GHz, Rz at 1 and 1.3 times, at most +1 dB | 0.78 | 0.77 | 0.60 | met |
| ripple of ix1 in the last us of a release, at most 10 nA | below 0.05 nA | below 0.05 nA | below 0.05 nA | met |
| both conveyors, flat bias, fast_hot, code 15, at most 86.5 uA | | | 86.1 uA | met |
| their bias branches, at most 8 uA | | | 6.7 uA | met |

On the extracted cells the loop bench gives 0.70, 0.64 and 0.77 dB up to
1 GHz, and study/conveyor/extracted.tcl moves the gain deviation at code 8 by
0.32 dB at tt and 0.35 dB at fast_hot (to 0.55 and 0.81 dB) and THD by less
than 0.1 point (Conveyor cells). With every bias 10% higher the conveyors
draw 94.2 uA and their bias branches 7.3 uA, which leaves 8.5 uA of the
110 uA target, and 18.5 uA of the 120 uA row, for the reference core, the DAC
inputs, start-up and leakage; the reference must stay within that.

Each miss is listed in signoff/pending with its best figure. The attempts are
the variants named above and in the second pass; for each miss at least three
are recorded with their figures in the tables:

- Gain deviation: y-rz (0.73 dB), b-cascode (0.71 dB), s-r1000 (0.52 dB with an
  ideal 1000 Ω), w2 (0.46 dB). slow_cold is set by the Y conductance (0.42 dB
  below f0), and on the extracted cells the lag adds about a third of a dB
  above f0 at tt and fast_hot.
- Margin: y-q4n (6 mV), m-n15 (27 mV), s-q8 (20 mV). The source of CCCII2's
  input branch has vdd - v(cap) - VGS1 at slow_cold, and a weak-inversion
  source needs about 4 UT plus the 100 mV; no vcm window exists at slow_cold
  or fast_hot in any second-pass variant. In w2 the cascode of CCCII2's p
  mirror input also keeps only 6 mV at fast_hot with no input.
- Gcap Rx2/g2: y-q4n-long, s-q8, s-g2 and z-long, above.
- Iq/IO: m-p25 (17.7%), m-p35 (16.7%), s (19.6%), w2 (20.3%).

<!-- tables begin -->
Tables written by study/conveyor/report.tcl from the results of `make study`.
Each bench named below is a deck in build/study/conveyor/VARIANT/CORNER/BENCH/deck.cir.

## First pass: the paper's connection

### Variants

| variant | candidate | loop bodies | n half (W/L, um) | p half (W/L, um) | g1 g2 g3 | turn units | IO1 (uA) | IO2 at code 8 (uA) | C (pF) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1a | 1 | source, source | 3/0.5 | 8 x 6.25/0.15 | 0.25 0.5 4 | 3 / 4 | 4.0 | 4.5 | 4.10 |
| 1f | 1 | forward, forward | 3/0.5 | 16 x 6.25/0.15 | 0.25 0.5 4 | 3 / 4 | 4.0 | 4.5 | 5.95 |
| 1f-paper | 1 | forward, forward | 3/0.5 | 16 x 6.25/0.15 | 1 1 2 | 4 / 2 | 4.0 | 4.5 | 11.91 |
| 1f-turn4 | 1 | forward, forward | 3/0.5 | 16 x 6.25/0.15 | 0.25 0.5 4 | 1 / 2 | 4.0 | 4.5 | 5.95 |
| 2 | 2 | source, source | 3/0.5 | 8 x 6.25/0.15 | 0.25 0.5 4 | 3 / 4 | 4.0 | 4.5 | 2.64 |
| 1f-wide2 | 1 | forward, forward | 3/0.5 | 16 x 6.25/0.15 | 0.25 0.5 4 | 3 / 4 | 4.0 | 4.5 | 5.95 |
| 1f-wide3 | 1 | forward, forward | 3/0.5 | 16 x 6.25/0.15 | 0.25 0.5 4 | 3 / 4 | 4.0 | 4.5 | 5.95 |
| 1f-wide | 1 | forward, forward | 3/0.5 | 16 x 6.25/0.15 | 0.25 0.5 4 | 3 / 4 | 4.0 | 4.5 | 5.95 |
| 1f-turnwide | 1 | forward, forward | 3/0.5 | 16 x 6.25/0.15 | 0.25 0.5 4 | 3 / 4 | 4.0 | 4.5 | 5.95 |

### THD of ix1 at f0, code 8 (percent; bench tran_8_20 and tran_8_80)

| variant | tt 20 uApp | slow_cold 20 uApp | fast_hot 20 uApp | tt 80 uApp | slow_cold 80 uApp | fast_hot 80 uApp |
| --- | --- | --- | --- | --- | --- | --- |
| 1a | 2.98 | 11.89 | 2.54 | 11.93 | 37.73 | 8.47 |
| 1f | 2.11 | 2.17 | 1.47 | 10.03 | 20.24 | 6.47 |
| 1f-paper | 4.75 | 6.36 | 3.33 | 20.08 | 41.95 | 12.98 |
| 1f-turn4 | 2.26 | 2.35 | 1.63 | 10.80 | 21.15 | 9.07 |
| 2 | 6.89 | 12.41 | 8.26 | 19.88 | 47.12 | 20.95 |
| 1f-wide2 | 2.13 | 2.17 | 1.48 | 10.09 | 20.32 | 5.97 |
| 1f-wide3 | 2.18 | 2.18 | 1.58 | 10.13 | 20.36 | 6.00 |
| 1f-wide | 2.25 | 2.18 | 1.70 | 10.18 | 20.37 | 6.07 |
| 1f-turnwide | 2.38 | 2.14 | 1.91 | 13.04 | 19.46 | 12.16 |

### Loop f0 and gain at code 8 (bench ac_8)

| variant | f0 tt (MHz) | f0 slow_cold (MHz) | f0 fast_hot (MHz) | gain deviation tt (dB) | gain deviation slow_cold (dB) | gain deviation fast_hot (dB) |
| --- | --- | --- | --- | --- | --- | --- |
| 1a | 1.879 | 1.036 | 2.635 | 1.30 | -10.80 | 1.53 |
| 1f | 1.839 | 1.465 | 2.542 | 1.33 | -1.55 | 1.57 |
| 1f-paper | 1.894 | 1.508 | 2.619 | 1.38 | 1.19 | 1.64 |
| 1f-turn4 | 1.885 | 1.498 | 2.613 | 1.75 | -1.55 | 2.06 |
| 2 | 1.906 | 1.535 | 1.848 | 1.90 | 1.84 | 2.18 |
| 1f-wide2 | 1.841 | 1.466 | 2.543 | 1.35 | -1.55 | 1.60 |
| 1f-wide3 | 1.843 | 1.468 | 2.547 | 1.38 | -1.55 | 1.64 |
| 1f-wide | 1.846 | 1.469 | 2.552 | 1.41 | -1.55 | 1.68 |
| 1f-turnwide | 1.860 | 1.479 | 2.576 | 1.47 | -1.59 | 1.70 |

### Mirror gain errors at code 8 (percent; bench lone_cccii1_8 and lone_cccii2_8)

e is measured gain over nominal gain, less one, at 1 kHz. eα2 is the z+ output of CCCII2, eγ2 its z- outputs and eγ1 the first z- output of CCCII1.

| variant | corner | eα2 | eγ2 | eγ1 | abs(eγ1 + eγ2 − eα2) |
| --- | --- | --- | --- | --- | --- |
| 1a | tt | 0.074 | 0.099 | 0.115 | 0.140 |
| 1a | slow_cold | 0.043 | 0.018 | 0.038 | 0.013 |
| 1a | fast_hot | 0.217 | 0.396 | 0.324 | 0.503 |
| 1f | tt | 0.062 | 0.082 | 0.095 | 0.116 |
| 1f | slow_cold | -0.328 | -0.363 | -0.355 | 0.391 |
| 1f | fast_hot | 0.281 | 0.496 | 0.367 | 0.582 |
| 1f-paper | tt | 0.062 | 0.082 | 0.095 | 0.116 |
| 1f-paper | slow_cold | -0.328 | -0.363 | -0.355 | 0.391 |
| 1f-paper | fast_hot | 0.281 | 0.496 | 0.367 | 0.582 |
| 1f-turn4 | tt | 0.062 | 0.082 | 0.095 | 0.116 |
| 1f-turn4 | slow_cold | -0.328 | -0.363 | -0.355 | 0.391 |
| 1f-turn4 | fast_hot | 0.281 | 0.496 | 0.367 | 0.582 |
| 2 | tt | 0.065 | 0.098 | 0.116 | 0.150 |
| 2 | slow_cold | 0.044 | 0.034 | 0.051 | 0.041 |
| 2 | fast_hot | 0.035 | 0.140 | 0.059 | 0.165 |
| 1f-wide2 | tt | 0.062 | 0.082 | 0.082 | 0.102 |
| 1f-wide2 | slow_cold | -0.328 | -0.363 | -0.359 | 0.395 |
| 1f-wide2 | fast_hot | 0.281 | 0.496 | 0.280 | 0.496 |
| 1f-wide3 | tt | 0.062 | 0.082 | 0.078 | 0.098 |
| 1f-wide3 | slow_cold | -0.328 | -0.363 | -0.360 | 0.396 |
| 1f-wide3 | fast_hot | 0.281 | 0.496 | 0.254 | 0.469 |
| 1f-wide | tt | 0.062 | 0.082 | 0.075 | 0.096 |
| 1f-wide | slow_cold | -0.328 | -0.363 | -0.360 | 0.396 |
| 1f-wide | fast_hot | 0.281 | 0.496 | 0.240 | 0.456 |
| 1f-turnwide | tt | 0.062 | 0.082 | 0.848 | 0.869 |
| 1f-turnwide | slow_cold | -0.328 | -0.363 | 0.173 | 0.137 |
| 1f-turnwide | fast_hot | 0.281 | 0.496 | 1.710 | 1.925 |

### Phase lag of each output path at the loop's f0, code 8 (degrees; bench lone_cccii1_8 and lone_cccii2_8)

| variant | corner | CCCII1 z+ | CCCII1 z- first | CCCII1 z- second | CCCII2 z+ | CCCII2 z- first | CCCII2 z- second |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 1a | tt | 1.22 | 2.36 | 2.36 | 1.06 | 1.75 | 1.75 |
| 1a | slow_cold | 0.84 | 1.66 | 1.66 | 0.73 | 1.22 | 1.22 |
| 1a | fast_hot | 1.42 | 2.69 | 2.69 | 1.28 | 2.08 | 2.08 |
| 1f | tt | 1.23 | 2.22 | 2.22 | 1.06 | 1.65 | 1.65 |
| 1f | slow_cold | 1.07 | 1.97 | 1.97 | 0.94 | 1.47 | 1.47 |
| 1f | fast_hot | 1.40 | 2.51 | 2.51 | 1.30 | 2.01 | 2.01 |
| 1f-paper | tt | 1.29 | 2.42 | 2.42 | 1.06 | 1.67 | 1.67 |
| 1f-paper | slow_cold | 1.12 | 2.16 | 2.16 | 0.94 | 1.49 | 1.49 |
| 1f-paper | fast_hot | 1.48 | 2.74 | 2.74 | 1.31 | 2.04 | 2.04 |
| 1f-turn4 | tt | 1.20 | 3.34 | 3.34 | 1.03 | 2.01 | 2.01 |
| 1f-turn4 | slow_cold | 1.04 | 2.99 | 2.99 | 0.91 | 1.78 | 1.78 |
| 1f-turn4 | fast_hot | 1.38 | 3.78 | 3.78 | 1.27 | 2.44 | 2.44 |
| 2 | tt | 1.94 | 3.67 | 3.67 | 1.64 | 2.64 | 2.64 |
| 2 | slow_cold | 2.02 | 3.92 | 3.92 | 1.74 | 2.84 | 2.84 |
| 2 | fast_hot | 2.52 | 4.40 | 4.40 | 2.12 | 3.29 | 3.29 |
| 1f-wide2 | tt | 1.26 | 2.29 | 2.29 | 1.06 | 1.66 | 1.66 |
| 1f-wide2 | slow_cold | 1.10 | 2.03 | 2.03 | 0.94 | 1.48 | 1.48 |
| 1f-wide2 | fast_hot | 1.44 | 2.58 | 2.58 | 1.31 | 2.01 | 2.01 |
| 1f-wide3 | tt | 1.30 | 2.36 | 2.36 | 1.06 | 1.66 | 1.66 |
| 1f-wide3 | slow_cold | 1.12 | 2.10 | 2.10 | 0.94 | 1.48 | 1.48 |
| 1f-wide3 | fast_hot | 1.49 | 2.66 | 2.66 | 1.31 | 2.02 | 2.02 |
| 1f-wide | tt | 1.34 | 2.43 | 2.43 | 1.06 | 1.66 | 1.66 |
| 1f-wide | slow_cold | 1.15 | 2.16 | 2.16 | 0.94 | 1.48 | 1.48 |
| 1f-wide | fast_hot | 1.55 | 2.76 | 2.76 | 1.31 | 2.02 | 2.02 |
| 1f-turnwide | tt | 1.24 | 2.70 | 2.70 | 1.07 | 1.67 | 1.67 |
| 1f-turnwide | slow_cold | 1.08 | 2.44 | 2.44 | 0.95 | 1.49 | 1.49 |
| 1f-turnwide | fast_hot | 1.42 | 2.95 | 2.95 | 1.32 | 2.04 | 2.04 |

### X-stage quiescent over bias, Rx and supply (bench lone_cccii1_8, lone_cccii2_8, lone_cccii2_15)

Iq is the current of the upper X device with ix at zero; the spread is each corner's Iq/IO over the mean of the three, less one.

| variant | conveyor | code | corner | Iq/IO | spread | Rx (kΩ) | supply (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 1a | cccii1 | 8 | tt | 0.71 | -8% | 10.27 | 21.2 |
| 1a | cccii1 | 8 | slow_cold | 0.45 | -42% | 13.09 | 15.0 |
| 1a | cccii1 | 8 | fast_hot | 1.15 | +49% | 8.20 | 30.0 |
| 1a | cccii2 | 8 | tt | 0.68 | -6% | 9.70 | 37.6 |
| 1a | cccii2 | 8 | slow_cold | 0.42 | -42% | 12.51 | 25.1 |
| 1a | cccii2 | 8 | fast_hot | 1.08 | +48% | 7.92 | 55.1 |
| 1a | cccii2 | 15 | tt | 0.64 | -3% | 6.56 | 58.5 |
| 1a | cccii2 | 15 | slow_cold | 0.35 | -47% | 9.34 | 35.1 |
| 1a | cccii2 | 15 | fast_hot | 0.98 | +50% | 5.55 | 83.5 |
| 1f | cccii1 | 8 | tt | 0.84 | -10% | 7.09 | 23.6 |
| 1f | cccii1 | 8 | slow_cold | 0.61 | -35% | 7.86 | 18.8 |
| 1f | cccii1 | 8 | fast_hot | 1.34 | +45% | 5.73 | 33.6 |
| 1f | cccii2 | 8 | tt | 0.80 | -9% | 6.68 | 42.7 |
| 1f | cccii2 | 8 | slow_cold | 0.58 | -33% | 7.35 | 32.9 |
| 1f | cccii2 | 8 | fast_hot | 1.25 | +43% | 5.54 | 62.6 |
| 1f | cccii2 | 15 | tt | 0.75 | -7% | 4.54 | 66.7 |
| 1f | cccii2 | 15 | slow_cold | 0.54 | -33% | 5.04 | 50.5 |
| 1f | cccii2 | 15 | fast_hot | 1.14 | +40% | 3.93 | 94.3 |
| 1f-paper | cccii1 | 8 | tt | 0.84 | -10% | 7.09 | 27.8 |
| 1f-paper | cccii1 | 8 | slow_cold | 0.61 | -35% | 7.86 | 21.8 |
| 1f-paper | cccii1 | 8 | fast_hot | 1.34 | +45% | 5.73 | 40.3 |
| 1f-paper | cccii2 | 8 | tt | 0.80 | -9% | 6.68 | 30.1 |
| 1f-paper | cccii2 | 8 | slow_cold | 0.58 | -33% | 7.35 | 23.8 |
| 1f-paper | cccii2 | 8 | fast_hot | 1.25 | +43% | 5.54 | 42.8 |
| 1f-paper | cccii2 | 15 | tt | 0.75 | -7% | 4.54 | 47.3 |
| 1f-paper | cccii2 | 15 | slow_cold | 0.54 | -33% | 5.04 | 36.6 |
| 1f-paper | cccii2 | 15 | fast_hot | 1.14 | +40% | 3.93 | 64.9 |
| 1f-turn4 | cccii1 | 8 | tt | 0.84 | -10% | 7.09 | 20.2 |
| 1f-turn4 | cccii1 | 8 | slow_cold | 0.61 | -35% | 7.86 | 16.3 |
| 1f-turn4 | cccii1 | 8 | fast_hot | 1.34 | +45% | 5.73 | 28.2 |
| 1f-turn4 | cccii2 | 8 | tt | 0.80 | -9% | 6.68 | 35.5 |
| 1f-turn4 | cccii2 | 8 | slow_cold | 0.58 | -33% | 7.35 | 27.7 |
| 1f-turn4 | cccii2 | 8 | fast_hot | 1.25 | +43% | 5.54 | 51.3 |
| 1f-turn4 | cccii2 | 15 | tt | 0.75 | -7% | 4.54 | 55.6 |
| 1f-turn4 | cccii2 | 15 | slow_cold | 0.54 | -33% | 5.04 | 42.5 |
| 1f-turn4 | cccii2 | 15 | fast_hot | 1.14 | +40% | 3.93 | 77.5 |
| 2 | cccii1 | 8 | tt | 0.44 | +13% | 16.07 | 19.9 |
| 2 | cccii1 | 8 | slow_cold | 0.27 | -32% | 21.41 | 14.1 |
| 2 | cccii1 | 8 | fast_hot | 0.46 | +19% | 18.73 | 21.0 |
| 2 | cccii2 | 8 | tt | 0.42 | +17% | 15.06 | 30.9 |
| 2 | cccii2 | 8 | slow_cold | 0.25 | -31% | 20.62 | 20.6 |
| 2 | cccii2 | 8 | fast_hot | 0.41 | +14% | 18.49 | 31.1 |
| 2 | cccii2 | 15 | tt | 0.41 | +25% | 9.87 | 49.3 |
| 2 | cccii2 | 15 | slow_cold | 0.20 | -37% | 15.56 | 29.8 |
| 2 | cccii2 | 15 | fast_hot | 0.36 | +12% | 12.89 | 47.4 |
| 1f-wide2 | cccii1 | 8 | tt | 0.84 | -10% | 7.09 | 23.6 |
| 1f-wide2 | cccii1 | 8 | slow_cold | 0.61 | -35% | 7.86 | 18.8 |
| 1f-wide2 | cccii1 | 8 | fast_hot | 1.34 | +45% | 5.73 | 33.6 |
| 1f-wide2 | cccii2 | 8 | tt | 0.80 | -9% | 6.68 | 42.7 |
| 1f-wide2 | cccii2 | 8 | slow_cold | 0.58 | -33% | 7.35 | 32.9 |
| 1f-wide2 | cccii2 | 8 | fast_hot | 1.25 | +43% | 5.54 | 62.6 |
| 1f-wide2 | cccii2 | 15 | tt | 0.75 | -7% | 4.54 | 66.7 |
| 1f-wide2 | cccii2 | 15 | slow_cold | 0.54 | -33% | 5.04 | 50.5 |
| 1f-wide2 | cccii2 | 15 | fast_hot | 1.14 | +40% | 3.93 | 94.3 |
| 1f-wide3 | cccii1 | 8 | tt | 0.84 | -10% | 7.09 | 23.6 |
| 1f-wide3 | cccii1 | 8 | slow_cold | 0.61 | -35% | 7.86 | 18.8 |
| 1f-wide3 | cccii1 | 8 | fast_hot | 1.34 | +45% | 5.73 | 33.6 |
| 1f-wide3 | cccii2 | 8 | tt | 0.80 | -9% | 6.68 | 42.7 |
| 1f-wide3 | cccii2 | 8 | slow_cold | 0.58 | -33% | 7.35 | 32.9 |
| 1f-wide3 | cccii2 | 8 | fast_hot | 1.25 | +43% | 5.54 | 62.6 |
| 1f-wide3 | cccii2 | 15 | tt | 0.75 | -7% | 4.54 | 66.7 |
| 1f-wide3 | cccii2 | 15 | slow_cold | 0.54 | -33% | 5.04 | 50.5 |
| 1f-wide3 | cccii2 | 15 | fast_hot | 1.14 | +40% | 3.93 | 94.3 |
| 1f-wide | cccii1 | 8 | tt | 0.84 | -10% | 7.09 | 23.6 |
| 1f-wide | cccii1 | 8 | slow_cold | 0.61 | -35% | 7.86 | 18.8 |
| 1f-wide | cccii1 | 8 | fast_hot | 1.34 | +45% | 5.73 | 33.6 |
| 1f-wide | cccii2 | 8 | tt | 0.80 | -9% | 6.68 | 42.7 |
| 1f-wide | cccii2 | 8 | slow_cold | 0.58 | -33% | 7.35 | 32.9 |
| 1f-wide | cccii2 | 8 | fast_hot | 1.25 | +43% | 5.54 | 62.6 |
| 1f-wide | cccii2 | 15 | tt | 0.75 | -7% | 4.54 | 66.7 |
| 1f-wide | cccii2 | 15 | slow_cold | 0.54 | -33% | 5.04 | 50.5 |
| 1f-wide | cccii2 | 15 | fast_hot | 1.14 | +40% | 3.93 | 94.3 |
| 1f-turnwide | cccii1 | 8 | tt | 0.84 | -10% | 7.09 | 23.6 |
| 1f-turnwide | cccii1 | 8 | slow_cold | 0.61 | -35% | 7.86 | 18.8 |
| 1f-turnwide | cccii1 | 8 | fast_hot | 1.34 | +45% | 5.73 | 33.7 |
| 1f-turnwide | cccii2 | 8 | tt | 0.80 | -9% | 6.68 | 42.7 |
| 1f-turnwide | cccii2 | 8 | slow_cold | 0.58 | -33% | 7.35 | 32.9 |
| 1f-turnwide | cccii2 | 8 | fast_hot | 1.25 | +43% | 5.54 | 62.6 |
| 1f-turnwide | cccii2 | 15 | tt | 0.75 | -7% | 4.54 | 66.7 |
| 1f-turnwide | cccii2 | 15 | slow_cold | 0.54 | -33% | 5.04 | 50.5 |
| 1f-turnwide | cccii2 | 15 | fast_hot | 1.14 | +40% | 3.93 | 94.3 |

### Supply at fast_hot, code 15 (uA; CCCII1 from lone_cccii1_8, whose bias is fixed, and CCCII2 from lone_cccii2_15)

The bias branches are the four replica branches of each conveyor (2 IO + 2 unit currents), with the ideal references of the study, as drawn from vdd; the DAC and the reference itself are not counted.

| variant | CCCII1 | CCCII2 | both conveyors | bias branches | total |
| --- | --- | --- | --- | --- | --- |
| 1a | 30.0 | 83.5 | 113.5 | 32.1 | 145.6 |
| 1f | 33.6 | 94.3 | 127.9 | 32.1 | 160.0 |
| 1f-paper | 40.3 | 64.9 | 105.2 | 32.1 | 137.3 |
| 1f-turn4 | 28.2 | 77.5 | 105.7 | 32.1 | 137.8 |
| 2 | 21.0 | 47.4 | 68.4 | 32.1 | 100.5 |
| 1f-wide2 | 33.6 | 94.3 | 127.9 | 32.1 | 160.0 |
| 1f-wide3 | 33.6 | 94.3 | 127.9 | 32.1 | 160.0 |
| 1f-wide | 33.6 | 94.3 | 127.9 | 32.1 | 160.0 |
| 1f-turnwide | 33.7 | 94.3 | 128.0 | 32.1 | 160.1 |

### Headroom at code 15 (volts above saturation; bench window_15 and tran_15_20)

The least margin of any device of either conveyor at vcm, no signal, per corner, and at slow_cold at the two peaks of a 20 uApp input at f0. The vcm window is the stretch around vcm where every device keeps 100 mV.

| variant | corner | least margin, quiescent | device | least margin, input peak | device | vcm window (V) |
| --- | --- | --- | --- | --- | --- | --- |
| 1a | tt | 0.054 | xc2.xms |  |  | none |
| 1a | slow_cold | -0.045 | xc2.xms | failed |  | none |
| 1a | fast_hot | 0.033 | xc1.xpci |  |  | none |
| 1f | tt | 0.087 | xc1.xpci |  |  | none |
| 1f | slow_cold | 0.004 | xc2.xms | -0.012 | xc2.xms | none |
| 1f | fast_hot | 0.045 | xc2.xri |  |  | none |
| 1f-paper | tt | 0.115 | xc2.xms |  |  | 0.83 to 0.96 |
| 1f-paper | slow_cold | 0.000 | xc2.xms | -0.030 | xc2.xms | none |
| 1f-paper | fast_hot | 0.050 | xc2.xri |  |  | none |
| 1f-turn4 | tt | 0.087 | xc1.xpci |  |  | none |
| 1f-turn4 | slow_cold | 0.004 | xc2.xms | -0.012 | xc2.xms | none |
| 1f-turn4 | fast_hot | 0.045 | xc2.xri |  |  | none |
| 2 | tt | -0.621 | xc1.xrozn2 |  |  | none |
| 2 | slow_cold | -0.060 | xc1.xms | -0.075 | xc2.xms | none |
| 2 | fast_hot | -0.003 | xc1.xpci |  |  | none |
| 1f-wide2 | tt | 0.073 | xc1.xpci |  |  | none |
| 1f-wide2 | slow_cold | 0.004 | xc2.xms | -0.012 | xc2.xms | none |
| 1f-wide2 | fast_hot | 0.042 | xc1.xpci |  |  | none |
| 1f-wide3 | tt | 0.059 | xc1.xpci |  |  | none |
| 1f-wide3 | slow_cold | 0.004 | xc2.xms | -0.012 | xc2.xms | none |
| 1f-wide3 | fast_hot | 0.028 | xc1.xpci |  |  | none |
| 1f-wide | tt | 0.049 | xc1.xpci |  |  | none |
| 1f-wide | slow_cold | 0.004 | xc2.xms | -0.012 | xc2.xms | none |
| 1f-wide | fast_hot | 0.017 | xc1.xpci |  |  | none |
| 1f-turnwide | tt | 0.086 | xc1.xpci |  |  | none |
| 1f-turnwide | slow_cold | 0.004 | xc2.xms | -0.011 | xc2.xms | none |
| 1f-turnwide | fast_hot | 0.045 | xc2.xri |  |  | none |

### X branch at slow_cold, code 15 (volts above saturation; bench window_15 and tran_15_20)

M3 is the upper X device, PI and PCI the input of the p mirror that copies I3 and its cascode, F the follower that drives the mirror gate. Each cell gives the margin at vcm with no signal, then the least at the two input peaks.

| variant | CCCII1 M3 | CCCII1 PI | CCCII1 PCI | CCCII1 F | CCCII2 M3 | CCCII2 PI | CCCII2 PCI | CCCII2 F |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1a | 0.278, failed | 0.281, failed | -0.008, failed | 0.939, failed | 0.238, failed | 0.210, failed | 0.129, failed | 1.077, failed |
| 1f | 0.256, 0.257 | 0.232, 0.233 | 0.095, 0.086 | 1.004, 0.999 | 0.197, 0.172 | 0.169, 0.145 | 0.170, 0.146 | 1.109, 1.090 |
| 1f-paper | 0.234, 0.237 | 0.194, 0.199 | 0.156, 0.146 | 1.043, 1.036 | 0.190, 0.141 | 0.163, 0.116 | 0.176, 0.127 | 1.113, 1.076 |
| 1f-turn4 | 0.256, 0.257 | 0.232, 0.234 | 0.095, 0.085 | 1.004, 0.998 | 0.197, 0.172 | 0.169, 0.145 | 0.170, 0.146 | 1.109, 1.090 |
| 2 | 0.223, 0.217 | 0.216, 0.201 | 0.122, 0.006 | 1.021, 0.951 | 0.222, 0.192 | 0.195, 0.167 | 0.145, 0.113 | 1.089, 1.066 |
| 1f-wide2 | 0.256, 0.258 | 0.249, 0.250 | 0.083, 0.075 | 1.004, 0.999 | 0.197, 0.172 | 0.169, 0.145 | 0.170, 0.146 | 1.109, 1.090 |
| 1f-wide3 | 0.256, 0.258 | 0.262, 0.264 | 0.071, 0.064 | 1.004, 1.000 | 0.197, 0.172 | 0.169, 0.145 | 0.170, 0.146 | 1.109, 1.090 |
| 1f-wide | 0.256, 0.257 | 0.272, 0.274 | 0.062, 0.055 | 1.004, 0.999 | 0.197, 0.172 | 0.169, 0.145 | 0.170, 0.146 | 1.109, 1.090 |
| 1f-turnwide | 0.256, 0.257 | 0.232, 0.231 | 0.095, 0.084 | 1.004, 0.998 | 0.197, 0.172 | 0.169, 0.146 | 0.170, 0.146 | 1.109, 1.090 |

### Recovery of node cap from either rail (bench recover_sweep, recover_low and recover_high)

The sweep holds cap at every voltage from vss to vdd and gives the current the loop drives into it. Each stable rest point is listed (V), the wanted one first; a second one is a state the loop can latch in. The transients start with cap held at vss or vdd and give cap 20 us after release (V).

| variant | corner | code | operating point | other stable points | unstable points | cap after release from vss | cap after release from vdd |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 1a | tt | 0 | 0.940 | 0.228 | 0.66 | 0.228 | 0.940 |
| 1a | tt | 8 | 0.932 | 0.18 | 0.755 | 0.180 | 0.932 |
| 1a | tt | 15 | 0.927 | 0.212 | 0.785 | 0.212 | 0.927 |
| 1a | slow_cold | 0 | 0.931 | none | none | 0.931 | 0.931 |
| 1a | slow_cold | 8 | 0.918 | none | none | 0.918 | 0.918 |
| 1a | slow_cold | 15 | 0.910 | none | none | 0.910 | 0.910 |
| 1a | fast_hot | 0 | 0.968 | 0.332 | 0.611 | 0.332 | 0.968 |
| 1a | fast_hot | 8 | 0.955 | 0.175 | 0.781 | 0.175 | 0.955 |
| 1a | fast_hot | 15 | 0.950 | 0.194 | 0.819 | 0.193 | 0.950 |
| 1f | tt | 0 | 0.947 | 0.605 | 0.738 | 0.605 | 0.947 |
| 1f | tt | 8 | 0.941 | 0.57 | 0.812 | 0.570 | 0.941 |
| 1f | tt | 15 | 0.938 | 0.57 | 0.836 | 0.570 | 0.938 |
| 1f | slow_cold | 0 | 0.939 | none | none | 0.939 | 0.939 |
| 1f | slow_cold | 8 | 0.934 | 0.736 | 0.81 | 0.736 | 0.934 |
| 1f | slow_cold | 15 | 0.930 | 0.742 | 0.828 | 0.742 | 0.930 |
| 1f | fast_hot | 0 | 0.979 | 0.472 | 0.731 | 0.471 | 0.979 |
| 1f | fast_hot | 8 | 0.963 | 0.355 | 0.839 | 0.355 | 0.963 |
| 1f | fast_hot | 15 | 0.959 | 0.348, 1.170 | 0.868, 1.121 | 0.348 | 1.170 |
| 1f-paper | tt | 0 | 0.949 | none | none | 0.949 | 0.949 |
| 1f-paper | tt | 8 | 0.944 | none | none | 0.944 | 0.944 |
| 1f-paper | tt | 15 | 0.941 | none | none | 0.941 | 0.941 |
| 1f-paper | slow_cold | 0 | 0.941 | none | none | 0.941 | 0.941 |
| 1f-paper | slow_cold | 8 | 0.936 | none | none | 0.936 | 0.936 |
| 1f-paper | slow_cold | 15 | 0.934 | none | none | 0.934 | 0.934 |
| 1f-paper | fast_hot | 0 | 0.981 | none | none | 0.981 | 0.981 |
| 1f-paper | fast_hot | 8 | 0.965 | none | none | 0.965 | 0.965 |
| 1f-paper | fast_hot | 15 | 0.961 | none | none | 0.961 | 0.961 |
| 1f-turn4 | tt | 0 | 0.947 | 0.605 | 0.738 | 0.605 | 0.947 |
| 1f-turn4 | tt | 8 | 0.941 | 0.57 | 0.812 | 0.570 | 0.941 |
| 1f-turn4 | tt | 15 | 0.938 | 0.57 | 0.836 | 0.570 | 0.938 |
| 1f-turn4 | slow_cold | 0 | 0.939 | none | none | 0.939 | 0.939 |
| 1f-turn4 | slow_cold | 8 | 0.934 | 0.736 | 0.81 | 0.736 | 0.934 |
| 1f-turn4 | slow_cold | 15 | 0.930 | 0.742 | 0.828 | 0.742 | 0.930 |
| 1f-turn4 | fast_hot | 0 | 0.979 | 0.472 | 0.731 | 0.471 | 0.979 |
| 1f-turn4 | fast_hot | 8 | 0.963 | 0.355 | 0.839 | 0.355 | 0.963 |
| 1f-turn4 | fast_hot | 15 | 0.959 | 0.348, 1.170 | 0.868, 1.121 | 0.348 | 1.170 |
| 2 | tt | 0 | 0.950 | 0.161, 1.087 | 0.766 | 0.161 | 1.087 |
| 2 | tt | 8 | 0.950 | 0.115, 1.063 | 0.846 | 0.115 | 1.063 |
| 2 | tt | 15 | 0.950 | 0.107, 1.057 | 0.876 | 0.107 | 1.057 |
| 2 | slow_cold | 0 | 0.873 | none | none | 0.873 | 0.873 |
| 2 | slow_cold | 8 | 0.950 | 0.863 | none | 0.863 | 0.863 |
| 2 | slow_cold | 15 | 0.950 | 0.867 | none | 0.867 | 0.867 |
| 2 | fast_hot | 0 | 0.950 | 0.277, 1.424 | 1.01 | 0.277 | 1.424 |
| 2 | fast_hot | 8 | 0.950 | 0.119, 1.391 | 1.128 | 0.119 | 1.391 |
| 2 | fast_hot | 15 | 0.950 | 0.108, 1.382 | 1.166 | 0.108 | 1.382 |
| 1f-wide2 | tt | 0 | 0.947 | none | none | 0.947 | 0.947 |
| 1f-wide2 | tt | 8 | 0.941 | 0.631 | 0.757 | 0.631 | 0.941 |
| 1f-wide2 | tt | 15 | 0.938 | 0.613 | 0.802 | 0.613 | 0.938 |
| 1f-wide2 | slow_cold | 0 | 0.939 | none | none | 0.939 | 0.939 |
| 1f-wide2 | slow_cold | 8 | 0.934 | none | none | 0.934 | 0.934 |
| 1f-wide2 | slow_cold | 15 | 0.930 | none | none | 0.930 | 0.930 |
| 1f-wide2 | fast_hot | 0 | 0.979 | none | none | 0.979 | 0.979 |
| 1f-wide2 | fast_hot | 8 | 0.963 | 0.48 | 0.758 | 0.480 | 0.963 |
| 1f-wide2 | fast_hot | 15 | 0.959 | 0.403 | 0.822 | 0.403 | 0.959 |
| 1f-wide3 | tt | 0 | 0.947 | none | none | 0.947 | 0.947 |
| 1f-wide3 | tt | 8 | 0.941 | none | none | 0.941 | 0.941 |
| 1f-wide3 | tt | 15 | 0.938 | none | none | 0.938 | 0.938 |
| 1f-wide3 | slow_cold | 0 | 0.939 | none | none | 0.939 | 0.939 |
| 1f-wide3 | slow_cold | 8 | 0.934 | none | none | 0.934 | 0.934 |
| 1f-wide3 | slow_cold | 15 | 0.930 | none | none | 0.930 | 0.930 |
| 1f-wide3 | fast_hot | 0 | 0.979 | none | none | 0.979 | 0.979 |
| 1f-wide3 | fast_hot | 8 | 0.963 | none | none | 0.963 | 0.963 |
| 1f-wide3 | fast_hot | 15 | 0.959 | 0.528 | 0.754 | 0.528 | 0.959 |
| 1f-wide | tt | 0 | 0.947 | none | none | 0.947 | 0.947 |
| 1f-wide | tt | 8 | 0.941 | none | none | 0.941 | 0.941 |
| 1f-wide | tt | 15 | 0.938 | none | none | 0.938 | 0.938 |
| 1f-wide | slow_cold | 0 | 0.939 | none | none | 0.939 | 0.939 |
| 1f-wide | slow_cold | 8 | 0.934 | none | none | 0.934 | 0.934 |
| 1f-wide | slow_cold | 15 | 0.930 | none | none | 0.930 | 0.930 |
| 1f-wide | fast_hot | 0 | 0.979 | none | none | 0.979 | 0.979 |
| 1f-wide | fast_hot | 8 | 0.963 | none | none | 0.963 | 0.963 |
| 1f-wide | fast_hot | 15 | 0.959 | none | none | 0.959 | 0.959 |
| 1f-turnwide | tt | 0 | 0.947 | none | none | 0.947 | 0.947 |
| 1f-turnwide | tt | 8 | 0.941 | none | none | 0.941 | 0.941 |
| 1f-turnwide | tt | 15 | 0.938 | none | none | 0.938 | 0.938 |
| 1f-turnwide | slow_cold | 0 | 0.939 | none | none | 0.939 | 0.939 |
| 1f-turnwide | slow_cold | 8 | 0.934 | none | none | 0.934 | 0.934 |
| 1f-turnwide | slow_cold | 15 | 0.930 | none | none | 0.930 | 0.930 |
| 1f-turnwide | fast_hot | 0 | 0.979 | none | none | 0.979 | 0.979 |
| 1f-turnwide | fast_hot | 8 | 0.963 | none | none | 0.963 | 0.963 |
| 1f-turnwide | fast_hot | 15 | 0.958 | none | none | 0.958 | 0.958 |

### Behavioural X stage in the same loop (THD of ix1, percent; study/conveyor/ideal.tcl, decks in build/study/conveyor/ideal)

Ideal mirrors and CCCII1, 10 uA peak at 2 MHz. The matched law has both halves at 1/UT; the mixed one is an example of unequal halves, at 28 and 18 per volt.

| law | g1 g2 g3 | Iq2 2 uA | Iq2 3 uA | Iq2 4.5 uA | Iq2 6 uA |
| --- | --- | --- | --- | --- | --- |
| sinh | 1 1 2 | 11.70 | 6.39 | 3.16 | 1.84 |
| sinh | 0.25 0.5 4 | 3.90 | 1.84 | 0.84 | 0.48 |
| sinh | 0.25 1 8 | 1.06 | 0.48 | 0.21 | 0.12 |
| mixed | 1 1 2 | 18.06 | 13.62 | 9.87 | 7.67 |
| mixed | 0.25 0.5 4 | 10.88 | 7.67 | 5.27 | 3.99 |
| mixed | 0.25 1 8 | 5.89 | 3.99 | 2.68 | 2.02 |

### Loop devices in forward-biased wells (study/conveyor/wells.tcl, decks in build/study/conveyor/wells)

Diode-connected at 4.5 uA with the source at vcm.

| corner | device | well bias (V) | VGS (V) | well current (A) |
| --- | --- | --- | --- | --- |
| tt | nfet 3/0.5 | 0 | 0.678 | 6.9e-13 |
| tt | nfet 3/0.5 | 0.2 | 0.630 | 3.7e-12 |
| tt | nfet 3/0.5 | 0.3 | 0.604 | 7.9e-11 |
| tt | pfet 100/0.15 | 0 | 0.547 | 5.6e-13 |
| tt | pfet 100/0.15 | 0.2 | 0.494 | 2.8e-12 |
| tt | pfet 100/0.15 | 0.3 | 0.461 | 5.0e-11 |
| slow_cold | nfet 3/0.5 | 0 | 0.740 | 7.5e-13 |
| slow_cold | nfet 3/0.5 | 0.2 | 0.691 | 2.2e-11 |
| slow_cold | nfet 3/0.5 | 0.3 | 0.663 | 1.0e-09 |
| slow_cold | pfet 100/0.15 | 0 | 0.789 | 8.5e-13 |
| slow_cold | pfet 100/0.15 | 0.2 | 0.739 | 1.4e-11 |
| slow_cold | pfet 100/0.15 | 0.3 | 0.708 | 5.7e-10 |
| fast_hot | nfet 3/0.5 | 0 | 0.606 | 6.2e-13 |
| fast_hot | nfet 3/0.5 | 0.2 | 0.559 | 7.3e-13 |
| fast_hot | nfet 3/0.5 | 0.3 | 0.534 | 8.7e-12 |
| fast_hot | pfet 100/0.15 | 0 | 0.213 | 2.2e-13 |
| fast_hot | pfet 100/0.15 | 0.2 | 0.158 | 9.7e-13 |
| fast_hot | pfet 100/0.15 | 0.3 | 0.125 | 7.0e-12 |

## Second pass: the z+ connection

### Variants

Each variant is its parent with the change named. Rz is the lead resistor at each corner (ohm) and Rz C its product with the part of the capacitor behind it at that corner (bench passives).

| variant | parent | change | g1 g2 g3 | C (pF) | Rz (Ω), tt / slow_cold / fast_hot | Rz C (ns), tt / slow_cold / fast_hot |
| --- | --- | --- | --- | --- | --- | --- |
| z | 1f-wide | z+ connection: CCCII1 feeds cap from a z+ output of g1, CCCII2 feeds iin from a z+ output of g3 and has no z- output | 0.25 0.5 4 | 5.95 | none / none / none | none / none / none |
| z-rz700 | z | ideal 700 Ω in series with C | 0.25 0.5 4 | 5.95 | 700 / 700 / 700 | 4.17 / 4.66 / 3.70 |
| z-rz700-ideal | z-rz700 | CCCII2's input-branch source and sink as ideal equal sources | 0.25 0.5 4 | 6.28 | 700 / 700 / 700 | 4.40 / 4.92 / 3.90 |
| z-q4 | z | CCCII2's input branch at Iq/4: M3 four times M1, M2 a quarter of M4 | 0.25 0.5 4 | 6.57 | none / none / none | none / none / none |
| z-po | z | Rz as res_high_po w = 1, l = 1 | 0.25 0.5 4 | 5.95 | 705 / 777 / 635 | 4.19 / 5.17 / 3.35 |
| z-turn | z | CCCII2 drawn with its turn and a z- output of g3 into vcm | 0.25 0.5 4 | 5.95 | none / none / none | none / none / none |
| z-long | z | CCCII2's source and sink long, pfet 100/4 and nfet 50/4 | 0.25 0.5 4 | 6.24 | none / none / none | none / none / none |
| y-q4n | z-q4 | M1 a quarter of M3 instead, so the n half keeps the density of z | 0.25 0.5 4 | 5.82 | none / none / none | none / none / none |
| y-q4n-long | y-q4n | source and sink at L = 1 | 0.25 0.5 4 | 5.99 | none / none / none | none / none / none |
| y-rz | y-q4n | Rz as res_high_po w = 1.41, l = 1.8 | 0.25 0.5 4 | 5.82 | 692 / 764 / 625 | 4.03 / 4.97 / 3.22 |
| y-cc2 | y-rz | gate capacitor on d3 2 times wider | 0.25 0.5 4 | 5.82 | 692 / 764 / 625 | 4.03 / 4.97 / 3.22 |
| y-cc4 | y-rz | gate capacitor on d3 4 times wider | 0.25 0.5 4 | 5.82 | 692 / 764 / 625 | 4.03 / 4.97 / 3.22 |
| y-cc8 | y-rz | gate capacitor on d3 8 times wider | 0.25 0.5 4 | 5.82 | 692 / 764 / 625 | 4.03 / 4.97 / 3.22 |
| y-rc2 | y-cc2 | res_high_po 0.35/4 in series with the gate capacitor | 0.25 0.5 4 | 5.82 | 692 / 764 / 625 | 4.03 / 4.97 / 3.22 |
| y-rc4 | y-cc4 | res_high_po 0.35/2 in series with the gate capacitor | 0.25 0.5 4 | 5.82 | 692 / 764 / 625 | 4.03 / 4.97 / 3.22 |
| y-bypass | y-rz | 15% of C on node cap directly, the rest behind Rz | 0.25 0.5 4 | 5.82 | 692 / 764 / 625 | 3.42 / 4.23 / 2.74 |
| m-pm | y-rz | p mirror units 2/0.25 | 0.25 0.5 4 | 5.87 | 692 / 764 / 625 | 4.07 / 5.02 / 3.25 |
| m-nm | m-pm | n mirror units 1/0.25 | 0.25 0.5 4 | 5.60 | 692 / 764 / 625 | 3.88 / 4.79 / 3.10 |
| m-p25 | m-pm | p halves at L = 0.25 | 0.25 0.5 4 | 6.50 | 692 / 764 / 625 | 4.50 / 5.56 / 3.60 |
| m-p35 | m-pm | p halves at L = 0.35 | 0.25 0.5 4 | 6.66 | 692 / 764 / 625 | 4.61 / 5.69 / 3.69 |
| m-n05 | m-p25 | n fingers 0.5 um wide | 0.25 0.5 4 | 6.20 | 692 / 764 / 625 | 4.30 / 5.31 / 3.44 |
| m-n1 | m-p25 | n fingers 1 um wide | 0.25 0.5 4 | 6.68 | 692 / 764 / 625 | 4.62 / 5.71 / 3.70 |
| m-n15 | m-p25 | n fingers 1.5 um wide | 0.25 0.5 4 | 6.96 | 692 / 764 / 625 | 4.82 / 5.95 / 3.86 |
| m-pm05 | m-n1 | p mirror units 2/0.5 | 0.25 0.5 4 | 6.57 | 692 / 764 / 625 | 4.55 / 5.62 / 3.64 |
| m-p20 | m-pm05 | p halves at L = 0.2 | 0.25 0.5 4 | 6.42 | 692 / 764 / 625 | 4.45 / 5.49 / 3.56 |
| m-m4 | m-p20 | CCCII2's p half at half width | 0.25 0.5 4 | 6.31 | 692 / 764 / 625 | 4.37 / 5.40 / 3.50 |
| m-cc2 | m-m4 | CCCII1's gate capacitor on d3 twice as wide | 0.25 0.5 4 | 6.31 | 692 / 764 / 625 | 4.37 / 5.40 / 3.50 |
| m-cc2two | m-m4 | CCCII2's gate capacitor on d3 twice as wide | 0.25 0.5 4 | 6.31 | 692 / 764 / 625 | 4.37 / 5.40 / 3.50 |
| m-rc | m-cc2 | both gate capacitors twice as wide, each behind res_high_po 0.35/4 | 0.25 0.5 4 | 6.31 | 692 / 764 / 625 | 4.37 / 5.40 / 3.50 |
| b-replicas | m-m4 | source and sink replicas at half, cascode replicas at a quarter of their current | 0.25 0.5 4 | 6.32 | 692 / 764 / 625 | 4.37 / 5.40 / 3.50 |
| b-cascode | b-replicas | CCCII1's p cascodes as wide as the replica | 0.25 0.5 4 | 6.32 | 692 / 764 / 625 | 4.37 / 5.40 / 3.50 |
| b-zp1 | b-cascode | CCCII2's g2 output with n cascodes half as wide | 0.25 0.5 4 | 6.32 | 692 / 764 / 625 | 4.37 / 5.40 / 3.50 |
| b-zp2-8 | b-cascode | CCCII1's g1 output with p cascodes 8 um wide | 0.25 0.5 4 | 6.32 | 692 / 764 / 625 | 4.37 / 5.40 / 3.50 |
| b-zp2-12 | b-cascode | CCCII1's g1 output with p cascodes 12 um wide | 0.25 0.5 4 | 6.32 | 692 / 764 / 625 | 4.37 / 5.40 / 3.50 |
| s | b-zp2-12 | CCCII1's input branch at Iq/4 too | 0.25 0.5 4 | 6.32 | 692 / 764 / 625 | 4.37 / 5.40 / 3.50 |
| s-zp2-8 | s | CCCII1's g1 output with p cascodes 8 um wide | 0.25 0.5 4 | 6.32 | 692 / 764 / 625 | 4.37 / 5.40 / 3.50 |
| s-r500 | s | ideal Rz of 500 Ω | 0.25 0.5 4 | 6.32 | 500 / 500 / 500 | 3.16 / 3.53 / 2.80 |
| s-r700 | s | ideal Rz of 700 Ω | 0.25 0.5 4 | 6.32 | 700 / 700 / 700 | 4.42 / 4.95 / 3.92 |
| s-r1000 | s | ideal Rz of 1000 Ω | 0.25 0.5 4 | 6.32 | 1000 / 1000 / 1000 | 6.32 / 7.07 / 5.60 |
| s-r1400 | s | ideal Rz of 1400 Ω | 0.25 0.5 4 | 6.32 | 1400 / 1400 / 1400 | 8.84 / 9.89 / 7.84 |
| s-po22 | s | Rz as res_high_po w = 1.41, l = 2.2 | 0.25 0.5 4 | 6.32 | 785 / 865 / 709 | 4.96 / 6.12 / 3.97 |
| s-follower | s | followers at half their current | 0.25 0.5 4 | 6.29 | 692 / 764 / 625 | 4.35 / 5.38 / 3.48 |
| s-turn | s | CCCII1's turn at 1:1 | 0.25 0.5 4 | 6.32 | 692 / 764 / 625 | 4.37 / 5.40 / 3.50 |
| s-q8 | s | CCCII2's input branch at Iq/8 | 0.25 0.5 4 | 6.31 | 692 / 764 / 625 | 4.37 / 5.40 / 3.50 |
| s-g2 | s | g2 = 1 and g3 = 8 with CCCII2 at half its current | 0.25 1 8 | 6.30 | 692 / 764 / 625 | 4.36 / 5.39 / 3.49 |
| t-lean | s | p halves a quarter and half as wide, gate capacitor on d3 half, CCCII2's mirror units 1.4/0.35 | 0.25 0.5 4 | 6.25 | 692 / 764 / 625 | 4.32 / 5.34 / 3.46 |
| t | t-lean | IO1 doubled with the follower current kept, Rz as res_high_po w = 2.85, l = 0.5 | 0.25 0.5 4 | 6.25 | 200 / 223 / 178 | 1.25 / 1.56 / 0.99 |
| t-r1 | t | Rz as res_high_po w = 1.41, l = 0.5 | 0.25 0.5 4 | 6.25 | 393 / 436 / 352 | 2.45 / 3.04 / 1.95 |
| u | t | CCCII2's p half back at the width of s, for its Y conductance and headroom | 0.25 0.5 4 | 6.31 | 200 / 223 / 178 | 1.26 / 1.57 / 1.00 |
| u-io25 | u | IO1 at 2.5 uA | 0.25 0.5 4 | 6.31 | 200 / 223 / 178 | 1.26 / 1.57 / 1.00 |
| u-r2 | u | Rz as res_high_po w = 2.85, l = 1.8 | 0.25 0.5 4 | 6.31 | 348 / 386 / 313 | 2.20 / 2.73 / 1.75 |
| v | u-r2 | mirror units 1.4/0.35 and cascodes at L = 0.35 in both, IO1 2.2 uA, CCCII1's g1 cascodes as wide as the others | 0.25 0.5 4 | 6.31 | 348 / 386 / 313 | 2.20 / 2.73 / 1.75 |
| w | v | no gate capacitor on d3 in either conveyor | 0.25 0.5 4 | 6.31 | 348 / 386 / 313 | 2.20 / 2.73 / 1.75 |
| w2 | w | IO1 back at 2 uA: the extracted loop keeps the response up to 1 GHz below 0.8 dB and no latch | 0.25 0.5 4 | 6.31 | 348 / 386 / 313 | 2.20 / 2.73 / 1.75 |

### Study limits, worst over the corners

Each cell is the worst figure of the variant against the limit in its column; a miss is marked with an asterisk.

| variant | thd (≤ 1.5 %) | gain (≤ 0.35 dB) | margin (≥ 0.1 V) | tracking (≤ 1.5 %) | share (≤ 0.5 %) | lag (≤ 2 deg) | spread (≤ 10 %) | rest (≤ 0 points) | peak (≤ 1 dB) | ripple (≤ 10 nA) | conveyors (≤ 86.5 uA) | branches (≤ 8 uA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| z | 2.01* | 1.66* | -0.01* | 0.34 | 9.84* | 2.77* | 44.55* | 0.00 | 1.26* | 0.00 | 91.65* | 32.09* |
| z-rz700 | 1.92* | 1.67* | -0.01* | 0.34 | 9.84* | 2.77* | 44.55* | 0.00 | 22.23* | 490.84* | 91.65* | 32.09* |
| z-rz700-ideal | 2.17* | 0.21 | 0.03* | 0.34 | 0.38 | 2.71* | 44.55* | 0.00 | 16.70* | 0.00 | 93.06* | 32.09* |
| z-q4 | 6.67* | 1.75* | 0.03* | 0.34 | 1.35* | 2.96* | 45.62* | 0.00 | 1.95* | 0.00 | 88.76* | 21.05* |
| z-po | 1.91* | 1.67* | -0.01* | 0.34 | 9.84* | 2.77* | 44.55* | 0.00 | 25.65* | 903.42* | 91.65* | 32.09* |
| z-turn | 2.02* | 1.66* | -0.01* | 0.34 | 9.84* | 2.77* | 44.55* | 0.00 | 1.27* | 0.00 | 158.72* | 32.09* |
| z-long | 2.14* | 1.12* | 0.00* | 0.34 | 6.39* | 2.68* | 44.55* | 0.00 | 1.31* | 0.00 | 92.96* | 32.09* |
| y-q4n | 1.96* | 1.49* | 0.01* | 0.34 | 2.43* | 2.84* | 44.55* | 0.00 | 1.67* | 0.00 | 86.87* | 21.05* |
| y-q4n-long | 2.22* | 1.48* | -0.01* | 0.34 | 2.89* | 2.79* | 44.55* | 0.00 | 1.67* | 0.00 | 87.25* | 21.05* |
| y-rz | 1.83* | 0.73* | 0.01* | 0.34 | 2.43* | 2.84* | 44.55* | 0.00 | 13.02* | 0.00 | 86.87* | 21.05* |
| y-cc2 | 1.88* | 0.96* | 0.01* | 0.34 | 2.43* | 3.21* | 44.55* | 0.00 | 2.49* | 0.00 | 86.87* | 21.05* |
| y-cc4 | 2.00* | 1.44* | 0.01* | 0.34 | 2.43* | 3.97* | 44.55* | 0.00 | 1.77* | 0.00 | 86.87* | 21.05* |
| y-cc8 | 2.40* | 2.29* | 0.01* | 0.34 | 2.43* | 5.53* | 44.55* | 0.00 | 2.52* | 0.00 | 86.87* | 21.05* |
| y-rc2 | 1.88* | 0.96* | 0.01* | 0.34 | 2.43* | 3.21* | 44.55* | 0.00 | 1.77* | 0.00 | 86.87* | 21.05* |
| y-rc4 | 2.01* | 1.42* | 0.01* | 0.34 | 2.43* | 3.97* | 44.55* | 0.00 | 1.53* | 0.00 | 86.87* | 21.05* |
| y-bypass | 1.87* | 0.94* | 0.01* | 0.34 | 2.43* | 2.84* | 44.55* | 0.00 | 5.51* | 0.00 | 86.87* | 21.05* |
| m-pm | 1.64* | 1.02* | 0.01* | 0.81 | 2.38* | 3.50* | 44.51* | 0.00 | 1.55* | 0.00 | 87.90* | 21.05* |
| m-nm | 1.93* | 0.98* | 0.01* | 0.89 | 2.44* | 3.18* | 44.79* | 0.00 | 1.62* | 0.00 | 84.86 | 21.05* |
| m-p25 | 3.15* | 1.47* | -0.00* | 0.99 | 3.13* | 4.23* | 17.73* | 0.00 | 1.59* | 0.00 | 73.63 | 21.05* |
| m-p35 | 3.86* | 1.65* | -0.02* | 0.99 | 8.61* | 4.34* | 16.70* | 0.00 | 1.82* | 0.00 | 72.78 | 21.05* |
| m-n05 | 7.39* | 1.51* | -0.02* | 0.95 | 5.09* | 4.20* | 18.38* | 0.00 | 1.64* | 0.00 | 73.36 | 21.05* |
| m-n1 | 2.48* | 1.46* | 0.01* | 1.01 | 2.56* | 4.24* | 17.94* | 0.00 | 1.69* | 0.00 | 73.85 | 21.05* |
| m-n15 | 2.05* | 1.45* | 0.03* | 1.03 | 2.12* | 4.26* | 17.93* | 0.00 | 1.89* | 0.00 | 74.17 | 21.05* |
| m-pm05 | 2.22* | 1.09* | 0.01* | 0.23 | 2.61* | 3.08* | 17.93* | 3.00* | 2.67* | 0.02 | 72.50 | 21.05* |
| m-p20 | 1.95* | 0.97* | 0.01* | 0.24 | 2.09* | 2.90* | 19.55* | 4.00* | 2.97* | 0.01 | 73.95 | 21.05* |
| m-m4 | 1.50* | 0.71* | 0.01* | 0.24 | 2.45* | 2.88* | 19.40* | 3.00* | 3.72* | 0.02 | 73.27 | 21.05* |
| m-cc2 | 1.55* | 0.85* | 0.01* | 0.24 | 2.45* | 3.30* | 19.40* | 3.00* | 2.12* | 0.02 | 73.27 | 21.05* |
| m-cc2two | 1.50* | 0.86* | 0.01* | 0.24 | 2.45* | 2.88* | 19.40* | 3.00* | 3.10* | 0.03 | 73.27 | 21.05* |
| m-rc | 1.55* | 0.97* | 0.01* | 0.24 | 2.45* | 3.31* | 19.40* | 3.00* | 1.64* | 0.03 | 73.27 | 21.05* |
| b-replicas | 1.47 | 0.84* | 0.01* | 0.23 | 2.45* | 3.18* | 19.30* | 0.00 | 3.30* | 0.00 | 73.13 | 8.18* |
| b-cascode | 1.47 | 0.71* | 0.01* | 0.23 | 2.45* | 2.64* | 19.30* | 3.00* | 1.61* | 0.01 | 73.13 | 8.18* |
| b-zp1 | 1.39 | 0.71* | 0.01* | 3.47* | 2.46* | 2.64* | 19.30* | 0.00 | 1.61* | 0.00 | 73.13 | 8.18* |
| b-zp2-8 | 1.58* | 0.75* | 0.01* | 0.51 | 2.45* | 2.65* | 19.30* | 0.00 | 1.64* | 0.00 | 73.13 | 8.18* |
| b-zp2-12 | 1.64* | 0.79* | 0.01* | 0.74 | 2.45* | 2.66* | 19.30* | 0.00 | 1.64* | 0.00 | 73.14 | 8.18* |
| s | 1.61* | 0.82* | 0.01* | 0.73 | 2.45* | 2.65* | 19.62* | 0.00 | 1.72* | 0.00 | 70.53 | 5.18 |
| s-zp2-8 | 1.55* | 0.78* | 0.01* | 0.51 | 2.45* | 2.64* | 19.62* | 1.00* | 1.72* | 0.00 | 70.52 | 5.18 |
| s-r500 | 1.66* | 0.92* | 0.01* | 0.73 | 2.45* | 2.65* | 19.62* | 0.00 | 1.31* | 0.00 | 70.53 | 5.18 |
| s-r700 | 1.62* | 0.76* | 0.01* | 0.73 | 2.45* | 2.65* | 19.62* | 0.00 | 1.74* | 0.00 | 70.53 | 5.18 |
| s-r1000 | 1.57* | 0.52* | 0.01* | 0.73 | 2.45* | 2.66* | 19.62* | 0.00 | 2.51* | 0.00 | 70.53 | 5.18 |
| s-r1400 | 1.51* | 0.66* | 0.01* | 0.73 | 2.45* | 2.66* | 19.62* | 0.00 | 3.70* | 0.00 | 70.53 | 5.18 |
| s-po22 | 1.59* | 0.75* | 0.01* | 0.73 | 2.45* | 2.65* | 19.62* | 0.00 | 1.94* | 0.00 | 70.53 | 5.18 |
| s-follower | 1.72* | 0.82* | 0.01* | 0.74 | 2.47* | 2.63* | 19.63* | 0.00 | 2.17* | 0.00 | 64.23 | 5.18 |
| s-turn | 1.61* | 0.84* | 0.01* | 0.73 | 2.45* | 2.44* | 19.62* | 0.00 | 1.79* | 0.00 | 74.63 | 5.18 |
| s-q8 | 1.81* | 1.15* | 0.02* | 0.73 | 1.22* | 2.68* | 19.64* | 0.00 | 1.39* | 0.00 | 70.09 | 4.26 |
| s-g2 | 1.71* | 1.24* | 0.02* | 0.73 | 1.22* | 2.70* | 19.65* | 0.00 | 1.66* | 0.00 | 62.59 | 3.34 |
| t-lean | 1.18 | 0.68* | 0.00* | 0.74 | 3.72* | 2.10* | 19.35* | 0.00 | 2.45* | 0.00 | 69.31 | 5.18 |
| t | 1.18 | 0.69* | 0.00* | 0.90 | 3.72* | 1.25 | 20.23* | 0.00 | 0.76 | 0.00 | 85.33 | 6.68 |
| t-r1 | 1.17 | 0.69* | 0.00* | 0.90 | 3.72* | 1.25 | 20.23* | 0.00 | 1.26* | 0.00 | 85.33 | 6.68 |
| u | 1.39 | 0.78* | 0.02* | 0.90 | 2.46* | 1.26 | 20.23* | 0.00 | 0.84 | 0.00 | 85.98 | 6.68 |
| u-io25 | 1.37 | 0.74* | 0.00* | 1.00 | 2.46* | 1.09 | 22.12* | 0.00 | 0.77 | 0.00 | 94.88* | 7.43 |
| u-r2 | 1.37 | 0.63* | 0.02* | 0.90 | 2.46* | 1.26 | 20.23* | 0.00 | 0.96 | 0.00 | 85.98 | 6.68 |
| v | 1.28 | 0.55* | 0.01* | 0.13 | 2.46* | 1.00 | 20.97* | 0.00 | 0.67 | 0.00 | 89.67* | 6.98 |
| w | 1.27 | 0.45* | 0.01* | 0.13 | 2.46* | 0.78 | 20.97* | 0.00 | 0.77 | 0.00 | 89.67* | 6.98 |
| w2 | 1.27 | 0.46* | 0.02* | 0.13 | 2.46* | 0.81 | 20.30* | 0.00 | 0.78 | 0.00 | 86.09 | 6.68 |

The limits, in the order of the columns:

- thd: THD of ix1, 20 uApp at f0, code 8
- gain: largest gain deviation of ix1 from f0/10 to 10 f0, code 8
- margin: least margin above saturation, slow_cold, code 15, input peak
- tracking: abs(e1 + e3 - e2), code 8
- share: CCCII2 Y conductance times Rx2/g2, code 8
- lag: phase lag of each output path at f0, code 8
- spread: Iq/IO of either conveyor about its mean over the corners
- rest: corner and code points with a second rest point or no recovery
- peak: response of ix1 up to 1 GHz, codes 0, 8, 15, Rz at 1 and 1.3 times
- ripple: ripple of ix1 in the last us of a rail release, codes 0, 8, 15
- conveyors: supply of both conveyors at flat bias, fast_hot, code 15
- branches: supply of their bias branches at flat bias, fast_hot, code 15

### Gain of ix1 between f0/10 and 10 f0 (dB; bench ac_CODE)

Loss is the least gain below f0, negated; peak the greatest gain above it. f0 is the measured 90 degree crossing.

| variant | corner | f0, code 8 (MHz) | code 0 loss | code 0 peak | code 8 loss | code 8 peak | code 15 loss | code 15 peak |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| z | tt | 1.786 | 0.43 | 0.63 | 0.54 | 0.84 | 0.66 | 0.98 |
| z | slow_cold | 1.435 | 0.89 | 0.50 | 1.66 | 0.69 | 3.62 | 0.72 |
| z | fast_hot | 2.452 | 0.24 | 0.70 | 0.35 | 1.05 | 0.41 | 1.20 |
| z-rz700 | tt | 1.786 | 0.44 | 0.38 | 0.55 | 0.14 | 0.67 | -0.04 |
| z-rz700 | slow_cold | 1.430 | 0.89 | 0.28 | 1.67 | 0.04 | 3.63 | -0.22 |
| z-rz700 | fast_hot | 2.454 | 0.24 | 0.34 | 0.36 | 0.24 | 0.42 | 0.11 |
| z-rz700-ideal | tt | 1.838 | 0.02 | 0.34 | 0.01 | 0.12 | 0.09 | 0.02 |
| z-rz700-ideal | slow_cold | 1.602 | 0.16 | 0.24 | 0.02 | 0.02 | 0.12 | -0.11 |
| z-rz700-ideal | fast_hot | 2.401 | 0.02 | 0.28 | 0.02 | 0.21 | 0.07 | 0.15 |
| z-q4 | tt | 1.830 | 0.10 | 1.07 | 0.11 | 1.30 | 0.12 | 1.51 |
| z-q4 | slow_cold | 1.457 | 0.18 | 0.81 | 0.17 | 1.06 | 0.20 | 1.26 |
| z-q4 | fast_hot | 2.622 | 0.06 | 1.37 | 0.08 | 1.75 | 0.08 | 1.95 |
| z-po | tt | 1.785 | 0.44 | 0.37 | 0.55 | 0.14 | 0.67 | -0.04 |
| z-po | slow_cold | 1.430 | 0.89 | 0.26 | 1.67 | -0.03 | 3.63 | -0.32 |
| z-po | fast_hot | 2.453 | 0.24 | 0.37 | 0.36 | 0.31 | 0.42 | 0.21 |
| z-turn | tt | 1.786 | 0.43 | 0.65 | 0.54 | 0.87 | 0.66 | 1.01 |
| z-turn | slow_cold | 1.435 | 0.88 | 0.52 | 1.66 | 0.72 | 3.62 | 0.75 |
| z-turn | fast_hot | 2.452 | 0.24 | 0.73 | 0.35 | 1.08 | 0.40 | 1.24 |
| z-long | tt | 1.791 | 0.17 | 0.67 | 0.19 | 0.94 | 0.24 | 1.16 |
| z-long | slow_cold | 1.396 | 0.47 | 0.56 | 1.03 | 0.87 | 2.84 | 0.97 |
| z-long | fast_hot | 2.380 | 0.09 | 0.76 | 0.11 | 1.12 | 0.12 | 1.31 |
| y-q4n | tt | 1.828 | 0.11 | 0.95 | 0.14 | 1.18 | 0.16 | 1.37 |
| y-q4n | slow_cold | 1.457 | 0.22 | 0.74 | 0.36 | 0.98 | 0.78 | 1.12 |
| y-q4n | fast_hot | 2.517 | 0.07 | 1.04 | 0.10 | 1.49 | 0.11 | 1.67 |
| y-q4n-long | tt | 1.837 | 0.08 | 0.94 | 0.09 | 1.18 | 0.11 | 1.39 |
| y-q4n-long | slow_cold | 1.475 | 0.17 | 0.73 | 0.43 | 1.00 | 1.19 | 1.13 |
| y-q4n-long | fast_hot | 2.472 | 0.05 | 1.02 | 0.06 | 1.48 | 0.06 | 1.66 |
| y-rz | tt | 1.829 | 0.12 | 0.70 | 0.15 | 0.46 | 0.17 | 0.40 |
| y-rz | slow_cold | 1.457 | 0.22 | 0.50 | 0.37 | 0.28 | 0.79 | 0.17 |
| y-rz | fast_hot | 2.519 | 0.08 | 0.71 | 0.10 | 0.73 | 0.12 | 0.65 |
| y-cc2 | tt | 1.839 | 0.12 | 0.84 | 0.15 | 0.68 | 0.17 | 0.76 |
| y-cc2 | slow_cold | 1.464 | 0.22 | 0.61 | 0.36 | 0.47 | 0.79 | 0.42 |
| y-cc2 | fast_hot | 2.535 | 0.08 | 0.88 | 0.10 | 0.96 | 0.12 | 1.10 |
| y-cc4 | tt | 1.859 | 0.11 | 1.11 | 0.14 | 1.09 | 0.16 | 1.36 |
| y-cc4 | slow_cold | 1.477 | 0.22 | 0.83 | 0.36 | 0.82 | 0.78 | 0.92 |
| y-cc4 | fast_hot | 2.567 | 0.07 | 1.21 | 0.10 | 1.44 | 0.11 | 1.68 |
| y-cc8 | tt | 1.897 | 0.11 | 1.61 | 0.13 | 1.81 | 0.15 | 2.01 |
| y-cc8 | slow_cold | 1.503 | 0.22 | 1.24 | 0.35 | 1.37 | 0.77 | 1.44 |
| y-cc8 | fast_hot | 2.624 | 0.07 | 1.79 | 0.09 | 2.29 | 0.10 | 2.52 |
| y-rc2 | tt | 1.839 | 0.12 | 0.84 | 0.15 | 0.67 | 0.17 | 0.74 |
| y-rc2 | slow_cold | 1.464 | 0.22 | 0.61 | 0.36 | 0.47 | 0.79 | 0.42 |
| y-rc2 | fast_hot | 2.535 | 0.08 | 0.88 | 0.10 | 0.96 | 0.12 | 1.06 |
| y-rc4 | tt | 1.859 | 0.11 | 1.11 | 0.14 | 1.08 | 0.16 | 1.25 |
| y-rc4 | slow_cold | 1.477 | 0.22 | 0.83 | 0.36 | 0.80 | 0.78 | 0.87 |
| y-rc4 | fast_hot | 2.566 | 0.07 | 1.21 | 0.10 | 1.42 | 0.11 | 1.53 |
| y-bypass | tt | 1.828 | 0.12 | 0.77 | 0.15 | 0.67 | 0.17 | 0.68 |
| y-bypass | slow_cold | 1.455 | 0.22 | 0.56 | 0.36 | 0.47 | 0.79 | 0.46 |
| y-bypass | fast_hot | 2.521 | 0.08 | 0.80 | 0.10 | 0.94 | 0.12 | 0.91 |
| m-pm | tt | 1.836 | 0.10 | 0.74 | 0.14 | 0.54 | 0.16 | 0.52 |
| m-pm | slow_cold | 1.463 | 0.22 | 0.50 | 0.36 | 0.30 | 0.77 | 0.20 |
| m-pm | fast_hot | 2.539 | -0.08 | 0.85 | -0.04 | 1.02 | -0.02 | 0.99 |
| m-nm | tt | 1.819 | 0.10 | 0.69 | 0.14 | 0.49 | 0.17 | 0.45 |
| m-nm | slow_cold | 1.444 | 0.24 | 0.47 | 0.37 | 0.26 | 0.75 | 0.14 |
| m-nm | fast_hot | 2.532 | -0.09 | 0.83 | -0.05 | 0.98 | -0.03 | 0.93 |
| m-p25 | tt | 1.914 | 0.09 | 0.89 | 0.13 | 0.72 | 0.15 | 0.67 |
| m-p25 | slow_cold | 1.608 | 0.23 | 0.63 | 0.50 | 0.37 | 1.26 | 0.27 |
| m-p25 | fast_hot | 2.216 | -0.10 | 1.32 | -0.09 | 1.47 | -0.09 | 1.59 |
| m-p35 | tt | 1.915 | 0.10 | 1.00 | 0.14 | 0.88 | 0.17 | 0.82 |
| m-p35 | slow_cold | 1.457 | 0.29 | 0.74 | 1.44 | 0.34 | 3.91 | 0.08 |
| m-p35 | fast_hot | 2.146 | -0.09 | 1.43 | -0.09 | 1.65 | -0.09 | 1.82 |
| m-n05 | tt | 1.911 | 0.10 | 0.91 | 0.14 | 0.78 | 0.17 | 0.71 |
| m-n05 | slow_cold | 1.541 | 0.25 | 0.66 | 0.84 | 0.43 | 2.27 | 0.32 |
| m-n05 | fast_hot | 2.224 | -0.09 | 1.34 | -0.08 | 1.51 | -0.08 | 1.64 |
| m-n1 | tt | 1.915 | 0.09 | 0.88 | 0.12 | 0.70 | 0.14 | 0.68 |
| m-n1 | slow_cold | 1.626 | 0.22 | 0.62 | 0.40 | 0.34 | 0.88 | 0.25 |
| m-n1 | fast_hot | 2.211 | -0.10 | 1.31 | -0.10 | 1.46 | -0.10 | 1.57 |
| m-n15 | tt | 1.918 | 0.09 | 0.88 | 0.11 | 0.68 | 0.13 | 0.70 |
| m-n15 | slow_cold | 1.650 | 0.21 | 0.62 | 0.33 | 0.31 | 0.61 | 0.25 |
| m-n15 | fast_hot | 2.203 | -0.11 | 1.32 | -0.11 | 1.45 | -0.11 | 1.56 |
| m-pm05 | tt | 1.907 | 0.11 | 0.86 | 0.14 | 0.66 | 0.16 | 0.60 |
| m-pm05 | slow_cold | 1.618 | 0.22 | 0.63 | 0.41 | 0.37 | 0.90 | 0.29 |
| m-pm05 | fast_hot | 2.196 | 0.09 | 1.17 | 0.10 | 1.09 | 0.11 | 1.06 |
| m-p20 | tt | 1.906 | 0.11 | 0.79 | 0.14 | 0.58 | 0.15 | 0.55 |
| m-p20 | slow_cold | 1.647 | 0.21 | 0.58 | 0.32 | 0.32 | 0.63 | 0.25 |
| m-p20 | fast_hot | 2.173 | 0.09 | 1.07 | 0.11 | 0.97 | 0.11 | 0.93 |
| m-m4 | tt | 1.932 | 0.12 | 0.54 | 0.15 | 0.39 | 0.17 | 0.40 |
| m-m4 | slow_cold | 1.672 | 0.20 | 0.38 | 0.38 | 0.15 | 0.81 | 0.03 |
| m-m4 | fast_hot | 2.157 | 0.10 | 0.75 | 0.12 | 0.71 | 0.12 | 0.86 |
| m-cc2 | tt | 1.945 | 0.12 | 0.58 | 0.15 | 0.53 | 0.16 | 0.67 |
| m-cc2 | slow_cold | 1.680 | 0.20 | 0.41 | 0.38 | 0.26 | 0.81 | 0.23 |
| m-cc2 | fast_hot | 2.172 | 0.10 | 0.79 | 0.12 | 0.85 | 0.12 | 1.13 |
| m-cc2two | tt | 1.932 | 0.12 | 0.64 | 0.15 | 0.53 | 0.17 | 0.58 |
| m-cc2two | slow_cold | 1.672 | 0.20 | 0.47 | 0.38 | 0.27 | 0.81 | 0.16 |
| m-cc2two | fast_hot | 2.157 | 0.10 | 0.87 | 0.12 | 0.86 | 0.12 | 1.05 |
| m-rc | tt | 1.944 | 0.12 | 0.68 | 0.14 | 0.65 | 0.16 | 0.81 |
| m-rc | slow_cold | 1.680 | 0.20 | 0.50 | 0.38 | 0.37 | 0.81 | 0.36 |
| m-rc | fast_hot | 2.172 | 0.10 | 0.91 | 0.12 | 0.97 | 0.12 | 1.23 |
| b-replicas | tt | 1.936 | 0.12 | 0.54 | 0.14 | 0.43 | 0.16 | 0.45 |
| b-replicas | slow_cold | 1.671 | 0.20 | 0.38 | 0.38 | 0.17 | 0.82 | 0.06 |
| b-replicas | fast_hot | 2.164 | 0.09 | 0.79 | 0.11 | 0.84 | 0.11 | 1.05 |
| b-cascode | tt | 1.932 | 0.12 | 0.53 | 0.15 | 0.38 | 0.17 | 0.36 |
| b-cascode | slow_cold | 1.669 | 0.20 | 0.37 | 0.38 | 0.14 | 0.82 | 0.01 |
| b-cascode | fast_hot | 2.153 | 0.11 | 0.75 | 0.12 | 0.71 | 0.13 | 0.82 |
| b-zp1 | tt | 1.933 | 0.26 | 0.53 | 0.38 | 0.38 | 0.49 | 0.36 |
| b-zp1 | slow_cold | 1.669 | 0.31 | 0.37 | 0.54 | 0.13 | 1.02 | 0.01 |
| b-zp1 | fast_hot | 2.152 | 0.39 | 0.74 | 0.68 | 0.71 | 1.00 | 0.81 |
| b-zp2-8 | tt | 1.942 | 0.17 | 0.54 | 0.20 | 0.43 | 0.22 | 0.45 |
| b-zp2-8 | slow_cold | 1.676 | 0.24 | 0.38 | 0.42 | 0.18 | 0.86 | 0.08 |
| b-zp2-8 | fast_hot | 2.166 | 0.17 | 0.76 | 0.19 | 0.75 | 0.20 | 0.90 |
| b-zp2-12 | tt | 1.950 | 0.20 | 0.55 | 0.23 | 0.47 | 0.25 | 0.53 |
| b-zp2-12 | slow_cold | 1.682 | 0.26 | 0.39 | 0.44 | 0.22 | 0.88 | 0.16 |
| b-zp2-12 | fast_hot | 2.175 | 0.21 | 0.77 | 0.23 | 0.79 | 0.24 | 0.96 |
| s | tt | 1.950 | 0.20 | 0.56 | 0.23 | 0.49 | 0.25 | 0.57 |
| s | slow_cold | 1.681 | 0.25 | 0.40 | 0.43 | 0.24 | 0.87 | 0.19 |
| s | fast_hot | 2.175 | 0.21 | 0.77 | 0.23 | 0.82 | 0.24 | 1.02 |
| s-zp2-8 | tt | 1.942 | 0.17 | 0.54 | 0.20 | 0.44 | 0.22 | 0.49 |
| s-zp2-8 | slow_cold | 1.675 | 0.22 | 0.39 | 0.40 | 0.20 | 0.84 | 0.11 |
| s-zp2-8 | fast_hot | 2.166 | 0.17 | 0.76 | 0.19 | 0.78 | 0.20 | 0.95 |
| s-r500 | tt | 1.949 | 0.20 | 0.63 | 0.23 | 0.67 | 0.25 | 0.81 |
| s-r500 | slow_cold | 1.680 | 0.25 | 0.50 | 0.43 | 0.51 | 0.86 | 0.55 |
| s-r500 | fast_hot | 2.174 | 0.21 | 0.82 | 0.23 | 0.92 | 0.24 | 1.13 |
| s-r700 | tt | 1.950 | 0.20 | 0.55 | 0.23 | 0.48 | 0.25 | 0.56 |
| s-r700 | slow_cold | 1.681 | 0.25 | 0.42 | 0.43 | 0.30 | 0.86 | 0.28 |
| s-r700 | fast_hot | 2.176 | 0.21 | 0.74 | 0.23 | 0.76 | 0.24 | 0.96 |
| s-r1000 | tt | 1.953 | 0.20 | 0.44 | 0.23 | 0.19 | 0.37 | 0.19 |
| s-r1000 | slow_cold | 1.682 | 0.25 | 0.31 | 0.43 | -0.00 | 0.87 | -0.14 |
| s-r1000 | fast_hot | 2.178 | 0.21 | 0.63 | 0.23 | 0.52 | 0.25 | 0.69 |
| s-r1400 | tt | 1.957 | 0.20 | 0.30 | 0.42 | -0.20 | 0.79 | -0.31 |
| s-r1400 | slow_cold | 1.686 | 0.25 | 0.17 | 0.57 | -0.41 | 1.11 | -0.68 |
| s-r1400 | fast_hot | 2.184 | 0.21 | 0.48 | 0.28 | 0.20 | 0.62 | 0.33 |
| s-po22 | tt | 1.950 | 0.20 | 0.52 | 0.23 | 0.40 | 0.25 | 0.46 |
| s-po22 | slow_cold | 1.681 | 0.25 | 0.36 | 0.43 | 0.14 | 0.87 | 0.05 |
| s-po22 | fast_hot | 2.175 | 0.21 | 0.74 | 0.23 | 0.75 | 0.24 | 0.95 |
| s-follower | tt | 1.947 | 0.20 | 0.57 | 0.23 | 0.50 | 0.25 | 0.60 |
| s-follower | slow_cold | 1.676 | 0.25 | 0.41 | 0.43 | 0.25 | 0.87 | 0.21 |
| s-follower | fast_hot | 2.171 | 0.21 | 0.79 | 0.23 | 0.82 | 0.24 | 1.06 |
| s-turn | tt | 1.952 | 0.20 | 0.56 | 0.23 | 0.51 | 0.25 | 0.61 |
| s-turn | slow_cold | 1.682 | 0.25 | 0.40 | 0.43 | 0.26 | 0.86 | 0.22 |
| s-turn | fast_hot | 2.178 | 0.21 | 0.78 | 0.23 | 0.84 | 0.24 | 1.06 |
| s-q8 | tt | 1.960 | 0.14 | 0.86 | 0.15 | 0.77 | 0.16 | 0.93 |
| s-q8 | slow_cold | 1.689 | 0.14 | 0.64 | 0.21 | 0.53 | 0.39 | 0.56 |
| s-q8 | fast_hot | 2.200 | 0.16 | 1.18 | 0.17 | 1.15 | 0.17 | 1.26 |
| s-g2 | tt | 1.968 | 0.14 | 0.84 | 0.15 | 0.91 | 0.16 | 1.14 |
| s-g2 | slow_cold | 1.697 | 0.14 | 0.64 | 0.21 | 0.61 | 0.39 | 0.68 |
| s-g2 | fast_hot | 2.210 | 0.16 | 1.12 | 0.17 | 1.24 | 0.17 | 1.52 |
| t-lean | tt | 1.946 | 0.21 | 0.29 | 0.24 | 0.04 | 0.32 | -0.09 |
| t-lean | slow_cold | 1.646 | 0.30 | 0.17 | 0.68 | -0.16 | 1.65 | -0.36 |
| t-lean | fast_hot | 2.128 | 0.22 | 0.46 | 0.24 | 0.34 | 0.25 | 0.34 |
| t | tt | 1.929 | 0.22 | 0.42 | 0.25 | 0.44 | 0.27 | 0.47 |
| t | slow_cold | 1.636 | 0.31 | 0.33 | 0.69 | 0.32 | 1.66 | 0.28 |
| t | fast_hot | 2.111 | 0.25 | 0.57 | 0.26 | 0.63 | 0.27 | 0.69 |
| t-r1 | tt | 1.930 | 0.22 | 0.35 | 0.25 | 0.21 | 0.28 | 0.12 |
| t-r1 | slow_cold | 1.636 | 0.31 | 0.25 | 0.69 | 0.07 | 1.66 | -0.06 |
| t-r1 | fast_hot | 2.111 | 0.25 | 0.50 | 0.26 | 0.43 | 0.28 | 0.40 |
| u | tt | 1.917 | 0.21 | 0.56 | 0.24 | 0.57 | 0.26 | 0.60 |
| u | slow_cold | 1.659 | 0.30 | 0.44 | 0.47 | 0.44 | 0.90 | 0.44 |
| u | fast_hot | 2.139 | 0.24 | 0.74 | 0.25 | 0.78 | 0.27 | 0.84 |
| u-io25 | tt | 1.915 | 0.22 | 0.55 | 0.25 | 0.54 | 0.27 | 0.54 |
| u-io25 | slow_cold | 1.658 | 0.30 | 0.44 | 0.48 | 0.42 | 0.91 | 0.39 |
| u-io25 | fast_hot | 2.137 | 0.26 | 0.72 | 0.27 | 0.74 | 0.28 | 0.77 |
| u-r2 | tt | 1.917 | 0.21 | 0.51 | 0.24 | 0.40 | 0.26 | 0.35 |
| u-r2 | slow_cold | 1.659 | 0.30 | 0.38 | 0.47 | 0.26 | 0.90 | 0.17 |
| u-r2 | fast_hot | 2.139 | 0.24 | 0.68 | 0.26 | 0.63 | 0.27 | 0.63 |
| v | tt | 1.901 | 0.14 | 0.48 | 0.16 | 0.32 | 0.18 | 0.22 |
| v | slow_cold | 1.648 | 0.25 | 0.36 | 0.42 | 0.18 | 0.85 | 0.06 |
| v | fast_hot | 2.113 | 0.12 | 0.67 | 0.13 | 0.55 | 0.13 | 0.50 |
| w | tt | 1.897 | 0.14 | 0.42 | 0.16 | 0.22 | 0.18 | 0.10 |
| w | slow_cold | 1.646 | 0.25 | 0.31 | 0.42 | 0.10 | 0.85 | -0.04 |
| w | fast_hot | 2.108 | 0.12 | 0.59 | 0.13 | 0.45 | 0.13 | 0.36 |
| w2 | tt | 1.898 | 0.14 | 0.42 | 0.16 | 0.23 | 0.18 | 0.11 |
| w2 | slow_cold | 1.646 | 0.25 | 0.31 | 0.42 | 0.11 | 0.85 | -0.03 |
| w2 | fast_hot | 2.109 | 0.12 | 0.60 | 0.12 | 0.46 | 0.13 | 0.37 |

### Response of ix1 up to 1 GHz and ripple after a rail release (bench ac_CODE, ac13_CODE, recover_START_CODE, recover13_START_CODE)

The largest response is given in dB at MHz, with Rz as drawn and, where there is an Rz, at 1.3 times. The ripple is the worst peak-to-peak of ix1 in the last microsecond over codes 0, 8 and 15 and both rails (nA).

| variant | corner | code 0 | code 8 | code 15 | code 0, 1.3 Rz | code 8, 1.3 Rz | code 15, 1.3 Rz | ripple | ripple, 1.3 Rz |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| z | tt | 0.63 at 4 | 0.84 at 13 | 1.11 at 93 | none | none | none | 0.0 | none |
| z | slow_cold | 0.50 at 5 | 0.69 at 14 | 0.85 at 116 | none | none | none | 0.0 | none |
| z | fast_hot | 0.75 at 29 | 1.05 at 15 | 1.26 at 86 | none | none | none | 0.0 | none |
| z-rz700 | tt | 0.47 at 31 | 3.36 at 89 | 8.98 at 103 | 0.51 at 32 | 4.58 at 89 | 14.61 at 102 | 0.0 | 0.0 |
| z-rz700 | slow_cold | 0.38 at 31 | 5.00 at 95 | 20.76 at 122 | 0.42 at 32 | 6.95 at 94 | 22.23 at 121 | 0.0 | 490.8 |
| z-rz700 | fast_hot | 0.79 at 37 | 2.91 at 89 | 5.57 at 102 | 0.86 at 38 | 3.85 at 90 | 7.91 at 102 | 0.0 | 0.0 |
| z-rz700-ideal | tt | 0.51 at 34 | 3.02 at 74 | 4.82 at 75 | 0.57 at 35 | 4.03 at 74 | 6.71 at 75 | 0.0 | 0.0 |
| z-rz700-ideal | slow_cold | 0.45 at 36 | 4.82 at 71 | 9.58 at 72 | 0.52 at 37 | 6.81 at 71 | 16.70 at 72 | 0.0 | 0.0 |
| z-rz700-ideal | fast_hot | 0.81 at 38 | 2.55 at 80 | 3.45 at 83 | 0.89 at 39 | 3.33 at 80 | 4.56 at 84 | 0.0 | 0.0 |
| z-q4 | tt | 1.07 at 3 | 1.30 at 8 | 1.51 at 13 | none | none | none | 0.0 | none |
| z-q4 | slow_cold | 0.81 at 2 | 1.06 at 8 | 1.26 at 12 | none | none | none | 0.0 | none |
| z-q4 | fast_hot | 1.37 at 4 | 1.75 at 9 | 1.95 at 14 | none | none | none | 0.0 | none |
| z-po | tt | 0.47 at 31 | 3.39 at 89 | 9.07 at 103 | 0.51 at 33 | 4.61 at 89 | 14.83 at 102 | 0.0 | 0.0 |
| z-po | slow_cold | 0.39 at 31 | 5.69 at 94 | 25.65 at 122 | 0.44 at 33 | 7.91 at 94 | 17.35 at 121 | 0.0 | 903.4 |
| z-po | fast_hot | 0.77 at 36 | 2.64 at 89 | 4.95 at 102 | 0.83 at 37 | 3.46 at 89 | 6.89 at 102 | 0.0 | 0.0 |
| z-turn | tt | 0.65 at 4 | 0.87 at 13 | 1.09 at 92 | none | none | none | 0.0 | none |
| z-turn | slow_cold | 0.52 at 4 | 0.72 at 14 | 0.75 at 20 | none | none | none | 0.0 | none |
| z-turn | fast_hot | 0.84 at 28 | 1.08 at 15 | 1.27 at 84 | none | none | none | 0.0 | none |
| z-long | tt | 0.67 at 4 | 0.94 at 12 | 1.19 at 65 | none | none | none | 0.0 | none |
| z-long | slow_cold | 0.56 at 4 | 0.87 at 11 | 0.97 at 17 | none | none | none | 0.0 | none |
| z-long | fast_hot | 0.78 at 26 | 1.12 at 14 | 1.31 at 22 | none | none | none | 0.0 | none |
| y-q4n | tt | 0.95 at 3 | 1.18 at 8 | 1.37 at 12 | none | none | none | 0.0 | none |
| y-q4n | slow_cold | 0.74 at 2 | 0.98 at 8 | 1.12 at 12 | none | none | none | 0.0 | none |
| y-q4n | fast_hot | 1.04 at 5 | 1.49 at 9 | 1.67 at 13 | none | none | none | 0.0 | none |
| y-q4n-long | tt | 0.94 at 2 | 1.18 at 8 | 1.39 at 12 | none | none | none | 0.0 | none |
| y-q4n-long | slow_cold | 0.73 at 2 | 1.00 at 8 | 1.13 at 13 | none | none | none | 0.0 | none |
| y-q4n-long | fast_hot | 1.02 at 5 | 1.48 at 9 | 1.67 at 13 | none | none | none | 0.0 | none |
| y-rz | tt | 0.70 at 2 | 2.17 at 76 | 4.14 at 82 | 0.63 at 2 | 2.91 at 77 | 5.77 at 82 | 0.0 | 0.0 |
| y-rz | slow_cold | 0.50 at 2 | 3.27 at 76 | 8.17 at 85 | 0.43 at 2 | 4.55 at 76 | 13.02 at 85 | 0.0 | 0.0 |
| y-rz | fast_hot | 0.71 at 5 | 1.75 at 79 | 2.81 at 86 | 0.72 at 33 | 2.24 at 79 | 3.69 at 87 | 0.0 | 0.0 |
| y-cc2 | tt | 0.84 at 3 | 1.09 at 54 | 1.83 at 62 | 0.76 at 3 | 1.33 at 56 | 2.30 at 63 | 0.0 | 0.0 |
| y-cc2 | slow_cold | 0.61 at 3 | 1.06 at 55 | 1.91 at 65 | 0.54 at 3 | 1.35 at 56 | 2.49 at 65 | 0.0 | 0.0 |
| y-cc2 | fast_hot | 0.88 at 5 | 1.23 at 56 | 1.83 at 65 | 0.79 at 22 | 1.45 at 58 | 2.22 at 67 | 0.0 | 0.0 |
| y-cc4 | tt | 1.11 at 3 | 1.09 at 13 | 1.44 at 37 | 1.03 at 3 | 1.07 at 31 | 1.60 at 41 | 0.0 | 0.0 |
| y-cc4 | slow_cold | 0.83 at 3 | 0.89 at 28 | 1.30 at 41 | 0.76 at 3 | 0.96 at 33 | 1.53 at 44 | 0.0 | 0.0 |
| y-cc4 | fast_hot | 1.21 at 6 | 1.44 at 11 | 1.68 at 35 | 1.12 at 6 | 1.31 at 31 | 1.77 at 42 | 0.0 | 0.0 |
| y-cc8 | tt | 1.61 at 2 | 1.81 at 7 | 2.02 at 11 | 1.53 at 2 | 1.62 at 8 | 1.78 at 14 | 0.0 | 0.0 |
| y-cc8 | slow_cold | 1.24 at 2 | 1.37 at 7 | 1.44 at 13 | 1.17 at 2 | 1.19 at 9 | 1.33 at 21 | 0.0 | 0.0 |
| y-cc8 | fast_hot | 1.79 at 4 | 2.29 at 8 | 2.52 at 12 | 1.70 at 4 | 2.08 at 9 | 2.26 at 14 | 0.0 | 0.0 |
| y-rc2 | tt | 0.84 at 3 | 0.88 at 52 | 1.41 at 62 | 0.77 at 3 | 1.06 at 55 | 1.75 at 64 | 0.0 | 0.0 |
| y-rc2 | slow_cold | 0.61 at 3 | 0.83 at 53 | 1.39 at 65 | 0.54 at 3 | 1.03 at 56 | 1.77 at 66 | 0.0 | 0.0 |
| y-rc2 | fast_hot | 0.88 at 5 | 1.03 at 53 | 1.47 at 64 | 0.78 at 6 | 1.19 at 57 | 1.75 at 67 | 0.0 | 0.0 |
| y-rc4 | tt | 1.11 at 3 | 1.08 at 11 | 1.26 at 33 | 1.03 at 3 | 0.96 at 27 | 1.34 at 40 | 0.0 | 0.0 |
| y-rc4 | slow_cold | 0.83 at 3 | 0.81 at 22 | 1.08 at 40 | 0.76 at 3 | 0.84 at 32 | 1.25 at 44 | 0.0 | 0.0 |
| y-rc4 | fast_hot | 1.21 at 5 | 1.42 at 11 | 1.53 at 27 | 1.11 at 6 | 1.22 at 15 | 1.52 at 40 | 0.0 | 0.0 |
| y-bypass | tt | 0.77 at 2 | 1.56 at 74 | 2.91 at 80 | 0.72 at 2 | 1.94 at 74 | 3.67 at 80 | 0.0 | 0.0 |
| y-bypass | slow_cold | 0.56 at 2 | 2.02 at 75 | 4.43 at 84 | 0.51 at 2 | 2.51 at 75 | 5.51 at 84 | 0.0 | 0.0 |
| y-bypass | fast_hot | 0.80 at 5 | 1.40 at 75 | 2.21 at 83 | 0.73 at 5 | 1.70 at 76 | 2.73 at 84 | 0.0 | 0.0 |
| m-pm | tt | 0.74 at 2 | 0.61 at 63 | 0.99 at 78 | 0.66 at 2 | 0.74 at 69 | 1.24 at 82 | 0.0 | 0.0 |
| m-pm | slow_cold | 0.50 at 2 | 0.65 at 74 | 1.16 at 90 | 0.43 at 2 | 0.86 at 77 | 1.55 at 91 | 0.0 | 0.0 |
| m-pm | fast_hot | 0.85 at 4 | 1.02 at 9 | 0.99 at 17 | 0.75 at 5 | 0.80 at 9 | 1.01 at 66 | 0.0 | 0.0 |
| m-nm | tt | 0.69 at 3 | 0.56 at 62 | 0.90 at 79 | 0.62 at 2 | 0.68 at 68 | 1.13 at 83 | 0.0 | 0.0 |
| m-nm | slow_cold | 0.47 at 3 | 0.65 at 74 | 1.21 at 89 | 0.40 at 3 | 0.85 at 76 | 1.62 at 91 | 0.0 | 0.0 |
| m-nm | fast_hot | 0.83 at 4 | 0.98 at 9 | 0.93 at 16 | 0.73 at 4 | 0.76 at 9 | 0.86 at 66 | 0.0 | 0.0 |
| m-p25 | tt | 0.89 at 2 | 0.72 at 7 | 0.94 at 72 | 0.81 at 2 | 0.72 at 66 | 1.17 at 76 | 0.0 | 0.0 |
| m-p25 | slow_cold | 0.63 at 2 | 0.68 at 81 | 1.10 at 91 | 0.55 at 2 | 0.91 at 83 | 1.48 at 92 | 0.0 | 0.0 |
| m-p25 | fast_hot | 1.32 at 2 | 1.47 at 6 | 1.59 at 10 | 1.25 at 2 | 1.26 at 6 | 1.28 at 11 | 0.0 | 0.0 |
| m-p35 | tt | 1.00 at 2 | 0.88 at 6 | 0.87 at 68 | 0.93 at 2 | 0.68 at 65 | 1.08 at 73 | 0.0 | 0.0 |
| m-p35 | slow_cold | 0.74 at 2 | 0.62 at 73 | 0.66 at 64 | 0.65 at 2 | 0.83 at 75 | 0.82 at 66 | 0.0 | 0.0 |
| m-p35 | fast_hot | 1.43 at 2 | 1.65 at 6 | 1.82 at 9 | 1.36 at 2 | 1.44 at 6 | 1.51 at 9 | 0.0 | 0.0 |
| m-n05 | tt | 0.91 at 2 | 0.78 at 7 | 0.84 at 70 | 0.84 at 2 | 0.65 at 67 | 1.05 at 76 | 0.0 | 0.0 |
| m-n05 | slow_cold | 0.66 at 2 | 0.54 at 80 | 0.70 at 96 | 0.57 at 2 | 0.73 at 83 | 0.96 at 98 | 0.0 | 0.0 |
| m-n05 | fast_hot | 1.34 at 2 | 1.51 at 6 | 1.64 at 9 | 1.27 at 2 | 1.31 at 6 | 1.34 at 10 | 0.0 | 0.0 |
| m-n1 | tt | 0.88 at 2 | 0.70 at 7 | 1.00 at 71 | 0.80 at 2 | 0.75 at 65 | 1.25 at 75 | 0.0 | 0.0 |
| m-n1 | slow_cold | 0.62 at 2 | 0.74 at 79 | 1.27 at 87 | 0.54 at 2 | 0.98 at 81 | 1.69 at 88 | 0.0 | 0.0 |
| m-n1 | fast_hot | 1.31 at 2 | 1.46 at 6 | 1.57 at 10 | 1.24 at 2 | 1.24 at 7 | 1.25 at 11 | 0.0 | 0.0 |
| m-n15 | tt | 0.88 at 2 | 0.68 at 8 | 1.08 at 69 | 0.80 at 2 | 0.80 at 62 | 1.36 at 73 | 0.0 | 0.0 |
| m-n15 | slow_cold | 0.62 at 2 | 0.80 at 76 | 1.43 at 82 | 0.54 at 2 | 1.05 at 78 | 1.89 at 83 | 0.0 | 0.0 |
| m-n15 | fast_hot | 1.32 at 2 | 1.45 at 6 | 1.56 at 10 | 1.24 at 2 | 1.22 at 7 | 1.23 at 12 | 0.0 | 0.0 |
| m-pm05 | tt | 0.86 at 2 | 0.95 at 74 | 1.74 at 81 | 0.78 at 2 | 1.24 at 75 | 2.29 at 82 | 0.0 | 0.0 |
| m-pm05 | slow_cold | 0.63 at 2 | 1.12 at 79 | 1.98 at 84 | 0.55 at 2 | 1.49 at 80 | 2.67 at 84 | 0.0 | 0.0 |
| m-pm05 | fast_hot | 1.17 at 2 | 1.09 at 7 | 1.27 at 68 | 1.10 at 2 | 0.92 at 62 | 1.58 at 71 | 0.0 | 0.0 |
| m-p20 | tt | 0.79 at 2 | 1.00 at 75 | 1.85 at 83 | 0.72 at 2 | 1.29 at 77 | 2.44 at 84 | 0.0 | 0.0 |
| m-p20 | slow_cold | 0.58 at 2 | 1.17 at 81 | 2.19 at 89 | 0.50 at 2 | 1.56 at 82 | 2.97 at 89 | 0.0 | 0.0 |
| m-p20 | fast_hot | 1.07 at 2 | 0.97 at 8 | 1.33 at 72 | 1.00 at 2 | 0.95 at 65 | 1.66 at 75 | 0.0 | 0.0 |
| m-m4 | tt | 0.54 at 3 | 1.17 at 74 | 2.29 at 82 | 0.46 at 4 | 1.52 at 76 | 3.05 at 83 | 0.0 | 0.0 |
| m-m4 | slow_cold | 0.38 at 4 | 1.41 at 79 | 2.73 at 85 | 0.33 at 33 | 1.87 at 80 | 3.72 at 86 | 0.0 | 0.0 |
| m-m4 | fast_hot | 0.75 at 4 | 0.93 at 59 | 1.62 at 72 | 0.68 at 4 | 1.12 at 64 | 2.02 at 74 | 0.0 | 0.0 |
| m-cc2 | tt | 0.58 at 3 | 0.98 at 57 | 1.61 at 64 | 0.50 at 4 | 1.19 at 60 | 2.01 at 66 | 0.0 | 0.0 |
| m-cc2 | slow_cold | 0.41 at 4 | 1.02 at 61 | 1.65 at 67 | 0.35 at 31 | 1.29 at 63 | 2.12 at 68 | 0.0 | 0.0 |
| m-cc2 | fast_hot | 0.79 at 4 | 0.93 at 43 | 1.42 at 54 | 0.72 at 4 | 1.04 at 50 | 1.65 at 59 | 0.0 | 0.0 |
| m-cc2two | tt | 0.64 at 4 | 0.95 at 63 | 1.97 at 78 | 0.57 at 4 | 1.19 at 67 | 2.58 at 79 | 0.0 | 0.0 |
| m-cc2two | slow_cold | 0.47 at 4 | 1.06 at 72 | 2.30 at 82 | 0.38 at 4 | 1.39 at 75 | 3.10 at 83 | 0.0 | 0.0 |
| m-cc2two | fast_hot | 0.87 at 4 | 0.92 at 41 | 1.49 at 64 | 0.80 at 4 | 1.02 at 51 | 1.82 at 68 | 0.0 | 0.0 |
| m-rc | tt | 0.68 at 4 | 0.85 at 45 | 1.34 at 59 | 0.60 at 4 | 0.97 at 51 | 1.62 at 62 | 0.0 | 0.0 |
| m-rc | slow_cold | 0.50 at 4 | 0.82 at 53 | 1.30 at 64 | 0.41 at 4 | 0.99 at 57 | 1.64 at 66 | 0.0 | 0.0 |
| m-rc | fast_hot | 0.91 at 4 | 0.97 at 24 | 1.31 at 45 | 0.84 at 4 | 0.97 at 39 | 1.46 at 52 | 0.0 | 0.0 |
| b-replicas | tt | 0.54 at 4 | 1.02 at 71 | 2.03 at 80 | 0.46 at 4 | 1.31 at 73 | 2.68 at 81 | 0.0 | 0.0 |
| b-replicas | slow_cold | 0.38 at 4 | 1.23 at 78 | 2.43 at 84 | 0.31 at 30 | 1.64 at 79 | 3.30 at 85 | 0.0 | 0.0 |
| b-replicas | fast_hot | 0.79 at 4 | 0.87 at 37 | 1.35 at 58 | 0.72 at 4 | 0.95 at 50 | 1.60 at 63 | 0.0 | 0.0 |
| b-cascode | tt | 0.53 at 4 | 0.71 at 67 | 1.24 at 85 | 0.45 at 4 | 0.89 at 73 | 1.61 at 89 | 0.0 | 0.0 |
| b-cascode | slow_cold | 0.37 at 4 | 0.70 at 75 | 1.18 at 91 | 0.29 at 30 | 0.91 at 79 | 1.58 at 93 | 0.0 | 0.0 |
| b-cascode | fast_hot | 0.75 at 4 | 0.74 at 39 | 1.12 at 66 | 0.68 at 4 | 0.81 at 57 | 1.34 at 74 | 0.0 | 0.0 |
| b-zp1 | tt | 0.53 at 4 | 0.72 at 67 | 1.24 at 83 | 0.45 at 4 | 0.89 at 72 | 1.61 at 87 | 0.0 | 0.0 |
| b-zp1 | slow_cold | 0.37 at 4 | 0.70 at 74 | 1.19 at 90 | 0.29 at 30 | 0.91 at 79 | 1.58 at 92 | 0.0 | 0.0 |
| b-zp1 | fast_hot | 0.74 at 4 | 0.75 at 40 | 1.12 at 64 | 0.67 at 5 | 0.81 at 56 | 1.33 at 71 | 0.0 | 0.0 |
| b-zp2-8 | tt | 0.54 at 4 | 0.74 at 63 | 1.27 at 80 | 0.46 at 4 | 0.92 at 70 | 1.64 at 84 | 0.0 | 0.0 |
| b-zp2-8 | slow_cold | 0.38 at 4 | 0.73 at 70 | 1.21 at 85 | 0.30 at 5 | 0.93 at 75 | 1.59 at 88 | 0.0 | 0.0 |
| b-zp2-8 | fast_hot | 0.76 at 4 | 0.78 at 37 | 1.16 at 63 | 0.69 at 4 | 0.84 at 54 | 1.39 at 70 | 0.0 | 0.0 |
| b-zp2-12 | tt | 0.55 at 4 | 0.76 at 60 | 1.28 at 76 | 0.48 at 4 | 0.93 at 66 | 1.64 at 80 | 0.0 | 0.0 |
| b-zp2-12 | slow_cold | 0.39 at 4 | 0.74 at 66 | 1.21 at 80 | 0.31 at 5 | 0.94 at 71 | 1.58 at 83 | 0.0 | 0.0 |
| b-zp2-12 | fast_hot | 0.77 at 4 | 0.81 at 34 | 1.20 at 60 | 0.70 at 4 | 0.86 at 52 | 1.41 at 68 | 0.0 | 0.0 |
| s | tt | 0.56 at 4 | 0.83 at 59 | 1.37 at 73 | 0.48 at 4 | 1.00 at 65 | 1.72 at 77 | 0.0 | 0.0 |
| s | slow_cold | 0.40 at 4 | 0.81 at 64 | 1.29 at 76 | 0.33 at 29 | 1.01 at 68 | 1.66 at 79 | 0.0 | 0.0 |
| s | fast_hot | 0.77 at 4 | 0.86 at 38 | 1.28 at 58 | 0.70 at 5 | 0.93 at 51 | 1.49 at 65 | 0.0 | 0.0 |
| s-zp2-8 | tt | 0.54 at 4 | 0.81 at 62 | 1.36 at 76 | 0.47 at 4 | 0.99 at 68 | 1.72 at 80 | 0.0 | 0.0 |
| s-zp2-8 | slow_cold | 0.39 at 4 | 0.80 at 68 | 1.29 at 81 | 0.32 at 30 | 1.01 at 72 | 1.68 at 84 | 0.0 | 0.0 |
| s-zp2-8 | fast_hot | 0.76 at 4 | 0.84 at 41 | 1.25 at 61 | 0.69 at 4 | 0.91 at 53 | 1.47 at 68 | 0.0 | 0.0 |
| s-r500 | tt | 0.63 at 4 | 0.74 at 43 | 1.11 at 64 | 0.57 at 4 | 0.80 at 57 | 1.31 at 72 | 0.0 | 0.0 |
| s-r500 | slow_cold | 0.50 at 4 | 0.64 at 50 | 0.93 at 67 | 0.44 at 4 | 0.72 at 60 | 1.12 at 74 | 0.0 | 0.0 |
| s-r500 | fast_hot | 0.82 at 4 | 0.92 at 22 | 1.20 at 49 | 0.76 at 4 | 0.87 at 41 | 1.30 at 59 | 0.0 | 0.0 |
| s-r700 | tt | 0.55 at 4 | 0.84 at 59 | 1.38 at 73 | 0.47 at 4 | 1.01 at 65 | 1.74 at 77 | 0.0 | 0.0 |
| s-r700 | slow_cold | 0.42 at 4 | 0.76 at 62 | 1.19 at 75 | 0.34 at 5 | 0.93 at 67 | 1.52 at 79 | 0.0 | 0.0 |
| s-r700 | fast_hot | 0.74 at 4 | 0.88 at 45 | 1.36 at 61 | 0.66 at 5 | 0.99 at 54 | 1.62 at 67 | 0.0 | 0.0 |
| s-r1000 | tt | 0.44 at 5 | 1.09 at 66 | 1.91 at 78 | 0.40 at 29 | 1.39 at 69 | 2.51 at 79 | 0.0 | 0.0 |
| s-r1000 | slow_cold | 0.33 at 29 | 1.02 at 68 | 1.67 at 79 | 0.37 at 33 | 1.31 at 71 | 2.22 at 81 | 0.0 | 0.0 |
| s-r1000 | fast_hot | 0.63 at 5 | 1.05 at 56 | 1.76 at 68 | 0.52 at 6 | 1.29 at 60 | 2.24 at 71 | 0.0 | 0.0 |
| s-r1400 | tt | 0.41 at 30 | 1.50 at 69 | 2.72 at 80 | 0.49 at 33 | 1.96 at 71 | 3.70 at 81 | 0.0 | 0.0 |
| s-r1400 | slow_cold | 0.39 at 34 | 1.42 at 72 | 2.41 at 82 | 0.48 at 36 | 1.87 at 73 | 3.27 at 82 | 0.0 | 0.0 |
| s-r1400 | fast_hot | 0.48 at 7 | 1.38 at 61 | 2.42 at 72 | 0.49 at 27 | 1.77 at 63 | 3.22 at 73 | 0.0 | 0.0 |
| s-po22 | tt | 0.52 at 4 | 0.90 at 62 | 1.52 at 75 | 0.43 at 5 | 1.11 at 66 | 1.94 at 78 | 0.0 | 0.0 |
| s-po22 | slow_cold | 0.36 at 5 | 0.89 at 66 | 1.45 at 78 | 0.35 at 31 | 1.14 at 70 | 1.89 at 80 | 0.0 | 0.0 |
| s-po22 | fast_hot | 0.74 at 4 | 0.88 at 46 | 1.37 at 62 | 0.66 at 5 | 0.99 at 55 | 1.64 at 67 | 0.0 | 0.0 |
| s-follower | tt | 0.57 at 4 | 1.05 at 60 | 1.71 at 70 | 0.49 at 4 | 1.29 at 63 | 2.17 at 72 | 0.0 | 0.0 |
| s-follower | slow_cold | 0.41 at 4 | 1.03 at 65 | 1.60 at 74 | 0.41 at 27 | 1.30 at 67 | 2.08 at 76 | 0.0 | 0.0 |
| s-follower | fast_hot | 0.79 at 4 | 1.01 at 48 | 1.54 at 60 | 0.71 at 4 | 1.15 at 53 | 1.84 at 63 | 0.0 | 0.0 |
| s-turn | tt | 0.56 at 4 | 0.85 at 59 | 1.42 at 72 | 0.48 at 4 | 1.03 at 64 | 1.79 at 76 | 0.0 | 0.0 |
| s-turn | slow_cold | 0.40 at 4 | 0.83 at 64 | 1.33 at 76 | 0.33 at 29 | 1.04 at 68 | 1.72 at 79 | 0.0 | 0.0 |
| s-turn | fast_hot | 0.78 at 4 | 0.88 at 38 | 1.32 at 58 | 0.71 at 5 | 0.95 at 51 | 1.54 at 64 | 0.0 | 0.0 |
| s-q8 | tt | 0.86 at 3 | 0.77 at 16 | 1.16 at 59 | 0.79 at 3 | 0.83 at 54 | 1.39 at 66 | 0.0 | 0.0 |
| s-q8 | slow_cold | 0.64 at 3 | 0.68 at 52 | 1.07 at 65 | 0.56 at 3 | 0.82 at 59 | 1.33 at 70 | 0.0 | 0.0 |
| s-q8 | fast_hot | 1.18 at 3 | 1.15 at 11 | 1.26 at 28 | 1.10 at 3 | 0.96 at 14 | 1.29 at 51 | 0.0 | 0.0 |
| s-g2 | tt | 0.84 at 5 | 1.00 at 32 | 1.41 at 49 | 0.77 at 5 | 1.07 at 40 | 1.66 at 54 | 0.0 | 0.0 |
| s-g2 | slow_cold | 0.64 at 5 | 0.88 at 39 | 1.26 at 53 | 0.57 at 7 | 1.02 at 44 | 1.55 at 58 | 0.0 | 0.0 |
| s-g2 | fast_hot | 1.12 at 5 | 1.24 at 19 | 1.52 at 34 | 1.05 at 5 | 1.16 at 27 | 1.58 at 43 | 0.0 | 0.0 |
| t-lean | tt | 0.31 at 15 | 1.06 at 95 | 1.89 at 108 | 0.31 at 39 | 1.33 at 97 | 2.45 at 110 | 0.0 | 0.0 |
| t-lean | slow_cold | 0.28 at 43 | 1.08 at 101 | 1.64 at 108 | 0.32 at 47 | 1.38 at 102 | 2.13 at 110 | 0.0 | 0.0 |
| t-lean | fast_hot | 0.47 at 9 | 0.88 at 77 | 1.48 at 92 | 0.40 at 11 | 1.05 at 81 | 1.84 at 95 | 0.0 | 0.0 |
| t | tt | 0.43 at 8 | 0.47 at 43 | 0.67 at 122 | 0.40 at 8 | 0.46 at 92 | 0.76 at 133 | 0.0 | 0.0 |
| t | slow_cold | 0.34 at 8 | 0.37 at 87 | 0.54 at 136 | 0.31 at 9 | 0.42 at 111 | 0.64 at 143 | 0.0 | 0.0 |
| t | fast_hot | 0.57 at 7 | 0.63 at 28 | 0.73 at 61 | 0.55 at 7 | 0.58 at 33 | 0.72 at 93 | 0.0 | 0.0 |
| t-r1 | tt | 0.36 at 9 | 0.56 at 115 | 1.01 at 142 | 0.31 at 10 | 0.68 at 121 | 1.26 at 145 | 0.0 | 0.0 |
| t-r1 | slow_cold | 0.26 at 11 | 0.55 at 124 | 0.90 at 149 | 0.22 at 16 | 0.69 at 129 | 1.14 at 151 | 0.0 | 0.0 |
| t-r1 | fast_hot | 0.50 at 8 | 0.53 at 76 | 0.85 at 116 | 0.46 at 8 | 0.58 at 95 | 1.01 at 123 | 0.0 | 0.0 |
| u | tt | 0.56 at 4 | 0.57 at 14 | 0.60 at 31 | 0.54 at 4 | 0.50 at 15 | 0.65 at 130 | 0.0 | 0.0 |
| u | slow_cold | 0.44 at 4 | 0.44 at 15 | 0.49 at 127 | 0.42 at 4 | 0.37 at 19 | 0.58 at 140 | 0.0 | 0.0 |
| u | fast_hot | 0.74 at 4 | 0.78 at 14 | 0.84 at 24 | 0.72 at 4 | 0.72 at 14 | 0.75 at 28 | 0.0 | 0.0 |
| u-io25 | tt | 0.55 at 4 | 0.54 at 14 | 0.54 at 30 | 0.53 at 4 | 0.46 at 15 | 0.57 at 145 | 0.0 | 0.0 |
| u-io25 | slow_cold | 0.44 at 4 | 0.42 at 15 | 0.43 at 135 | 0.41 at 4 | 0.34 at 18 | 0.51 at 152 | 0.0 | 0.0 |
| u-io25 | fast_hot | 0.72 at 4 | 0.74 at 14 | 0.77 at 24 | 0.70 at 4 | 0.68 at 14 | 0.69 at 28 | 0.0 | 0.0 |
| u-r2 | tt | 0.51 at 4 | 0.45 at 109 | 0.78 at 138 | 0.46 at 4 | 0.54 at 117 | 0.96 at 142 | 0.0 | 0.0 |
| u-r2 | slow_cold | 0.38 at 4 | 0.44 at 119 | 0.73 at 146 | 0.34 at 4 | 0.54 at 125 | 0.93 at 150 | 0.0 | 0.0 |
| u-r2 | fast_hot | 0.68 at 4 | 0.63 at 16 | 0.69 at 105 | 0.65 at 4 | 0.53 at 19 | 0.80 at 116 | 0.0 | 0.0 |
| v | tt | 0.48 at 4 | 0.35 at 116 | 0.55 at 156 | 0.44 at 4 | 0.41 at 127 | 0.66 at 163 | 0.0 | 0.0 |
| v | slow_cold | 0.36 at 4 | 0.33 at 127 | 0.50 at 163 | 0.32 at 4 | 0.40 at 135 | 0.63 at 170 | 0.0 | 0.0 |
| v | fast_hot | 0.67 at 4 | 0.55 at 15 | 0.51 at 95 | 0.63 at 4 | 0.45 at 18 | 0.56 at 121 | 0.0 | 0.0 |
| w | tt | 0.42 at 4 | 0.38 at 189 | 0.60 at 239 | 0.38 at 4 | 0.47 at 194 | 0.77 at 244 | 0.0 | 0.0 |
| w | slow_cold | 0.31 at 4 | 0.36 at 205 | 0.56 at 260 | 0.26 at 4 | 0.48 at 210 | 0.75 at 265 | 0.0 | 0.0 |
| w | fast_hot | 0.59 at 4 | 0.45 at 14 | 0.44 at 166 | 0.56 at 4 | 0.34 at 16 | 0.53 at 179 | 0.0 | 0.0 |
| w2 | tt | 0.42 at 4 | 0.39 at 184 | 0.61 at 226 | 0.38 at 4 | 0.48 at 189 | 0.78 at 233 | 0.0 | 0.0 |
| w2 | slow_cold | 0.31 at 4 | 0.38 at 202 | 0.57 at 248 | 0.27 at 4 | 0.49 at 207 | 0.77 at 253 | 0.0 | 0.0 |
| w2 | fast_hot | 0.60 at 4 | 0.46 at 14 | 0.46 at 156 | 0.56 at 4 | 0.35 at 16 | 0.54 at 169 | 0.0 | 0.0 |

### Y input conductance of CCCII2 (bench ac_CODE with the probe vsy2, and gy_cccii2_8)

The share is Gcap Rx2/g2 in percent, read in the loop as -Re(iy/ix2)/g2 at 1 kHz. The second figure comes from CCCII2 alone with X held at vcm and Y driven at the loop's operating point: its Gy times Rx2 of bench lone_cccii2_8, over g2.

| variant | corner | code 0 | code 8 | code 15 | Gy alone, code 8 (µS) | Gy Rx2/g2 alone, code 8 |
| --- | --- | --- | --- | --- | --- | --- |
| z | tt | 2.50 | 3.17 | 3.84 | 2.17 | 2.90 |
| z | slow_cold | 5.43 | 9.84 | 20.86 | 6.07 | 8.92 |
| z | fast_hot | 1.31 | 2.01 | 2.34 | 1.67 | 1.84 |
| z-rz700 | tt | 2.50 | 3.17 | 3.84 | 2.17 | 2.90 |
| z-rz700 | slow_cold | 5.43 | 9.84 | 20.86 | 6.07 | 8.92 |
| z-rz700 | fast_hot | 1.31 | 2.01 | 2.34 | 1.67 | 1.84 |
| z-rz700-ideal | tt | 0.10 | 0.03 | 0.02 | 0.02 | 0.03 |
| z-rz700-ideal | slow_cold | 1.28 | 0.38 | 0.24 | 0.27 | 0.35 |
| z-rz700-ideal | fast_hot | 0.02 | 0.00 | 0.00 | 0.00 | 0.00 |
| z-q4 | tt | 0.60 | 0.71 | 0.77 | 0.54 | 0.65 |
| z-q4 | slow_cold | 1.40 | 1.35 | 1.55 | 0.92 | 1.24 |
| z-q4 | fast_hot | 0.31 | 0.46 | 0.51 | 0.44 | 0.42 |
| z-po | tt | 2.50 | 3.17 | 3.84 | 2.17 | 2.90 |
| z-po | slow_cold | 5.43 | 9.84 | 20.86 | 6.07 | 8.92 |
| z-po | fast_hot | 1.31 | 2.01 | 2.34 | 1.67 | 1.84 |
| z-turn | tt | 2.50 | 3.17 | 3.84 | 2.17 | 2.90 |
| z-turn | slow_cold | 5.43 | 9.84 | 20.86 | 6.07 | 8.92 |
| z-turn | fast_hot | 1.31 | 2.01 | 2.34 | 1.67 | 1.84 |
| z-long | tt | 0.95 | 1.11 | 1.42 | 0.81 | 1.03 |
| z-long | slow_cold | 3.08 | 6.39 | 16.64 | 4.36 | 5.88 |
| z-long | fast_hot | 0.41 | 0.59 | 0.68 | 0.50 | 0.55 |
| y-q4n | tt | 0.67 | 0.85 | 0.99 | 0.57 | 0.78 |
| y-q4n | slow_cold | 1.64 | 2.43 | 4.81 | 1.46 | 2.21 |
| y-q4n | fast_hot | 0.36 | 0.55 | 0.65 | 0.45 | 0.51 |
| y-q4n-long | tt | 0.47 | 0.58 | 0.71 | 0.40 | 0.54 |
| y-q4n-long | slow_cold | 1.40 | 2.89 | 7.27 | 1.81 | 2.61 |
| y-q4n-long | fast_hot | 0.21 | 0.33 | 0.38 | 0.27 | 0.30 |
| y-rz | tt | 0.67 | 0.85 | 0.99 | 0.57 | 0.78 |
| y-rz | slow_cold | 1.64 | 2.43 | 4.81 | 1.46 | 2.21 |
| y-rz | fast_hot | 0.36 | 0.55 | 0.65 | 0.45 | 0.51 |
| y-cc2 | tt | 0.67 | 0.85 | 0.99 | 0.57 | 0.78 |
| y-cc2 | slow_cold | 1.64 | 2.43 | 4.81 | 1.46 | 2.21 |
| y-cc2 | fast_hot | 0.36 | 0.55 | 0.65 | 0.45 | 0.51 |
| y-cc4 | tt | 0.67 | 0.85 | 0.99 | 0.57 | 0.78 |
| y-cc4 | slow_cold | 1.64 | 2.43 | 4.81 | 1.46 | 2.21 |
| y-cc4 | fast_hot | 0.36 | 0.55 | 0.65 | 0.45 | 0.51 |
| y-cc8 | tt | 0.67 | 0.85 | 0.99 | 0.57 | 0.78 |
| y-cc8 | slow_cold | 1.64 | 2.43 | 4.81 | 1.46 | 2.21 |
| y-cc8 | fast_hot | 0.36 | 0.55 | 0.65 | 0.45 | 0.51 |
| y-rc2 | tt | 0.67 | 0.85 | 0.99 | 0.57 | 0.78 |
| y-rc2 | slow_cold | 1.64 | 2.43 | 4.81 | 1.46 | 2.21 |
| y-rc2 | fast_hot | 0.36 | 0.55 | 0.65 | 0.45 | 0.51 |
| y-rc4 | tt | 0.67 | 0.85 | 0.99 | 0.57 | 0.78 |
| y-rc4 | slow_cold | 1.64 | 2.43 | 4.81 | 1.46 | 2.21 |
| y-rc4 | fast_hot | 0.36 | 0.55 | 0.65 | 0.45 | 0.51 |
| y-bypass | tt | 0.67 | 0.85 | 0.99 | 0.57 | 0.78 |
| y-bypass | slow_cold | 1.64 | 2.43 | 4.81 | 1.46 | 2.21 |
| y-bypass | fast_hot | 0.36 | 0.55 | 0.65 | 0.45 | 0.51 |
| m-pm | tt | 0.66 | 0.84 | 0.98 | 0.57 | 0.78 |
| m-pm | slow_cold | 1.62 | 2.38 | 4.69 | 1.45 | 2.17 |
| m-pm | fast_hot | 0.35 | 0.55 | 0.64 | 0.45 | 0.51 |
| m-nm | tt | 0.70 | 0.89 | 1.02 | 0.57 | 0.81 |
| m-nm | slow_cold | 1.71 | 2.44 | 4.61 | 1.40 | 2.21 |
| m-nm | fast_hot | 0.37 | 0.57 | 0.67 | 0.45 | 0.53 |
| m-p25 | tt | 0.65 | 0.83 | 0.97 | 0.65 | 0.80 |
| m-p25 | slow_cold | 1.59 | 3.13 | 7.52 | 2.33 | 2.91 |
| m-p25 | fast_hot | 0.50 | 0.60 | 0.67 | 0.48 | 0.58 |
| m-p35 | tt | 0.68 | 0.91 | 1.12 | 0.74 | 0.88 |
| m-p35 | slow_cold | 1.94 | 8.61 | 22.66 | 5.96 | 7.30 |
| m-p35 | fast_hot | 0.52 | 0.63 | 0.69 | 0.50 | 0.61 |
| m-n05 | tt | 0.67 | 0.89 | 1.09 | 0.67 | 0.86 |
| m-n05 | slow_cold | 1.73 | 5.09 | 13.26 | 3.47 | 4.61 |
| m-n05 | fast_hot | 0.51 | 0.63 | 0.71 | 0.48 | 0.61 |
| m-n1 | tt | 0.64 | 0.80 | 0.92 | 0.65 | 0.77 |
| m-n1 | slow_cold | 1.53 | 2.56 | 5.30 | 1.98 | 2.40 |
| m-n1 | fast_hot | 0.49 | 0.59 | 0.64 | 0.48 | 0.57 |
| m-n15 | tt | 0.62 | 0.75 | 0.84 | 0.63 | 0.72 |
| m-n15 | slow_cold | 1.44 | 2.12 | 3.79 | 1.72 | 2.00 |
| m-n15 | fast_hot | 0.48 | 0.56 | 0.61 | 0.48 | 0.54 |
| m-pm05 | tt | 0.65 | 0.81 | 0.94 | 0.65 | 0.78 |
| m-pm05 | slow_cold | 1.56 | 2.61 | 5.44 | 1.98 | 2.44 |
| m-pm05 | fast_hot | 0.50 | 0.60 | 0.66 | 0.48 | 0.58 |
| m-p20 | tt | 0.66 | 0.79 | 0.90 | 0.61 | 0.76 |
| m-p20 | slow_cold | 1.48 | 2.09 | 3.87 | 1.56 | 1.96 |
| m-p20 | fast_hot | 0.50 | 0.60 | 0.66 | 0.47 | 0.58 |
| m-m4 | tt | 0.68 | 0.83 | 0.95 | 0.63 | 0.80 |
| m-m4 | slow_cold | 1.43 | 2.45 | 4.94 | 1.81 | 2.29 |
| m-m4 | fast_hot | 0.53 | 0.64 | 0.70 | 0.48 | 0.61 |
| m-cc2 | tt | 0.68 | 0.83 | 0.95 | 0.63 | 0.80 |
| m-cc2 | slow_cold | 1.43 | 2.45 | 4.94 | 1.81 | 2.29 |
| m-cc2 | fast_hot | 0.53 | 0.64 | 0.70 | 0.48 | 0.61 |
| m-cc2two | tt | 0.68 | 0.83 | 0.95 | 0.63 | 0.80 |
| m-cc2two | slow_cold | 1.43 | 2.45 | 4.94 | 1.81 | 2.29 |
| m-cc2two | fast_hot | 0.53 | 0.64 | 0.70 | 0.48 | 0.61 |
| m-rc | tt | 0.68 | 0.83 | 0.95 | 0.63 | 0.80 |
| m-rc | slow_cold | 1.43 | 2.45 | 4.94 | 1.81 | 2.29 |
| m-rc | fast_hot | 0.53 | 0.64 | 0.70 | 0.48 | 0.61 |
| b-replicas | tt | 0.66 | 0.82 | 0.94 | 0.62 | 0.78 |
| b-replicas | slow_cold | 1.42 | 2.45 | 4.97 | 1.82 | 2.30 |
| b-replicas | fast_hot | 0.50 | 0.61 | 0.67 | 0.45 | 0.58 |
| b-cascode | tt | 0.66 | 0.82 | 0.94 | 0.62 | 0.78 |
| b-cascode | slow_cold | 1.42 | 2.45 | 4.97 | 1.82 | 2.30 |
| b-cascode | fast_hot | 0.50 | 0.61 | 0.67 | 0.45 | 0.58 |
| b-zp1 | tt | 0.66 | 0.82 | 0.94 | 0.62 | 0.78 |
| b-zp1 | slow_cold | 1.42 | 2.46 | 4.99 | 1.82 | 2.30 |
| b-zp1 | fast_hot | 0.50 | 0.61 | 0.67 | 0.45 | 0.58 |
| b-zp2-8 | tt | 0.66 | 0.82 | 0.94 | 0.62 | 0.78 |
| b-zp2-8 | slow_cold | 1.42 | 2.45 | 4.97 | 1.82 | 2.30 |
| b-zp2-8 | fast_hot | 0.50 | 0.61 | 0.67 | 0.45 | 0.58 |
| b-zp2-12 | tt | 0.66 | 0.82 | 0.94 | 0.62 | 0.78 |
| b-zp2-12 | slow_cold | 1.42 | 2.45 | 4.97 | 1.82 | 2.30 |
| b-zp2-12 | fast_hot | 0.50 | 0.61 | 0.67 | 0.45 | 0.58 |
| s | tt | 0.66 | 0.82 | 0.94 | 0.62 | 0.78 |
| s | slow_cold | 1.42 | 2.45 | 4.97 | 1.82 | 2.30 |
| s | fast_hot | 0.50 | 0.61 | 0.67 | 0.45 | 0.58 |
| s-zp2-8 | tt | 0.66 | 0.82 | 0.94 | 0.62 | 0.78 |
| s-zp2-8 | slow_cold | 1.42 | 2.45 | 4.97 | 1.82 | 2.30 |
| s-zp2-8 | fast_hot | 0.50 | 0.61 | 0.67 | 0.45 | 0.58 |
| s-r500 | tt | 0.66 | 0.82 | 0.94 | 0.62 | 0.78 |
| s-r500 | slow_cold | 1.42 | 2.45 | 4.97 | 1.82 | 2.30 |
| s-r500 | fast_hot | 0.50 | 0.61 | 0.67 | 0.45 | 0.58 |
| s-r700 | tt | 0.66 | 0.82 | 0.94 | 0.62 | 0.78 |
| s-r700 | slow_cold | 1.42 | 2.45 | 4.97 | 1.82 | 2.30 |
| s-r700 | fast_hot | 0.50 | 0.61 | 0.67 | 0.45 | 0.58 |
| s-r1000 | tt | 0.66 | 0.82 | 0.94 | 0.62 | 0.78 |
| s-r1000 | slow_cold | 1.42 | 2.45 | 4.97 | 1.82 | 2.30 |
| s-r1000 | fast_hot | 0.50 | 0.61 | 0.67 | 0.45 | 0.58 |
| s-r1400 | tt | 0.66 | 0.82 | 0.94 | 0.62 | 0.78 |
| s-r1400 | slow_cold | 1.42 | 2.45 | 4.97 | 1.82 | 2.30 |
| s-r1400 | fast_hot | 0.50 | 0.61 | 0.67 | 0.45 | 0.58 |
| s-po22 | tt | 0.66 | 0.82 | 0.94 | 0.62 | 0.78 |
| s-po22 | slow_cold | 1.42 | 2.45 | 4.97 | 1.82 | 2.30 |
| s-po22 | fast_hot | 0.50 | 0.61 | 0.67 | 0.45 | 0.58 |
| s-follower | tt | 0.66 | 0.82 | 0.94 | 0.62 | 0.79 |
| s-follower | slow_cold | 1.42 | 2.47 | 5.02 | 1.82 | 2.31 |
| s-follower | fast_hot | 0.50 | 0.61 | 0.67 | 0.45 | 0.58 |
| s-turn | tt | 0.66 | 0.82 | 0.94 | 0.62 | 0.78 |
| s-turn | slow_cold | 1.42 | 2.45 | 4.97 | 1.82 | 2.30 |
| s-turn | fast_hot | 0.50 | 0.61 | 0.67 | 0.45 | 0.58 |
| s-q8 | tt | 0.34 | 0.41 | 0.47 | 0.31 | 0.39 |
| s-q8 | slow_cold | 0.81 | 1.22 | 2.27 | 0.90 | 1.14 |
| s-q8 | fast_hot | 0.25 | 0.30 | 0.34 | 0.23 | 0.29 |
| s-g2 | tt | 0.34 | 0.41 | 0.47 | 0.31 | 0.39 |
| s-g2 | slow_cold | 0.81 | 1.22 | 2.27 | 0.90 | 1.14 |
| s-g2 | fast_hot | 0.25 | 0.31 | 0.34 | 0.23 | 0.29 |
| t-lean | tt | 0.69 | 0.87 | 1.02 | 0.65 | 0.83 |
| t-lean | slow_cold | 1.51 | 3.72 | 9.38 | 2.67 | 3.41 |
| t-lean | fast_hot | 0.53 | 0.64 | 0.70 | 0.46 | 0.61 |
| t | tt | 0.69 | 0.87 | 1.02 | 0.65 | 0.83 |
| t | slow_cold | 1.51 | 3.72 | 9.37 | 2.66 | 3.41 |
| t | fast_hot | 0.53 | 0.64 | 0.70 | 0.46 | 0.61 |
| t-r1 | tt | 0.69 | 0.87 | 1.02 | 0.65 | 0.83 |
| t-r1 | slow_cold | 1.51 | 3.72 | 9.37 | 2.66 | 3.41 |
| t-r1 | fast_hot | 0.53 | 0.64 | 0.70 | 0.46 | 0.61 |
| u | tt | 0.66 | 0.82 | 0.94 | 0.62 | 0.78 |
| u | slow_cold | 1.42 | 2.46 | 4.96 | 1.81 | 2.30 |
| u | fast_hot | 0.50 | 0.61 | 0.67 | 0.45 | 0.58 |
| u-io25 | tt | 0.66 | 0.82 | 0.94 | 0.62 | 0.78 |
| u-io25 | slow_cold | 1.42 | 2.46 | 4.96 | 1.81 | 2.30 |
| u-io25 | fast_hot | 0.50 | 0.61 | 0.67 | 0.45 | 0.58 |
| u-r2 | tt | 0.66 | 0.82 | 0.94 | 0.62 | 0.78 |
| u-r2 | slow_cold | 1.42 | 2.46 | 4.96 | 1.81 | 2.30 |
| u-r2 | fast_hot | 0.50 | 0.61 | 0.67 | 0.45 | 0.58 |
| v | tt | 0.66 | 0.82 | 0.94 | 0.62 | 0.78 |
| v | slow_cold | 1.42 | 2.46 | 4.96 | 1.81 | 2.30 |
| v | fast_hot | 0.50 | 0.61 | 0.67 | 0.45 | 0.58 |
| w | tt | 0.66 | 0.82 | 0.94 | 0.62 | 0.78 |
| w | slow_cold | 1.42 | 2.46 | 4.96 | 1.81 | 2.30 |
| w | fast_hot | 0.50 | 0.61 | 0.67 | 0.45 | 0.58 |
| w2 | tt | 0.66 | 0.82 | 0.94 | 0.62 | 0.78 |
| w2 | slow_cold | 1.42 | 2.46 | 4.96 | 1.81 | 2.30 |
| w2 | fast_hot | 0.50 | 0.61 | 0.67 | 0.45 | 0.58 |

### THD, output-path lag, tracking and X-stage quiescent (bench tran_8_20, tran_8_80, lone_cccii1_8, lone_cccii2_8)

The lag is the largest of the output paths at the loop's f0, with the path named (conveyor and port). e1, e2 and e3 are the relative gain errors of the g1, g2 and g3 paths. The transfer is vx - vy of CCCII2 alone with 12 uA driven out of and into X, less its value at zero (bench transfer_cccii2_8); unequal magnitudes mean unequal n and p halves.

| variant | corner | THD 20 uApp (%) | THD 80 uApp (%) | largest lag (deg) | path | abs(e1 + e3 - e2) (%) | Iq/IO CCCII1 | Iq/IO CCCII2 | transfer at -12 / +12 uA (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| z | tt | 1.84 | 9.52 | 2.46 | cccii1 zn | 0.044 | 0.84 | 0.80 | -67.0 / 65.6 |
| z | slow_cold | 2.01 | 20.19 | 2.21 | cccii1 zn | 0.343 | 0.61 | 0.58 | -68.1 / 63.1 |
| z | fast_hot | 1.17 | 4.51 | 2.77 | cccii1 zn | 0.112 | 1.34 | 1.25 | -61.9 / 60.1 |
| z-rz700 | tt | 1.77 | 8.93 | 2.46 | cccii1 zn | 0.044 | 0.84 | 0.80 | -67.0 / 65.6 |
| z-rz700 | slow_cold | 1.92 | 19.49 | 2.20 | cccii1 zn | 0.343 | 0.61 | 0.58 | -68.1 / 63.1 |
| z-rz700 | fast_hot | 1.14 | 4.25 | 2.77 | cccii1 zn | 0.112 | 1.34 | 1.25 | -61.9 / 60.1 |
| z-rz700-ideal | tt | 2.17 | 7.97 | 2.53 | cccii1 zn | 0.044 | 0.84 | 0.85 | -64.9 / 62.9 |
| z-rz700-ideal | slow_cold | 1.77 | 11.08 | 2.46 | cccii1 zn | 0.343 | 0.61 | 0.67 | -63.9 / 58.0 |
| z-rz700-ideal | fast_hot | 1.46 | 4.53 | 2.71 | cccii1 zn | 0.112 | 1.34 | 1.26 | -61.4 / 59.5 |
| z-q4 | tt | 6.17 | 16.79 | 2.52 | cccii1 zn | 0.044 | 0.84 | 0.80 | -52.6 / 64.8 |
| z-q4 | slow_cold | 6.67 | 17.97 | 2.24 | cccii1 zn | 0.343 | 0.61 | 0.58 | -53.2 / 62.9 |
| z-q4 | fast_hot | 4.16 | 12.99 | 2.96 | cccii1 zn | 0.112 | 1.34 | 1.31 | -48.4 / 56.9 |
| z-po | tt | 1.77 | 8.93 | 2.46 | cccii1 zn | 0.044 | 0.84 | 0.80 | -67.0 / 65.6 |
| z-po | slow_cold | 1.91 | 19.42 | 2.20 | cccii1 zn | 0.343 | 0.61 | 0.58 | -68.1 / 63.1 |
| z-po | fast_hot | 1.14 | 4.28 | 2.77 | cccii1 zn | 0.112 | 1.34 | 1.25 | -61.9 / 60.1 |
| z-turn | tt | 1.84 | 9.54 | 2.46 | cccii1 zn | 0.044 | 0.84 | 0.80 | -67.0 / 65.6 |
| z-turn | slow_cold | 2.02 | 20.23 | 2.21 | cccii1 zn | 0.343 | 0.61 | 0.58 | -68.1 / 63.1 |
| z-turn | fast_hot | 1.17 | 4.52 | 2.77 | cccii1 zn | 0.112 | 1.34 | 1.25 | -61.9 / 60.1 |
| z-long | tt | 2.14 | 8.26 | 2.47 | cccii1 zn | 0.044 | 0.84 | 0.84 | -65.1 / 63.3 |
| z-long | slow_cold | 1.43 | 19.26 | 2.15 | cccii1 zn | 0.343 | 0.61 | 0.64 | -65.2 / 59.6 |
| z-long | fast_hot | 1.38 | 4.51 | 2.68 | cccii1 zn | 0.112 | 1.34 | 1.27 | -61.2 / 59.3 |
| y-q4n | tt | 1.85 | 10.32 | 2.52 | cccii1 zn | 0.044 | 0.84 | 0.80 | -70.1 / 65.7 |
| y-q4n | slow_cold | 1.96 | 25.66 | 2.24 | cccii1 zn | 0.343 | 0.61 | 0.58 | -72.3 / 63.2 |
| y-q4n | fast_hot | 1.25 | 5.35 | 2.84 | cccii1 zn | 0.112 | 1.34 | 1.26 | -63.9 / 60.2 |
| y-q4n-long | tt | 1.85 | 9.71 | 2.53 | cccii1 zn | 0.044 | 0.84 | 0.82 | -68.9 / 64.3 |
| y-q4n-long | slow_cold | 2.22 | 25.97 | 2.27 | cccii1 zn | 0.343 | 0.61 | 0.61 | -70.7 / 61.3 |
| y-q4n-long | fast_hot | 1.30 | 5.30 | 2.79 | cccii1 zn | 0.112 | 1.34 | 1.26 | -63.6 / 59.9 |
| y-rz | tt | 1.79 | 9.62 | 2.52 | cccii1 zn | 0.044 | 0.84 | 0.80 | -70.1 / 65.7 |
| y-rz | slow_cold | 1.83 | 24.22 | 2.24 | cccii1 zn | 0.343 | 0.61 | 0.58 | -72.3 / 63.2 |
| y-rz | fast_hot | 1.21 | 5.05 | 2.84 | cccii1 zn | 0.112 | 1.34 | 1.26 | -63.9 / 60.2 |
| y-cc2 | tt | 1.79 | 9.79 | 2.86 | cccii1 zn | 0.044 | 0.84 | 0.80 | -70.1 / 65.7 |
| y-cc2 | slow_cold | 1.88 | 24.38 | 2.52 | cccii1 zn | 0.343 | 0.61 | 0.58 | -72.3 / 63.2 |
| y-cc2 | fast_hot | 1.20 | 5.17 | 3.21 | cccii1 zn | 0.112 | 1.34 | 1.26 | -63.9 / 60.2 |
| y-cc4 | tt | 1.80 | 10.10 | 3.54 | cccii1 zn | 0.044 | 0.84 | 0.80 | -70.1 / 65.7 |
| y-cc4 | slow_cold | 2.00 | 24.62 | 3.09 | cccii1 zn | 0.343 | 0.61 | 0.58 | -72.3 / 63.2 |
| y-cc4 | fast_hot | 1.16 | 5.44 | 3.97 | cccii1 zn | 0.112 | 1.34 | 1.26 | -63.9 / 60.2 |
| y-cc8 | tt | 1.99 | 10.90 | 4.94 | cccii1 zn | 0.044 | 0.84 | 0.80 | -70.1 / 65.7 |
| y-cc8 | slow_cold | 2.40 | 25.08 | 4.26 | cccii1 zn | 0.343 | 0.61 | 0.58 | -72.3 / 63.2 |
| y-cc8 | fast_hot | 1.18 | 5.98 | 5.53 | cccii1 zn | 0.112 | 1.34 | 1.26 | -63.9 / 60.2 |
| y-rc2 | tt | 1.79 | 9.79 | 2.86 | cccii1 zn | 0.044 | 0.84 | 0.80 | -70.1 / 65.7 |
| y-rc2 | slow_cold | 1.88 | 24.38 | 2.52 | cccii1 zn | 0.343 | 0.61 | 0.58 | -72.3 / 63.2 |
| y-rc2 | fast_hot | 1.20 | 5.17 | 3.21 | cccii1 zn | 0.112 | 1.34 | 1.26 | -63.9 / 60.2 |
| y-rc4 | tt | 1.80 | 10.10 | 3.54 | cccii1 zn | 0.044 | 0.84 | 0.80 | -70.1 / 65.7 |
| y-rc4 | slow_cold | 2.01 | 24.63 | 3.09 | cccii1 zn | 0.343 | 0.61 | 0.58 | -72.3 / 63.2 |
| y-rc4 | fast_hot | 1.16 | 5.43 | 3.97 | cccii1 zn | 0.112 | 1.34 | 1.26 | -63.9 / 60.2 |
| y-bypass | tt | 1.80 | 9.80 | 2.52 | cccii1 zn | 0.044 | 0.84 | 0.80 | -70.1 / 65.7 |
| y-bypass | slow_cold | 1.87 | 24.60 | 2.24 | cccii1 zn | 0.343 | 0.61 | 0.58 | -72.3 / 63.2 |
| y-bypass | fast_hot | 1.22 | 5.13 | 2.84 | cccii1 zn | 0.112 | 1.34 | 1.26 | -63.9 / 60.2 |
| m-pm | tt | 1.53 | 9.94 | 2.43 | cccii1 zn | 0.082 | 0.84 | 0.81 | -69.4 / 65.3 |
| m-pm | slow_cold | 1.64 | 22.75 | 1.93 | cccii1 zn | 0.322 | 0.61 | 0.59 | -71.4 / 62.8 |
| m-pm | fast_hot | 0.99 | 5.48 | 3.50 | cccii1 zn | 0.815 | 1.35 | 1.27 | -63.4 / 59.8 |
| m-nm | tt | 1.93 | 10.40 | 2.09 | cccii1 zn | 0.115 | 0.80 | 0.77 | -71.3 / 68.0 |
| m-nm | slow_cold | 1.55 | 21.28 | 1.62 | cccii1 zn | 0.361 | 0.58 | 0.56 | -73.3 / 65.2 |
| m-nm | fast_hot | 1.20 | 6.00 | 3.18 | cccii1 zn | 0.885 | 1.29 | 1.21 | -65.3 / 62.1 |
| m-p25 | tt | 1.96 | 12.84 | 2.60 | cccii1 zn | 0.069 | 0.84 | 0.83 | -67.2 / 56.8 |
| m-p25 | slow_cold | 2.99 | 16.08 | 1.98 | cccii1 zn | 0.215 | 0.71 | 0.69 | -65.8 / 53.4 |
| m-p25 | fast_hot | 3.15 | 12.91 | 4.23 | cccii1 zn | 0.993 | 0.99 | 0.98 | -71.6 / 56.9 |
| m-p35 | tt | 2.56 | 14.26 | 2.69 | cccii1 zn | 0.060 | 0.85 | 0.84 | -66.5 / 54.9 |
| m-p35 | slow_cold | 3.86 | 21.11 | 1.91 | cccii1 zn | 0.215 | 0.70 | 0.69 | -65.4 / 51.7 |
| m-p35 | fast_hot | 3.76 | 15.01 | 4.34 | cccii1 zn | 0.994 | 0.97 | 0.96 | -72.4 / 56.6 |
| m-n05 | tt | 3.48 | 16.00 | 2.59 | cccii1 zn | 0.066 | 0.84 | 0.83 | -75.9 / 57.2 |
| m-n05 | slow_cold | 7.39 | 31.85 | 1.92 | cccii1 zn | 0.227 | 0.69 | 0.67 | -75.1 / 54.3 |
| m-n05 | fast_hot | 4.38 | 15.95 | 4.20 | cccii1 zn | 0.947 | 0.99 | 0.98 | -79.9 / 57.5 |
| m-n1 | tt | 1.28 | 11.65 | 2.61 | cccii1 zn | 0.070 | 0.84 | 0.83 | -62.4 / 56.6 |
| m-n1 | slow_cold | 1.52 | 7.23 | 2.00 | cccii1 zn | 0.209 | 0.71 | 0.69 | -60.6 / 53.3 |
| m-n1 | fast_hot | 2.48 | 11.46 | 4.24 | cccii1 zn | 1.010 | 1.00 | 0.98 | -67.2 / 56.6 |
| m-n15 | tt | 1.43 | 11.15 | 2.64 | cccii1 zn | 0.071 | 0.85 | 0.83 | -56.6 / 56.3 |
| m-n15 | slow_cold | 2.05 | 7.87 | 2.05 | cccii1 zn | 0.201 | 0.71 | 0.69 | -54.4 / 52.9 |
| m-n15 | fast_hot | 1.73 | 10.11 | 4.26 | cccii1 zn | 1.031 | 1.00 | 0.99 | -61.7 / 56.1 |
| m-pm05 | tt | 1.54 | 11.85 | 2.53 | cccii1 zn | 0.044 | 0.83 | 0.82 | -64.1 / 57.2 |
| m-pm05 | slow_cold | 1.81 | 13.14 | 2.15 | cccii1 zn | 0.234 | 0.70 | 0.68 | -63.0 / 53.8 |
| m-pm05 | fast_hot | 2.22 | 11.64 | 3.08 | cccii1 zn | 0.097 | 0.98 | 0.97 | -69.0 / 57.2 |
| m-p20 | tt | 1.34 | 10.79 | 2.45 | cccii1 zn | 0.043 | 0.85 | 0.83 | -64.3 / 59.5 |
| m-p20 | slow_cold | 1.95 | 20.31 | 2.12 | cccii1 zn | 0.236 | 0.70 | 0.68 | -63.2 / 55.0 |
| m-p20 | fast_hot | 1.14 | 9.01 | 2.90 | cccii1 zn | 0.098 | 1.01 | 1.00 | -68.7 / 61.3 |
| m-m4 | tt | 1.05 | 9.85 | 2.48 | cccii1 zn | 0.043 | 0.85 | 0.81 | -65.0 / 60.0 |
| m-m4 | slow_cold | 1.50 | 13.95 | 2.16 | cccii1 zn | 0.236 | 0.70 | 0.67 | -63.7 / 55.0 |
| m-m4 | fast_hot | 0.68 | 7.66 | 2.88 | cccii1 zn | 0.098 | 1.01 | 0.98 | -70.0 / 63.9 |
| m-cc2 | tt | 1.09 | 10.09 | 2.85 | cccii1 zn | 0.043 | 0.85 | 0.81 | -65.0 / 60.0 |
| m-cc2 | slow_cold | 1.55 | 14.02 | 2.46 | cccii1 zn | 0.236 | 0.70 | 0.67 | -63.7 / 55.0 |
| m-cc2 | fast_hot | 0.74 | 7.96 | 3.30 | cccii1 zn | 0.098 | 1.01 | 0.98 | -70.0 / 63.9 |
| m-cc2two | tt | 1.06 | 9.86 | 2.48 | cccii1 zn | 0.043 | 0.85 | 0.81 | -65.0 / 60.0 |
| m-cc2two | slow_cold | 1.50 | 13.99 | 2.16 | cccii1 zn | 0.236 | 0.70 | 0.67 | -63.7 / 55.0 |
| m-cc2two | fast_hot | 0.67 | 7.63 | 2.88 | cccii1 zn | 0.098 | 1.01 | 0.98 | -70.0 / 63.9 |
| m-rc | tt | 1.09 | 10.10 | 2.86 | cccii1 zn | 0.043 | 0.85 | 0.81 | -65.0 / 60.0 |
| m-rc | slow_cold | 1.55 | 14.06 | 2.46 | cccii1 zn | 0.236 | 0.70 | 0.67 | -63.7 / 55.0 |
| m-rc | fast_hot | 0.73 | 7.93 | 3.31 | cccii1 zn | 0.098 | 1.01 | 0.98 | -70.0 / 63.9 |
| b-replicas | tt | 0.95 | 9.75 | 2.52 | cccii1 zn | 0.049 | 0.85 | 0.81 | -64.6 / 60.1 |
| b-replicas | slow_cold | 1.47 | 12.78 | 2.17 | cccii1 zn | 0.234 | 0.70 | 0.67 | -63.4 / 55.0 |
| b-replicas | fast_hot | 0.78 | 7.62 | 3.18 | cccii1 zn | 0.064 | 1.01 | 0.98 | -69.4 / 64.2 |
| b-cascode | tt | 1.06 | 9.60 | 2.27 | cccii1 zn | 0.059 | 0.85 | 0.81 | -64.6 / 60.1 |
| b-cascode | slow_cold | 1.47 | 12.71 | 1.97 | cccii1 zn | 0.229 | 0.70 | 0.67 | -63.4 / 55.0 |
| b-cascode | fast_hot | 0.78 | 7.38 | 2.64 | cccii1 zn | 0.140 | 1.01 | 0.98 | -69.4 / 64.2 |
| b-zp1 | tt | 1.02 | 8.38 | 2.27 | cccii1 zn | 1.407 | 0.85 | 0.81 | -64.6 / 60.1 |
| b-zp1 | slow_cold | 1.39 | 12.62 | 1.97 | cccii1 zn | 0.699 | 0.70 | 0.67 | -63.4 / 55.0 |
| b-zp1 | fast_hot | 0.79 | 6.88 | 2.64 | cccii1 zn | 3.473 | 1.01 | 0.98 | -69.4 / 64.2 |
| b-zp2-8 | tt | 1.09 | 10.94 | 2.28 | cccii1 zn | 0.344 | 0.85 | 0.81 | -64.6 / 60.1 |
| b-zp2-8 | slow_cold | 1.58 | 15.17 | 1.98 | cccii1 zn | 0.030 | 0.70 | 0.67 | -63.4 / 55.0 |
| b-zp2-8 | fast_hot | 0.92 | 9.59 | 2.65 | cccii1 zn | 0.511 | 1.01 | 0.98 | -69.4 / 64.2 |
| b-zp2-12 | tt | 1.12 | 11.37 | 2.29 | cccii1 zn | 0.530 | 0.85 | 0.81 | -64.6 / 60.1 |
| b-zp2-12 | slow_cold | 1.64 | 15.87 | 1.98 | cccii1 zn | 0.116 | 0.70 | 0.67 | -63.4 / 55.0 |
| b-zp2-12 | fast_hot | 1.00 | 10.45 | 2.66 | cccii1 zn | 0.737 | 1.01 | 0.98 | -69.4 / 64.2 |
| s | tt | 1.13 | 11.37 | 2.29 | cccii1 zn | 0.518 | 0.85 | 0.81 | -64.6 / 60.1 |
| s | slow_cold | 1.61 | 15.61 | 2.01 | cccii1 zn | 0.032 | 0.70 | 0.67 | -63.4 / 55.0 |
| s | fast_hot | 1.00 | 10.43 | 2.65 | cccii1 zn | 0.734 | 1.02 | 0.98 | -69.4 / 64.2 |
| s-zp2-8 | tt | 1.10 | 10.94 | 2.29 | cccii1 zn | 0.335 | 0.85 | 0.81 | -64.6 / 60.1 |
| s-zp2-8 | slow_cold | 1.55 | 14.87 | 2.00 | cccii1 zn | 0.110 | 0.70 | 0.67 | -63.4 / 55.0 |
| s-zp2-8 | fast_hot | 0.92 | 9.58 | 2.64 | cccii1 zn | 0.509 | 1.02 | 0.98 | -69.4 / 64.2 |
| s-r500 | tt | 1.16 | 11.61 | 2.29 | cccii1 zn | 0.518 | 0.85 | 0.81 | -64.6 / 60.1 |
| s-r500 | slow_cold | 1.66 | 16.05 | 2.00 | cccii1 zn | 0.032 | 0.70 | 0.67 | -63.4 / 55.0 |
| s-r500 | fast_hot | 1.02 | 10.58 | 2.65 | cccii1 zn | 0.734 | 1.02 | 0.98 | -69.4 / 64.2 |
| s-r700 | tt | 1.13 | 11.36 | 2.29 | cccii1 zn | 0.518 | 0.85 | 0.81 | -64.6 / 60.1 |
| s-r700 | slow_cold | 1.62 | 15.72 | 2.01 | cccii1 zn | 0.032 | 0.70 | 0.67 | -63.4 / 55.0 |
| s-r700 | fast_hot | 0.99 | 10.35 | 2.65 | cccii1 zn | 0.734 | 1.02 | 0.98 | -69.4 / 64.2 |
| s-r1000 | tt | 1.09 | 11.02 | 2.30 | cccii1 zn | 0.518 | 0.85 | 0.81 | -64.6 / 60.1 |
| s-r1000 | slow_cold | 1.57 | 15.24 | 2.01 | cccii1 zn | 0.032 | 0.70 | 0.67 | -63.4 / 55.0 |
| s-r1000 | fast_hot | 0.94 | 10.02 | 2.66 | cccii1 zn | 0.734 | 1.02 | 0.98 | -69.4 / 64.2 |
| s-r1400 | tt | 1.04 | 10.60 | 2.30 | cccii1 zn | 0.518 | 0.85 | 0.81 | -64.6 / 60.1 |
| s-r1400 | slow_cold | 1.51 | 14.64 | 2.01 | cccii1 zn | 0.032 | 0.70 | 0.67 | -63.4 / 55.0 |
| s-r1400 | fast_hot | 0.89 | 9.63 | 2.66 | cccii1 zn | 0.734 | 1.02 | 0.98 | -69.4 / 64.2 |
| s-po22 | tt | 1.12 | 11.26 | 2.29 | cccii1 zn | 0.518 | 0.85 | 0.81 | -64.6 / 60.1 |
| s-po22 | slow_cold | 1.59 | 15.45 | 2.01 | cccii1 zn | 0.032 | 0.70 | 0.67 | -63.4 / 55.0 |
| s-po22 | fast_hot | 0.98 | 10.34 | 2.65 | cccii1 zn | 0.734 | 1.02 | 0.98 | -69.4 / 64.2 |
| s-follower | tt | 1.15 | 11.62 | 2.29 | cccii1 zn | 0.515 | 0.84 | 0.81 | -65.0 / 60.3 |
| s-follower | slow_cold | 1.72 | 19.10 | 2.00 | cccii1 zn | 0.028 | 0.69 | 0.66 | -64.4 / 55.2 |
| s-follower | fast_hot | 1.05 | 10.48 | 2.63 | cccii1 zn | 0.737 | 1.02 | 0.97 | -69.7 / 64.4 |
| s-turn | tt | 1.13 | 11.42 | 2.10 | cccii1 zn | 0.518 | 0.85 | 0.81 | -64.6 / 60.1 |
| s-turn | slow_cold | 1.61 | 15.60 | 1.83 | cccii1 zn | 0.032 | 0.70 | 0.67 | -63.4 / 55.0 |
| s-turn | fast_hot | 1.00 | 10.54 | 2.44 | cccii1 zn | 0.734 | 1.02 | 0.98 | -69.4 / 64.2 |
| s-q8 | tt | 1.27 | 11.99 | 2.31 | cccii1 zn | 0.518 | 0.85 | 0.82 | -65.4 / 59.8 |
| s-q8 | slow_cold | 1.81 | 18.56 | 2.02 | cccii1 zn | 0.032 | 0.70 | 0.67 | -64.1 / 55.0 |
| s-q8 | fast_hot | 1.16 | 11.07 | 2.68 | cccii1 zn | 0.734 | 1.02 | 0.99 | -69.7 / 63.9 |
| s-g2 | tt | 1.18 | 11.77 | 2.32 | cccii1 zn | 0.518 | 0.85 | 0.82 | -116.6 / 91.5 |
| s-g2 | slow_cold | 1.71 | 17.56 | 2.02 | cccii1 zn | 0.032 | 0.70 | 0.67 | -119.5 / 81.1 |
| s-g2 | fast_hot | 1.07 | 10.96 | 2.70 | cccii1 zn | 0.734 | 1.02 | 0.98 | -123.2 / 102.6 |
| t-lean | tt | 1.00 | 10.47 | 1.82 | cccii1 zn | 0.525 | 0.82 | 0.80 | -65.0 / 61.1 |
| t-lean | slow_cold | 1.18 | 8.43 | 1.57 | cccii1 zn | 0.217 | 0.67 | 0.65 | -63.6 / 56.2 |
| t-lean | fast_hot | 0.78 | 9.60 | 2.10 | cccii1 zn | 0.737 | 0.99 | 0.96 | -70.4 / 66.7 |
| t | tt | 0.95 | 10.53 | 1.07 | cccii1 zn | 0.595 | 0.79 | 0.80 | -65.0 / 61.1 |
| t | slow_cold | 1.18 | 9.57 | 0.96 | cccii1 zn | 0.314 | 0.63 | 0.65 | -63.6 / 56.2 |
| t | fast_hot | 0.72 | 9.02 | 1.25 | cccii1 zn | 0.902 | 0.94 | 0.96 | -70.4 / 66.7 |
| t-r1 | tt | 0.93 | 10.30 | 1.07 | cccii1 zn | 0.595 | 0.79 | 0.80 | -65.0 / 61.1 |
| t-r1 | slow_cold | 1.17 | 9.44 | 0.96 | cccii1 zn | 0.314 | 0.63 | 0.65 | -63.6 / 56.2 |
| t-r1 | fast_hot | 0.70 | 8.85 | 1.25 | cccii1 zn | 0.902 | 0.94 | 0.96 | -70.4 / 66.7 |
| u | tt | 1.07 | 11.38 | 1.07 | cccii1 zn | 0.595 | 0.79 | 0.81 | -64.4 / 60.2 |
| u | slow_cold | 1.39 | 12.66 | 0.98 | cccii1 zn | 0.314 | 0.63 | 0.67 | -63.1 / 55.2 |
| u | fast_hot | 0.88 | 9.68 | 1.26 | cccii1 zn | 0.902 | 0.94 | 0.98 | -69.3 / 64.3 |
| u-io25 | tt | 1.06 | 11.21 | 0.91 | cccii1 zn | 0.642 | 0.78 | 0.81 | -64.4 / 60.2 |
| u-io25 | slow_cold | 1.37 | 12.38 | 0.86 | cccii1 zn | 0.342 | 0.60 | 0.67 | -63.1 / 55.2 |
| u-io25 | fast_hot | 0.87 | 9.43 | 1.09 | cccii1 zn | 0.997 | 0.92 | 0.98 | -69.3 / 64.3 |
| u-r2 | tt | 1.05 | 11.18 | 1.07 | cccii1 zn | 0.595 | 0.79 | 0.81 | -64.4 / 60.2 |
| u-r2 | slow_cold | 1.37 | 12.42 | 0.98 | cccii1 zn | 0.314 | 0.63 | 0.67 | -63.1 / 55.2 |
| u-r2 | fast_hot | 0.87 | 9.52 | 1.26 | cccii1 zn | 0.902 | 0.94 | 0.98 | -69.3 / 64.3 |
| v | tt | 1.04 | 9.69 | 0.82 | cccii2 zp2 | 0.129 | 0.79 | 0.81 | -64.3 / 60.2 |
| v | slow_cold | 1.28 | 9.62 | 0.73 | cccii2 zp1 | 0.000 | 0.62 | 0.67 | -62.9 / 55.1 |
| v | fast_hot | 0.77 | 7.55 | 1.00 | cccii2 zp1 | 0.130 | 0.93 | 0.98 | -69.1 / 64.2 |
| w | tt | 1.03 | 9.62 | 0.62 | cccii2 zp2 | 0.129 | 0.79 | 0.81 | -64.3 / 60.2 |
| w | slow_cold | 1.27 | 9.57 | 0.57 | cccii1 zn | 0.000 | 0.62 | 0.67 | -62.9 / 55.1 |
| w | fast_hot | 0.77 | 7.49 | 0.78 | cccii2 zp1 | 0.130 | 0.93 | 0.98 | -69.1 / 64.2 |
| w2 | tt | 1.03 | 9.63 | 0.66 | cccii1 zn | 0.129 | 0.79 | 0.81 | -64.3 / 60.2 |
| w2 | slow_cold | 1.27 | 9.55 | 0.61 | cccii1 zn | 0.005 | 0.63 | 0.67 | -62.9 / 55.1 |
| w2 | fast_hot | 0.76 | 7.50 | 0.81 | cccii1 zn | 0.121 | 0.94 | 0.98 | -69.1 / 64.2 |

### Headroom at code 15 and rest points of node cap (bench window_15, tran_15_20, recover_sweep_CODE, recover_START_CODE)

Margins are volts above saturation: the least of any device at vcm with no signal, and at slow_cold the least at the two peaks of a 20 uApp input. The vcm window is the stretch around vcm where every device keeps 100 mV. A latch is a corner and code point with a second stable rest point or a release that ends more than 10 mV from the wanted one.

| variant | corner | least margin, quiescent | device | least margin, input peak | device | vcm window (V) | latched points (codes) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| z | tt | 0.118 | xc2.xms |  |  | 0.83 to 0.96 | none |
| z | slow_cold | 0.004 | xc2.xms | -0.012 | xc2.xms | none | none |
| z | fast_hot | 0.056 | xc1.xm2 |  |  | none | none |
| z-rz700 | tt | 0.118 | xc2.xms |  |  | 0.83 to 0.96 | none |
| z-rz700 | slow_cold | 0.004 | xc2.xms | -0.012 | xc2.xms | none | none |
| z-rz700 | fast_hot | 0.056 | xc1.xm2 |  |  | none | none |
| z-rz700-ideal | tt | 0.112 | xc2.xpi |  |  | 0.83 to 1.01 | none |
| z-rz700-ideal | slow_cold | 0.031 | xc1.xms | 0.030 | xc1.xms | none | none |
| z-rz700-ideal | fast_hot | 0.048 | xc2.xpi |  |  | none | none |
| z-q4 | tt | 0.121 | xc2.xpi |  |  | 0.82 to 1.01 | none |
| z-q4 | slow_cold | 0.031 | xc1.xms | 0.030 | xc1.xms | none | none |
| z-q4 | fast_hot | 0.048 | xc2.xpi |  |  | none | none |
| z-po | tt | 0.118 | xc2.xms |  |  | 0.83 to 0.96 | none |
| z-po | slow_cold | 0.004 | xc2.xms | -0.012 | xc2.xms | none | none |
| z-po | fast_hot | 0.056 | xc1.xm2 |  |  | none | none |
| z-turn | tt | 0.113 | xc2.xrozn |  |  | 0.83 to 0.96 | none |
| z-turn | slow_cold | 0.004 | xc2.xms | -0.012 | xc2.xms | none | none |
| z-turn | fast_hot | 0.045 | xc2.xri |  |  | none | none |
| z-long | tt | 0.113 | xc2.xpi |  |  | 0.86 to 0.98 | none |
| z-long | slow_cold | 0.015 | xc2.xms | 0.001 | xc2.xms | none | none |
| z-long | fast_hot | 0.051 | xc2.xpi |  |  | none | none |
| y-q4n | tt | 0.121 | xc2.xpi |  |  | 0.83 to 0.99 | none |
| y-q4n | slow_cold | 0.022 | xc2.xms | 0.006 | xc2.xms | none | none |
| y-q4n | fast_hot | 0.053 | xc2.xpi |  |  | none | none |
| y-q4n-long | tt | 0.115 | xc2.xpi |  |  | 0.83 to 0.97 | none |
| y-q4n-long | slow_cold | 0.002 | xc2.xms | -0.013 | xc2.xms | none | none |
| y-q4n-long | fast_hot | 0.051 | xc2.xpi |  |  | none | none |
| y-rz | tt | 0.121 | xc2.xpi |  |  | 0.83 to 0.99 | none |
| y-rz | slow_cold | 0.022 | xc2.xms | 0.006 | xc2.xms | none | none |
| y-rz | fast_hot | 0.053 | xc2.xpi |  |  | none | none |
| y-cc2 | tt | 0.121 | xc2.xpi |  |  | 0.83 to 0.99 | none |
| y-cc2 | slow_cold | 0.022 | xc2.xms | 0.005 | xc2.xms | none | none |
| y-cc2 | fast_hot | 0.053 | xc2.xpi |  |  | none | none |
| y-cc4 | tt | 0.121 | xc2.xpi |  |  | 0.83 to 0.99 | none |
| y-cc4 | slow_cold | 0.022 | xc2.xms | 0.005 | xc2.xms | none | none |
| y-cc4 | fast_hot | 0.053 | xc2.xpi |  |  | none | none |
| y-cc8 | tt | 0.121 | xc2.xpi |  |  | 0.83 to 0.99 | none |
| y-cc8 | slow_cold | 0.022 | xc2.xms | 0.005 | xc2.xms | none | none |
| y-cc8 | fast_hot | 0.053 | xc2.xpi |  |  | none | none |
| y-rc2 | tt | 0.121 | xc2.xpi |  |  | 0.83 to 0.99 | none |
| y-rc2 | slow_cold | 0.022 | xc2.xms | 0.005 | xc2.xms | none | none |
| y-rc2 | fast_hot | 0.053 | xc2.xpi |  |  | none | none |
| y-rc4 | tt | 0.121 | xc2.xpi |  |  | 0.83 to 0.99 | none |
| y-rc4 | slow_cold | 0.022 | xc2.xms | 0.005 | xc2.xms | none | none |
| y-rc4 | fast_hot | 0.053 | xc2.xpi |  |  | none | none |
| y-bypass | tt | 0.121 | xc2.xpi |  |  | 0.83 to 0.99 | none |
| y-bypass | slow_cold | 0.022 | xc2.xms | 0.006 | xc2.xms | none | none |
| y-bypass | fast_hot | 0.053 | xc2.xpi |  |  | none | none |
| m-pm | tt | 0.038 | xc1.xpci |  |  | none | none |
| m-pm | slow_cold | 0.022 | xc2.xms | 0.006 | xc2.xms | none | none |
| m-pm | fast_hot | -0.019 | xc1.xpci |  |  | none | none |
| m-nm | tt | 0.034 | xc1.xpci |  |  | none | none |
| m-nm | slow_cold | 0.025 | xc2.xms | 0.008 | xc2.xms | none | none |
| m-nm | fast_hot | -0.023 | xc1.xpci |  |  | none | none |
| m-p25 | tt | 0.029 | xc1.xpci |  |  | none | none |
| m-p25 | slow_cold | 0.012 | xc2.xms | -0.001 | xc2.xms | none | none |
| m-p25 | fast_hot | -0.050 | xc1.xpci |  |  | none | none |
| m-p35 | tt | 0.025 | xc1.xpci |  |  | none | none |
| m-p35 | slow_cold | -0.011 | xc2.xmk | -0.022 | xc2.xmk | none | none |
| m-p35 | fast_hot | -0.054 | xc1.xpci |  |  | none | none |
| m-n05 | tt | 0.030 | xc1.xpci |  |  | none | none |
| m-n05 | slow_cold | -0.009 | xc2.xms | -0.021 | xc2.xms | none | none |
| m-n05 | fast_hot | -0.050 | xc1.xpci |  |  | none | none |
| m-n1 | tt | 0.029 | xc1.xpci |  |  | none | none |
| m-n1 | slow_cold | 0.028 | xc2.xms | 0.015 | xc2.xms | none | none |
| m-n1 | fast_hot | -0.050 | xc1.xpci |  |  | none | none |
| m-n15 | tt | 0.028 | xc1.xpci |  |  | none | none |
| m-n15 | slow_cold | 0.039 | xc2.xmk | 0.027 | xc2.xmk | none | none |
| m-n15 | fast_hot | -0.050 | xc1.xpci |  |  | none | none |
| m-pm05 | tt | 0.075 | xc2.xpi |  |  | none | 8, 15 |
| m-pm05 | slow_cold | 0.028 | xc2.xms | 0.014 | xc2.xms | none | none |
| m-pm05 | fast_hot | 0.034 | xc2.xpi |  |  | none | 15 |
| m-p20 | tt | 0.074 | xc2.xpi |  |  | none | 8, 15 |
| m-p20 | slow_cold | 0.028 | xc2.xms | 0.014 | xc2.xms | none | 15 |
| m-p20 | fast_hot | 0.031 | xc2.xpi |  |  | none | 15 |
| m-m4 | tt | 0.076 | xc2.xpi |  |  | none | 8, 15 |
| m-m4 | slow_cold | 0.028 | xc2.xms | 0.015 | xc2.xms | none | none |
| m-m4 | fast_hot | 0.033 | xc2.xpi |  |  | none | 15 |
| m-cc2 | tt | 0.076 | xc2.xpi |  |  | none | 8, 15 |
| m-cc2 | slow_cold | 0.028 | xc2.xms | 0.015 | xc2.xms | none | none |
| m-cc2 | fast_hot | 0.033 | xc2.xpi |  |  | none | 15 |
| m-cc2two | tt | 0.076 | xc2.xpi |  |  | none | 8, 15 |
| m-cc2two | slow_cold | 0.028 | xc2.xms | 0.015 | xc2.xms | none | none |
| m-cc2two | fast_hot | 0.033 | xc2.xpi |  |  | none | 15 |
| m-rc | tt | 0.076 | xc2.xpi |  |  | none | 8, 15 |
| m-rc | slow_cold | 0.028 | xc2.xms | 0.015 | xc2.xms | none | none |
| m-rc | fast_hot | 0.033 | xc2.xpi |  |  | none | 15 |
| b-replicas | tt | 0.102 | xc2.xni |  |  | 0.91 to 1.00 | none |
| b-replicas | slow_cold | 0.029 | xc2.xms | 0.015 | xc2.xms | none | none |
| b-replicas | fast_hot | 0.029 | xc1.xpci |  |  | none | none |
| b-cascode | tt | 0.102 | xc2.xni |  |  | 0.84 to 1.00 | 8, 15 |
| b-cascode | slow_cold | 0.029 | xc2.xms | 0.015 | xc2.xms | none | none |
| b-cascode | fast_hot | 0.059 | xc2.xni |  |  | none | 15 |
| b-zp1 | tt | 0.069 | xc2.xno1 |  |  | none | none |
| b-zp1 | slow_cold | 0.028 | xc2.xms | 0.014 | xc2.xms | none | none |
| b-zp1 | fast_hot | 0.022 | xc2.xno1 |  |  | none | none |
| b-zp2-8 | tt | 0.102 | xc2.xni |  |  | 0.84 to 1.00 | none |
| b-zp2-8 | slow_cold | 0.028 | xc2.xms | 0.015 | xc2.xms | none | none |
| b-zp2-8 | fast_hot | 0.059 | xc2.xni |  |  | none | none |
| b-zp2-12 | tt | 0.102 | xc2.xni |  |  | 0.84 to 1.00 | none |
| b-zp2-12 | slow_cold | 0.028 | xc2.xms | 0.015 | xc2.xms | none | none |
| b-zp2-12 | fast_hot | 0.059 | xc2.xni |  |  | none | none |
| s | tt | 0.102 | xc2.xni |  |  | 0.84 to 1.00 | none |
| s | slow_cold | 0.028 | xc2.xms | 0.015 | xc2.xms | none | none |
| s | fast_hot | 0.059 | xc2.xni |  |  | none | none |
| s-zp2-8 | tt | 0.102 | xc2.xni |  |  | 0.84 to 1.00 | 15 |
| s-zp2-8 | slow_cold | 0.028 | xc2.xms | 0.015 | xc2.xms | none | none |
| s-zp2-8 | fast_hot | 0.059 | xc2.xni |  |  | none | none |
| s-r500 | tt | 0.102 | xc2.xni |  |  | 0.84 to 1.00 | none |
| s-r500 | slow_cold | 0.028 | xc2.xms | 0.015 | xc2.xms | none | none |
| s-r500 | fast_hot | 0.059 | xc2.xni |  |  | none | none |
| s-r700 | tt | 0.102 | xc2.xni |  |  | 0.84 to 1.00 | none |
| s-r700 | slow_cold | 0.028 | xc2.xms | 0.015 | xc2.xms | none | none |
| s-r700 | fast_hot | 0.059 | xc2.xni |  |  | none | none |
| s-r1000 | tt | 0.102 | xc2.xni |  |  | 0.84 to 1.00 | none |
| s-r1000 | slow_cold | 0.028 | xc2.xms | 0.015 | xc2.xms | none | none |
| s-r1000 | fast_hot | 0.059 | xc2.xni |  |  | none | none |
| s-r1400 | tt | 0.102 | xc2.xni |  |  | 0.84 to 1.00 | none |
| s-r1400 | slow_cold | 0.028 | xc2.xms | 0.015 | xc2.xms | none | none |
| s-r1400 | fast_hot | 0.059 | xc2.xni |  |  | none | none |
| s-po22 | tt | 0.102 | xc2.xni |  |  | 0.84 to 1.00 | none |
| s-po22 | slow_cold | 0.028 | xc2.xms | 0.015 | xc2.xms | none | none |
| s-po22 | fast_hot | 0.059 | xc2.xni |  |  | none | none |
| s-follower | tt | 0.102 | xc2.xni |  |  | 0.84 to 1.00 | none |
| s-follower | slow_cold | 0.028 | xc2.xms | 0.014 | xc2.xms | none | none |
| s-follower | fast_hot | 0.059 | xc2.xni |  |  | none | none |
| s-turn | tt | 0.102 | xc2.xni |  |  | 0.84 to 1.00 | none |
| s-turn | slow_cold | 0.028 | xc2.xms | 0.015 | xc2.xms | none | none |
| s-turn | fast_hot | 0.059 | xc2.xni |  |  | none | none |
| s-q8 | tt | 0.102 | xc2.xni |  |  | 0.84 to 1.02 | none |
| s-q8 | slow_cold | 0.034 | xc2.xms | 0.020 | xc2.xms | none | none |
| s-q8 | fast_hot | 0.058 | xc1.xpci |  |  | none | none |
| s-g2 | tt | 0.102 | xc2.xni |  |  | 0.85 to 1.02 | none |
| s-g2 | slow_cold | 0.034 | xc2.xms | 0.020 | xc2.xms | none | none |
| s-g2 | fast_hot | 0.058 | xc1.xpci |  |  | none | none |
| t-lean | tt | 0.104 | xc2.xni |  |  | 0.87 to 1.01 | none |
| t-lean | slow_cold | 0.013 | xc2.xmk | 0.000 | xc2.xmk | none | none |
| t-lean | fast_hot | 0.041 | xc2.xpci |  |  | none | none |
| t | tt | 0.104 | xc2.xni |  |  | 0.87 to 0.99 | none |
| t | slow_cold | 0.013 | xc2.xmk | 0.000 | xc2.xmk | none | none |
| t | fast_hot | 0.041 | xc2.xpci |  |  | none | none |
| t-r1 | tt | 0.104 | xc2.xni |  |  | 0.87 to 0.99 | none |
| t-r1 | slow_cold | 0.013 | xc2.xmk | 0.000 | xc2.xmk | none | none |
| t-r1 | fast_hot | 0.041 | xc2.xpci |  |  | none | none |
| u | tt | 0.103 | xc2.xni |  |  | 0.87 to 0.99 | none |
| u | slow_cold | 0.016 | xc1.xmk | 0.015 | xc2.xms | none | none |
| u | fast_hot | 0.043 | xc2.xpci |  |  | none | none |
| u-io25 | tt | 0.103 | xc2.xni |  |  | 0.89 to 0.97 | none |
| u-io25 | slow_cold | 0.001 | xc1.xms | 0.001 | xc1.xms | none | none |
| u-io25 | fast_hot | 0.043 | xc2.xpci |  |  | none | none |
| u-r2 | tt | 0.103 | xc2.xni |  |  | 0.87 to 0.99 | none |
| u-r2 | slow_cold | 0.016 | xc1.xmk | 0.015 | xc2.xms | none | none |
| u-r2 | fast_hot | 0.043 | xc2.xpci |  |  | none | none |
| v | tt | 0.087 | xc2.xpci |  |  | none | none |
| v | slow_cold | 0.010 | xc1.xms | 0.010 | xc1.xms | none | none |
| v | fast_hot | 0.006 | xc2.xpci |  |  | none | none |
| w | tt | 0.087 | xc2.xpci |  |  | none | none |
| w | slow_cold | 0.010 | xc1.xms | 0.010 | xc1.xms | none | none |
| w | fast_hot | 0.006 | xc2.xpci |  |  | none | none |
| w2 | tt | 0.087 | xc2.xpci |  |  | none | none |
| w2 | slow_cold | 0.016 | xc1.xmk | 0.015 | xc2.xms | none | none |
| w2 | fast_hot | 0.006 | xc2.xpci |  |  | none | none |

### Supply at fast_hot, code 15 (uA; bench lone_cccii1_8, lone_cccii2_15 and their _high copies with every bias 10% higher)

| variant | CCCII1 | CCCII2 | both conveyors | bias branches | both conveyors, bias +10% | bias branches, bias +10% |
| --- | --- | --- | --- | --- | --- | --- |
| z | 30.9 | 60.7 | 91.7 | 32.1 | 99.4 | 35.3 |
| z-rz700 | 30.9 | 60.7 | 91.7 | 32.1 | 99.4 | 35.3 |
| z-rz700-ideal | 30.9 | 62.1 | 93.1 | 32.1 | 101.0 | 35.3 |
| z-q4 | 30.9 | 57.9 | 88.8 | 21.0 | 96.2 | 23.1 |
| z-po | 30.9 | 60.7 | 91.7 | 32.1 | 99.4 | 35.3 |
| z-turn | 30.9 | 127.8 | 158.7 | 32.1 | 171.8 | 35.3 |
| z-long | 30.9 | 62.1 | 93.0 | 32.1 | 100.9 | 35.3 |
| y-q4n | 30.9 | 56.0 | 86.9 | 21.0 | 94.1 | 23.1 |
| y-q4n-long | 30.9 | 56.3 | 87.3 | 21.0 | 94.6 | 23.1 |
| y-rz | 30.9 | 56.0 | 86.9 | 21.0 | 94.1 | 23.1 |
| y-cc2 | 30.9 | 56.0 | 86.9 | 21.0 | 94.1 | 23.1 |
| y-cc4 | 30.9 | 56.0 | 86.9 | 21.0 | 94.1 | 23.1 |
| y-cc8 | 30.9 | 56.0 | 86.9 | 21.0 | 94.1 | 23.1 |
| y-rc2 | 30.9 | 56.0 | 86.9 | 21.0 | 94.1 | 23.1 |
| y-rc4 | 30.9 | 56.0 | 86.9 | 21.0 | 94.1 | 23.1 |
| y-bypass | 30.9 | 56.0 | 86.9 | 21.0 | 94.1 | 23.1 |
| m-pm | 31.2 | 56.7 | 87.9 | 21.0 | 95.3 | 23.1 |
| m-nm | 30.2 | 54.6 | 84.9 | 21.0 | 92.0 | 23.2 |
| m-p25 | 25.2 | 48.5 | 73.6 | 21.0 | 80.6 | 23.2 |
| m-p35 | 24.7 | 48.0 | 72.8 | 21.0 | 79.8 | 23.1 |
| m-n05 | 25.0 | 48.3 | 73.4 | 21.0 | 80.3 | 23.1 |
| m-n1 | 25.3 | 48.6 | 73.9 | 21.0 | 80.8 | 23.2 |
| m-n15 | 25.4 | 48.8 | 74.2 | 21.0 | 81.2 | 23.2 |
| m-pm05 | 24.8 | 47.7 | 72.5 | 21.0 | 79.4 | 23.2 |
| m-p20 | 25.4 | 48.6 | 73.9 | 21.0 | 80.9 | 23.2 |
| m-m4 | 25.4 | 47.9 | 73.3 | 21.0 | 80.1 | 23.2 |
| m-cc2 | 25.4 | 47.9 | 73.3 | 21.0 | 80.1 | 23.2 |
| m-cc2two | 25.4 | 47.9 | 73.3 | 21.0 | 80.1 | 23.2 |
| m-rc | 25.4 | 47.9 | 73.3 | 21.0 | 80.1 | 23.2 |
| b-replicas | 25.3 | 47.8 | 73.1 | 8.2 | 80.0 | 9.0 |
| b-cascode | 25.3 | 47.8 | 73.1 | 8.2 | 80.0 | 9.0 |
| b-zp1 | 25.3 | 47.8 | 73.1 | 8.2 | 80.0 | 9.0 |
| b-zp2-8 | 25.3 | 47.8 | 73.1 | 8.2 | 80.0 | 9.0 |
| b-zp2-12 | 25.3 | 47.8 | 73.1 | 8.2 | 80.0 | 9.0 |
| s | 22.7 | 47.8 | 70.5 | 5.2 | 77.1 | 5.7 |
| s-zp2-8 | 22.7 | 47.8 | 70.5 | 5.2 | 77.1 | 5.7 |
| s-r500 | 22.7 | 47.8 | 70.5 | 5.2 | 77.1 | 5.7 |
| s-r700 | 22.7 | 47.8 | 70.5 | 5.2 | 77.1 | 5.7 |
| s-r1000 | 22.7 | 47.8 | 70.5 | 5.2 | 77.1 | 5.7 |
| s-r1400 | 22.7 | 47.8 | 70.5 | 5.2 | 77.1 | 5.7 |
| s-po22 | 22.7 | 47.8 | 70.5 | 5.2 | 77.1 | 5.7 |
| s-follower | 20.5 | 43.7 | 64.2 | 5.2 | 70.2 | 5.7 |
| s-turn | 26.8 | 47.8 | 74.6 | 5.2 | 81.6 | 5.7 |
| s-q8 | 22.7 | 47.4 | 70.1 | 4.3 | 76.7 | 4.7 |
| s-g2 | 22.7 | 39.9 | 62.6 | 3.3 | 68.4 | 3.7 |
| t-lean | 22.1 | 47.2 | 69.3 | 5.2 | 75.8 | 5.7 |
| t | 38.1 | 47.2 | 85.3 | 6.7 | 93.3 | 7.3 |
| t-r1 | 38.1 | 47.2 | 85.3 | 6.7 | 93.3 | 7.3 |
| u | 38.1 | 47.9 | 86.0 | 6.7 | 94.0 | 7.3 |
| u-io25 | 47.0 | 47.9 | 94.9 | 7.4 | 103.8 | 8.2 |
| u-r2 | 38.1 | 47.9 | 86.0 | 6.7 | 94.0 | 7.3 |
| v | 41.7 | 47.9 | 89.7 | 7.0 | 98.1 | 7.7 |
| w | 41.7 | 47.9 | 89.7 | 7.0 | 98.1 | 7.7 |
| w2 | 38.2 | 47.9 | 86.1 | 6.7 | 94.2 | 7.3 |
<!-- tables end -->
