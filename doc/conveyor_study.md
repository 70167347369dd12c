# Conveyor X-stage study

We chose the conveyor's X stage on schematic before any layout. Every candidate
is simulated inside the allpass loop with both conveyors at transistor level,
ideal reference currents and a cap_mim_m3_1 capacitor, at the three lock
corners (tt, slow_cold and fast_hot with the resistor and capacitor files of
each). The capacitor of each variant is set for 2 MHz at tt, code 8, from its
own Rx2. `make study` reruns everything (`tclsh study/conveyor/run.tcl`, then
`tclsh study/conveyor/report.tcl`, which writes the tables below); the decks are
written by study/conveyor/benches.tcl and land in
build/study/conveyor/VARIANT/CORNER/BENCH/deck.cir.

## Candidates

Both candidates share the output stage. I3, the current of the upper X device
(an nfet whose source is X), is copied by a p mirror. A diode at vdd - VSG
leaves M3 no drain voltage at slow_cold (a 50/0.15 pfet needs 0.78 V at 2 uA
there, by the plan's Headroom table, which puts the diode below X), so the p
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
| 1a | candidate 1 as planned: the mixed translinear loop with a stacked input branch, the n half in moderate inversion (W/L 3/0.5), the p half in weak inversion (50/0.15), bodies at the sources |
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

## Recovery from a rail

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
The loop bench on the extracted cells (doc/conveyor.md) repeats the transient
check in sign-off.

## Choice

We chose variant 1f-wide: candidate 1 in forward-biased wells, with g1 = 1/4,
g2 = 1/2 and g3 = 4, and CCCII1's p cascodes four times as wide as their
replica. None of the variants meets every study limit. 1f-wide is the closest
of those that cannot latch: 1f is a little better on THD and margin but latches
at eight of nine points. Its misses, each listed in signoff/pending:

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

The supply limit is the plan's 110 uA target at fast_hot, code 15, for the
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

The loop's gain deviates by 1.4 dB to 1.7 dB between f0/10 and 10 f0, which is
the Rx1 Cin peak the plan predicts with Rx1 near Rx2. The gain rows belong to
the allpass issue, which will raise IO1 or shrink the input node's capacitance.

<!-- tables begin -->
Tables written by study/conveyor/report.tcl from the results of `make study`.
Each bench named below is a deck in build/study/conveyor/VARIANT/CORNER/BENCH/deck.cir.

### Variants

| variant | candidate | loop bodies | n half (W/L, um) | p half (W/L, um) | g1 g2 g3 | turn units | IO1 (uA) | IO2 at code 8 (uA) | C (pF) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1a | 1 | source, source | 3/0.5 | 8 x 6.25/0.15 | 0.25 0.5 4 | 3 / 4 | 4.0 | 4.5 | 4.1 |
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
| 1a | 2.98 | 11.89 | 2.54 | 11.92 | 37.73 | 8.47 |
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
| 1a | 1.879 | 1.036 | 2.635 | 1.30 | -10.79 | 1.53 |
| 1f | 1.839 | 1.465 | 2.542 | 1.33 | -1.55 | 1.57 |
| 1f-paper | 1.894 | 1.508 | 2.619 | 1.38 | 1.19 | 1.64 |
| 1f-turn4 | 1.885 | 1.498 | 2.613 | 1.75 | -1.54 | 2.06 |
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

The bias branches are the four replica branches of each conveyor (2 IO + 2 unit currents), with the ideal references of the study; the DAC and the reference itself are not counted.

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
| 2 | 0.223, 0.217 | 0.216, 0.201 | 0.122, 0.005 | 1.021, 0.950 | 0.222, 0.192 | 0.195, 0.167 | 0.145, 0.113 | 1.089, 1.066 |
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
<!-- tables end -->
