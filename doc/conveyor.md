# Conveyor cells

The conveyor (CCCII) is drawn once, in xschem/cccii.sch, and built in two size
sets from design/sizes.tcl: cccii1, the input conveyor biased by IO1, and
cccii2, the tuning conveyor biased by IO2 from the DAC. The X stage is
candidate 1 of the study (doc/conveyor_study.md): a mixed translinear loop
with a stacked input branch, both halves in forward-biased wells. I3, the
current of the upper X device, is copied by a p mirror whose gate is driven by
an nfet follower from M3's drain; I4 is copied by a low-voltage cascode n
mirror; the z- outputs take both through one turn each.

## Ports

| port | direction | meaning |
|---|---|---|
| y | in | Y input, high impedance |
| x | inout | X terminal; vx = vy + Rx ix |
| zp | out | z+ output, delivers -g ix to its node |
| zn1, zn2 | out | z- outputs, deliver +g ix to their nodes |
| vdd, vss | supply | 1.8 V and ground |
| bp, bn | in | gates of the input-branch source and sink (and the follower sink), from diode-connected replicas of those devices carrying IO |
| vcp, vcn | in | cascode gates, from a 4/0.5 replica at one unit's current whose source sits one cascode drop (0.22 V) inside the rail |
| wn | in | p-well of the n loop devices, held 0.3 V above vcm |
| wp | in | n-well of the p loop devices, held 0.3 V below vcm |

The gains are mirror unit ratios. cccii1 has g = 1 on zp and zn2 and 1/4 on
zn1 (g1); cccii2 has g2 = 1/2 on zp and g3/2 = 2 on each z- output. The bias
inputs are driven by the allpass core's local bias; the benches drive them
from ideal references through replica devices.

The two size sets differ in one more place. In cccii1 every p cascode (group
pcascode) is 16 um wide per unit against the 4 um replica, so at full gate
drive it passes about four times the current of cccii2's. In the allpass loop CCCII2's z+ output pushes node cap
away from vcm and CCCII1's z- output must pull it back with four times the
current (g3). With equal cascodes CCCII1 clips first and the loop latches with
cap 0.2 V to 0.6 V below vcm; doc/conveyor_study.md shows the rest points.

## Layout

layout/generator.tcl builds both cells from the netlist that xschem writes
(build/netlist/CELL.spice) and one placement file for both (layout/cccii.place.tcl). The
n loop devices and the follower sit in isolated p-wells inside deep n-well,
the p loop devices in their own n-well on wp; every other device sits on the
substrate or on a vdd n-well, with guard rings. Signals run on met1 and met2;
met3 and above stay free for the allpass core's capacitor. The wide turn
cascodes make cccii1 taller than cccii2.

| cell | size (um) | area (um²) |
|---|---|---|
| cccii1 | 42.35 x 42.63 | 1810.9 |
| cccii2 | 42.78 x 31.43 | 1348.7 |

Areas are the figures cccii1.area_um2 and cccii2.area_um2 of `signoff run
signoff/phaser.toml`.

## Characterisation

The conveyor bench (xschem/tb_cccii.sch) holds Y and the outputs at vcm
through sense sources and feeds X from a current source. It prints Rx at the
bias of codes 0, 8 and 15 (IO1 scaled by the same ratios for cccii1), and α,
γ1 and γ2 (each output's gain over its nominal gain) and β at the design bias.
Rx of the schematic cccii2 is compared with 1/(gm + gmbs + gds) of its two X
devices at every corner in tests/rx.test and agrees within 10% (1/(gm3 + gm4)
alone reads about 30% high, because the wells are held, not tied to X).

The loop bench (xschem/tb_loop.sch) wires both extracted cells as the allpass
loop, with the node capacitance from design/sizes.tcl as an ideal capacitor
and no input. Node cap is held at vss or at vdd for 1 us and released, at codes
0, 8 and 15, and after 20 us cap and iin must lie within 100 mV of vcm (rows
loop_recovery_cap and loop_recovery_iin of signoff/phaser.toml). The operating
point lies within 53 mV of vcm at every corner, and a latched loop sits 200 mV
or more away. The end values move by a few mV from run to run with the time
steps (a change of C alone moved iin at fast_hot from 7 mV to 13 mV), which is
the transient's tolerance, far inside the bound. The planted fault
tests/faults/cccii1_narrow_cascodes.patch narrows cccii1's p cascodes to the
replica width and must fail the cap row.

<!-- tables begin -->
Tables written by characterise/conveyor.tcl (make characterise) from `signoff sim signoff/phaser.toml BENCH --corner CORNER` on the extracted cells; outputs in build/characterise.

### CCCII1 (IO1 fixed)

| corner | Rx, low bias (kΩ) | Rx, design bias (kΩ) | Rx, high bias (kΩ) | α, zp1 | α, zp2 | γ, zn | β |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 11.95 | 3.82 | 2.55 | 1.0013 | 1.0013 | 1.0015 | 0.9558 |
| slow_cold | 12.03 | 3.94 | 2.87 | 1.0009 | 1.0009 | 0.9997 | 0.8414 |
| fast_hot | 11.83 | 3.99 | 2.69 | 0.9931 | 0.9931 | 0.9956 | 0.9505 |

### CCCII2 (IO2 at codes 0, 8 and 15)

| corner | Rx, low bias (kΩ) | Rx, design bias (kΩ) | Rx, high bias (kΩ) | α, zp1 | α, zp2 | β |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 19.82 | 6.30 | 4.13 | 1.0013 | 1.0013 | 0.9593 |
| slow_cold | 20.38 | 6.35 | 4.18 | 1.0008 | 1.0008 | 0.9383 |
| fast_hot | 18.58 | 6.33 | 4.23 | 0.9881 | 0.9881 | 0.9474 |

### Both conveyors in the allpass loop (bench loop)

Largest response of ix1 to iin from 30 MHz to 1 GHz at each code, with its frequency, and the largest distance from vcm 20 us after node cap is released from either rail, over codes 0, 8 and 15.

| corner | code 0 (dB at MHz) | code 8 | code 15 | node cap (mV) | node iin (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.23 at 30 | 0.48 at 30 | 0.70 at 131 | 4.1 | 3.2 |
| slow_cold | 0.20 at 30 | 0.41 at 113 | 0.64 at 147 | 6.2 | 5.9 |
| fast_hot | 0.21 at 30 | 0.67 at 30 | 0.77 at 30 | 1.1 | 4.5 |

The worst response is 0.77 dB at fast_hot.

<!-- tables end -->
