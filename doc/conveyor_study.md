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
drain is part of the cell. I4 is copied by a low-voltage cascode n mirror. Every mirror is cascoded
with its input held at its outputs' drain voltage, and the z- outputs take I3
and I4 through one turn each, scaled 1:2 against the two z- outputs.

| variant | what it is |
|---|---|
| 1a | candidate 1 as planned: the mixed translinear loop with a stacked input branch, the n half in moderate inversion (W/L 3/0.5), the p half in weak inversion (50/0.15), bodies at the sources |
| 1f | candidate 1 with both loop halves in wells forward biased by 0.3 V about vcm (p-well at vcm + 0.3 V inside deep n-well, n-well at vcm - 0.3 V), p half 100/0.15 |
| 1f-paper | 1f with the paper's gains g1 = g2 = 1, g3 = 2 |
| 1f-turn4 | 1f with the turns scaled 1:4 instead of 1:2 |
| 2 | candidate 2: the loop gates driven by source followers from Y (a pfet for M3's gate, an nfet for M4's), fed from sources at the rails |

Candidate 3 (an X stage of one device type) was not built.

The forward-biased wells are the main finding. At slow_cold the loop needs
VGS(n) + VSG(p) plus two saturation voltages and two 100 mV margins within
1.71 V, and with the pfet near 0.78 V at 2 uA that leaves nothing. A 0.3 V
forward bias lowers VGS by 77 mV on the 3/0.5 nfet and 81 mV on the 100/0.15
pfet at slow_cold, while the junctions carry at most 1 nA (the well table
below). A
common well also puts both halves' bodies at a fixed voltage, which brings the
n and p laws closer than tied bodies do.

A second finding is that the loop has a second, stable operating point with
node cap far from vcm and ix2 many times IO. The study decks start every
operating point from node voltages found with cap swept near vcm, and the
start-up bench of the reference issue must show which state the real block
reaches.

## Choice

We chose variant 1f: candidate 1 in forward-biased wells, with g1 = 1/4,
g2 = 1/2 and g3 = 4. None of the variants meets every study limit. 1f is the
closest, and it is the only one that keeps a positive margin at slow_cold
without a signal. Its misses, each listed in signoff/pending:

| limit | 1f | miss |
|---|---|---|
| THD of ix1, 20 uApp at f0, code 8, at most 1.5% | 2.19%, 2.18%, 1.52% | 0.69 points over at tt |
| margin above saturation at slow_cold, code 15, input peak, at least 100 mV | -10 mV (input-branch source of CCCII2) | 110 mV short |
| output-path lag at f0, at most 2 degrees | CCCII1 z- paths 2.22, 1.99, 2.50 | 0.5 degrees over at fast_hot |
| Iq/IO within 10% across corners | CCCII1 0.83, 0.60, 1.34 | -35% to +45% |
| abs(eγ1 + eγ2 - eα2) at most 1.5% | 0.13%, 0.05%, 0.58% | met |

The supply of the two conveyors at fast_hot, code 15, is 127 uA, over the
120 uA row before the reference is counted. Most of it is the quiescent current
of the z- outputs (g3 Iq2) and their 1:2 turns, which the THD needs: a behavioural,
matched sinh-law X stage in the same loop gives 1.84% at g3 Iq2 = 12 uA and
0.84% at 18 uA (the behavioural table below), so THD and supply trade directly
through g3 Iq2. The paper's
gains save 22 uA but double the THD, and 1:4 turns save the same and break the
lag limit. Iq/IO rises from tt to fast_hot through the pfet's DIBL at
L = 0.15 um and falls at slow_cold, so the supply will be budgeted at fast_hot
from the simulated reference, as the plan says.

The loop's gain deviates by 1.3 dB to 1.6 dB between f0/10 and 10 f0, which is
the Rx1 Cin peak the plan predicts with Rx1 near Rx2. The gain rows belong to
the allpass issue, which will raise IO1 or shrink the input node's capacitance.

<!-- tables begin -->
Tables written by study/conveyor/report.tcl from the results of `make study`.
Each bench named below is a deck in build/study/conveyor/VARIANT/CORNER/BENCH/deck.cir.

### Variants

| variant | candidate | loop bodies | n half (W/L, um) | p half (W/L, um) | g1 g2 g3 | turn units | IO1 (uA) | IO2 at code 8 (uA) | C (pF) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1a | 1 | source, source | 3/0.5 | 50/0.15 | 0.25 0.5 4 | 3 / 4 | 4.0 | 4.5 | 4.06 |
| 1f | 1 | forward, forward | 3/0.5 | 100/0.15 | 0.25 0.5 4 | 3 / 4 | 4.0 | 4.5 | 5.91 |
| 1f-paper | 1 | forward, forward | 3/0.5 | 100/0.15 | 1 1 2 | 4 / 2 | 4.0 | 4.5 | 11.82 |
| 1f-turn4 | 1 | forward, forward | 3/0.5 | 100/0.15 | 0.25 0.5 4 | 1 / 2 | 4.0 | 4.5 | 5.91 |
| 2 | 2 | source, source | 3/0.5 | 50/0.15 | 0.25 0.5 4 | 3 / 4 | 4.0 | 4.5 | 2.38 |

### THD of ix1 at f0, code 8 (percent; bench tran_8_20 and tran_8_80)

| variant | tt 20 uApp | slow_cold 20 uApp | fast_hot 20 uApp | tt 80 uApp | slow_cold 80 uApp | fast_hot 80 uApp |
| --- | --- | --- | --- | --- | --- | --- |
| 1a | 3.13 | 11.52 | 2.63 | 11.99 | 36.21 | 8.69 |
| 1f | 2.19 | 2.18 | 1.52 | 10.00 | 20.44 | 6.61 |
| 1f-paper | 4.83 | 6.37 | 3.41 | 21.48 | 51.10 | 12.72 |
| 1f-turn4 | 2.35 | 2.38 | 1.67 | 10.77 | 21.34 | 9.21 |
| 2 | 8.13 | 11.78 | 9.39 | 21.93 | 45.54 | 23.59 |

### Loop f0 and gain at code 8 (bench ac_8)

| variant | f0 tt (MHz) | f0 slow_cold (MHz) | f0 fast_hot (MHz) | gain deviation tt (dB) | gain deviation slow_cold (dB) | gain deviation fast_hot (dB) |
| --- | --- | --- | --- | --- | --- | --- |
| 1a | 1.877 | 1.000 | 2.647 | 1.30 | -11.42 | 1.52 |
| 1f | 1.837 | 1.464 | 2.549 | 1.33 | -1.63 | 1.57 |
| 1f-paper | 1.892 | 1.504 | 2.627 | 1.38 | 1.19 | 1.64 |
| 1f-turn4 | 1.883 | 1.498 | 2.622 | 1.75 | -1.62 | 2.06 |
| 2 | 1.893 | 1.600 | 1.825 | 2.06 | 2.04 | 2.34 |

### Mirror gain errors at code 8 (percent; bench lone_cccii1_8 and lone_cccii2_8)

e is measured gain over nominal gain, less one, at 1 kHz. eα2 is the z+ output of CCCII2, eγ2 its z- outputs and eγ1 the first z- output of CCCII1.

| variant | corner | eα2 | eγ2 | eγ1 | abs(eγ1 + eγ2 − eα2) |
| --- | --- | --- | --- | --- | --- |
| 1a | tt | 0.071 | 0.096 | 0.113 | 0.138 |
| 1a | slow_cold | 0.041 | 0.016 | 0.036 | 0.011 |
| 1a | fast_hot | 0.218 | 0.396 | 0.324 | 0.502 |
| 1f | tt | 0.074 | 0.095 | 0.109 | 0.130 |
| 1f | slow_cold | -0.002 | -0.037 | -0.018 | 0.054 |
| 1f | fast_hot | 0.283 | 0.497 | 0.368 | 0.582 |
| 1f-paper | tt | 0.074 | 0.095 | 0.109 | 0.130 |
| 1f-paper | slow_cold | -0.002 | -0.037 | -0.018 | 0.054 |
| 1f-paper | fast_hot | 0.283 | 0.497 | 0.368 | 0.582 |
| 1f-turn4 | tt | 0.074 | 0.095 | 0.109 | 0.130 |
| 1f-turn4 | slow_cold | -0.002 | -0.037 | -0.018 | 0.054 |
| 1f-turn4 | fast_hot | 0.283 | 0.497 | 0.368 | 0.582 |
| 2 | tt | 0.062 | 0.097 | 0.116 | 0.152 |
| 2 | slow_cold | 0.042 | 0.033 | 0.051 | 0.042 |
| 2 | fast_hot | -0.001 | 0.103 | -0.013 | 0.092 |

### Phase lag of each output path at the loop's f0, code 8 (degrees; bench lone_cccii1_8 and lone_cccii2_8)

| variant | corner | CCCII1 z+ | CCCII1 z- first | CCCII1 z- second | CCCII2 z+ | CCCII2 z- first | CCCII2 z- second |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 1a | tt | 1.22 | 2.37 | 2.37 | 1.07 | 1.75 | 1.75 |
| 1a | slow_cold | 0.82 | 1.63 | 1.63 | 0.71 | 1.19 | 1.19 |
| 1a | fast_hot | 1.41 | 2.69 | 2.69 | 1.27 | 2.07 | 2.07 |
| 1f | tt | 1.23 | 2.22 | 2.22 | 1.06 | 1.66 | 1.66 |
| 1f | slow_cold | 1.08 | 1.99 | 1.99 | 0.95 | 1.49 | 1.49 |
| 1f | fast_hot | 1.39 | 2.50 | 2.50 | 1.30 | 2.01 | 2.01 |
| 1f-paper | tt | 1.29 | 2.43 | 2.43 | 1.06 | 1.68 | 1.68 |
| 1f-paper | slow_cold | 1.13 | 2.17 | 2.17 | 0.95 | 1.50 | 1.50 |
| 1f-paper | fast_hot | 1.47 | 2.74 | 2.74 | 1.30 | 2.03 | 2.03 |
| 1f-turn4 | tt | 1.20 | 3.35 | 3.35 | 1.02 | 2.01 | 2.01 |
| 1f-turn4 | slow_cold | 1.05 | 3.02 | 3.02 | 0.91 | 1.80 | 1.80 |
| 1f-turn4 | fast_hot | 1.37 | 3.79 | 3.79 | 1.26 | 2.44 | 2.44 |
| 2 | tt | 2.11 | 4.00 | 4.00 | 1.79 | 2.87 | 2.87 |
| 2 | slow_cold | 2.25 | 4.36 | 4.36 | 1.93 | 3.16 | 3.16 |
| 2 | fast_hot | 2.76 | 4.75 | 4.75 | 2.24 | 3.47 | 3.47 |

### X-stage quiescent over bias, Rx and supply (bench lone_cccii1_8, lone_cccii2_8, lone_cccii2_15)

Iq is the current of the upper X device with ix at zero; the spread is each corner's Iq/IO over the mean of the three, less one.

| variant | conveyor | code | corner | Iq/IO | spread | Rx (kΩ) | supply (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 1a | cccii1 | 8 | tt | 0.71 | -8% | 10.37 | 21.1 |
| 1a | cccii1 | 8 | slow_cold | 0.44 | -42% | 13.29 | 14.9 |
| 1a | cccii1 | 8 | fast_hot | 1.15 | +50% | 8.23 | 29.9 |
| 1a | cccii2 | 8 | tt | 0.67 | -7% | 9.80 | 37.2 |
| 1a | cccii2 | 8 | slow_cold | 0.41 | -42% | 12.71 | 24.8 |
| 1a | cccii2 | 8 | fast_hot | 1.07 | +49% | 7.95 | 54.8 |
| 1a | cccii2 | 15 | tt | 0.63 | -3% | 6.64 | 57.9 |
| 1a | cccii2 | 15 | slow_cold | 0.35 | -47% | 9.50 | 34.7 |
| 1a | cccii2 | 15 | fast_hot | 0.98 | +50% | 5.58 | 83.1 |
| 1f | cccii1 | 8 | tt | 0.83 | -10% | 7.13 | 23.5 |
| 1f | cccii1 | 8 | slow_cold | 0.60 | -35% | 7.97 | 18.6 |
| 1f | cccii1 | 8 | fast_hot | 1.34 | +45% | 5.75 | 33.5 |
| 1f | cccii2 | 8 | tt | 0.79 | -9% | 6.73 | 42.4 |
| 1f | cccii2 | 8 | slow_cold | 0.57 | -34% | 7.46 | 32.7 |
| 1f | cccii2 | 8 | fast_hot | 1.24 | +43% | 5.55 | 62.3 |
| 1f | cccii2 | 15 | tt | 0.75 | -7% | 4.57 | 66.2 |
| 1f | cccii2 | 15 | slow_cold | 0.53 | -34% | 5.12 | 50.0 |
| 1f | cccii2 | 15 | fast_hot | 1.13 | +41% | 3.94 | 93.9 |
| 1f-paper | cccii1 | 8 | tt | 0.83 | -10% | 7.13 | 27.6 |
| 1f-paper | cccii1 | 8 | slow_cold | 0.60 | -35% | 7.97 | 21.6 |
| 1f-paper | cccii1 | 8 | fast_hot | 1.34 | +45% | 5.75 | 40.2 |
| 1f-paper | cccii2 | 8 | tt | 0.79 | -9% | 6.73 | 30.0 |
| 1f-paper | cccii2 | 8 | slow_cold | 0.57 | -34% | 7.46 | 23.6 |
| 1f-paper | cccii2 | 8 | fast_hot | 1.24 | +43% | 5.55 | 42.7 |
| 1f-paper | cccii2 | 15 | tt | 0.75 | -7% | 4.57 | 47.0 |
| 1f-paper | cccii2 | 15 | slow_cold | 0.53 | -34% | 5.12 | 36.3 |
| 1f-paper | cccii2 | 15 | fast_hot | 1.13 | +41% | 3.94 | 64.7 |
| 1f-turn4 | cccii1 | 8 | tt | 0.83 | -10% | 7.13 | 20.2 |
| 1f-turn4 | cccii1 | 8 | slow_cold | 0.60 | -35% | 7.97 | 16.3 |
| 1f-turn4 | cccii1 | 8 | fast_hot | 1.34 | +45% | 5.75 | 28.2 |
| 1f-turn4 | cccii2 | 8 | tt | 0.79 | -9% | 6.73 | 35.3 |
| 1f-turn4 | cccii2 | 8 | slow_cold | 0.57 | -34% | 7.46 | 27.5 |
| 1f-turn4 | cccii2 | 8 | fast_hot | 1.24 | +43% | 5.55 | 51.1 |
| 1f-turn4 | cccii2 | 15 | tt | 0.75 | -7% | 4.57 | 55.2 |
| 1f-turn4 | cccii2 | 15 | slow_cold | 0.53 | -34% | 5.12 | 42.2 |
| 1f-turn4 | cccii2 | 15 | fast_hot | 1.13 | +41% | 3.94 | 77.2 |
| 2 | cccii1 | 8 | tt | 0.40 | +11% | 17.79 | 19.1 |
| 2 | cccii1 | 8 | slow_cold | 0.25 | -30% | 22.94 | 13.8 |
| 2 | cccii1 | 8 | fast_hot | 0.43 | +20% | 20.32 | 20.3 |
| 2 | cccii2 | 8 | tt | 0.38 | +15% | 16.69 | 29.1 |
| 2 | cccii2 | 8 | slow_cold | 0.23 | -30% | 22.09 | 19.9 |
| 2 | cccii2 | 8 | fast_hot | 0.38 | +15% | 19.95 | 29.8 |
| 2 | cccii2 | 15 | tt | 0.36 | +22% | 10.96 | 46.3 |
| 2 | cccii2 | 15 | slow_cold | 0.19 | -36% | 16.62 | 28.9 |
| 2 | cccii2 | 15 | fast_hot | 0.34 | +13% | 13.84 | 45.6 |

### Supply of both conveyors at fast_hot, code 15 (uA; CCCII1 from lone_cccii1_8, whose bias is fixed, and CCCII2 from lone_cccii2_15)

| variant | CCCII1 | CCCII2 | total |
| --- | --- | --- | --- |
| 1a | 29.9 | 83.1 | 113.0 |
| 1f | 33.5 | 93.9 | 127.4 |
| 1f-paper | 40.2 | 64.7 | 104.9 |
| 1f-turn4 | 28.2 | 77.2 | 105.4 |
| 2 | 20.3 | 45.6 | 65.9 |

### Headroom at code 15 (volts above saturation; bench window_15 and tran_15_20)

The least margin of any device of either conveyor at vcm, no signal, per corner, and at slow_cold at the two peaks of a 20 uApp input at f0. The vcm window is the stretch around vcm where every device keeps 100 mV.

| variant | corner | least margin, quiescent | device | least margin, input peak | device | vcm window (V) |
| --- | --- | --- | --- | --- | --- | --- |
| 1a | tt | 0.056 | xc2.xms |  |  | none |
| 1a | slow_cold | -0.044 | xc2.xms | failed |  | none |
| 1a | fast_hot | 0.030 | xc1.xpci |  |  | none |
| 1f | tt | 0.105 | xc1.xpci |  |  | 0.83 to 0.96 |
| 1f | slow_cold | 0.006 | xc2.xms | -0.010 | xc2.xms | none |
| 1f | fast_hot | 0.046 | xc2.xri |  |  | none |
| 1f-paper | tt | 0.117 | xc2.xms |  |  | 0.82 to 0.96 |
| 1f-paper | slow_cold | 0.002 | xc2.xms | -0.029 | xc2.xms | none |
| 1f-paper | fast_hot | 0.051 | xc2.xri |  |  | none |
| 1f-turn4 | tt | 0.105 | xc1.xpci |  |  | 0.83 to 0.96 |
| 1f-turn4 | slow_cold | 0.006 | xc2.xms | -0.010 | xc2.xms | none |
| 1f-turn4 | fast_hot | 0.046 | xc2.xri |  |  | none |
| 2 | tt | 0.079 | xc2.xms |  |  | none |
| 2 | slow_cold | -0.057 | xc1.xms | -0.071 | xc2.xms | none |
| 2 | fast_hot | -0.014 | xc1.xpci |  |  | none |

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
