# Conveyor cells

The conveyor (CCCII) is drawn once, in xschem/cccii.sch, and built in two size
sets from design/sizes.tcl: cccii1, the input conveyor biased by IO1, and
cccii2, the tuning conveyor biased by IO2 from the DAC. The sizes are variant
w2 of the conveyor study (Conveyor X-stage study). The X stage is a mixed
translinear loop with a stacked input branch at a quarter of the X-stage
current, both halves in forward-biased wells. I3, the current of the upper X
device, is copied by a p mirror whose gate is driven by an nfet follower from
M3's drain; I4 is copied by a low-voltage cascode n mirror. Each z+ output
takes a copy of both, and the z- output takes both through one turn each.

Every output group and the turn have a unit count in the size file, and a
count of zero leaves the group out of the netlist and the layout (xschem's
spice_ignore on its devices and its pin). So cccii2, which the allpass needs
only for its z+ outputs, has no zn port, no turn and no z- devices, and the
gate capacitor on d3 (group compensation, zero fingers in w2) is left out of
both cells.

## Ports

| port | direction | meaning |
|---|---|---|
| y | in | Y input, high impedance |
| x | inout | X terminal; vx = vy + Rx ix |
| zp1, zp2 | out | z+ outputs, each delivers -g ix to its node |
| zn | out | z- output, delivers +g ix to its node (cccii1 only) |
| vdd, vss | supply | 1.8 V and ground |
| bp, bn | in | gates of the input-branch source and sink (and the follower sink), from diode-connected replicas carrying half of IO with half the fingers |
| vcp, vcn | in | cascode gates, from a 4/2 replica at a quarter of one unit's current whose source sits one cascode drop (0.22 V) inside the rail |
| wn | in | p-well of the n loop devices, held 0.3 V above vcm |
| wp | in | n-well of the p loop devices, held 0.3 V below vcm |

The gains are mirror unit ratios, each output's units over the mirror input's:

| cell | zp1 | zp2 | zn | IO |
|---|---|---|---|---|
| cccii1 | 1 (to apn) | g1 = 1/4 (to cap) | 1 (to app) | 2 uA |
| cccii2 | g2 = 1/2 (to cap) | g3 = 4 (to iin) | none | (2 + code) x 112.5 nA |

g1 g3 = 2 g2, as the allpass connection needs. The bias inputs are driven by
the allpass core's local bias (Allpass core). The conveyor and loop
benches drive them from ideal references through the same replica devices
(wigwag::sizes::bench_replicas), with ideal sources for the cascode drops and
the well bias, which the core makes with resistors.

## Layout

layout/generator.tcl builds each cell from the netlist that xschem writes
(build/netlist/CELL.spice) and its own placement file (layout/CELL.place.tcl),
since cccii2 has no turn and no z- devices in its mirror rows. A member written ?NAME in a placement is placed
only where the netlist has it, which is how the gate capacitor on d3 follows
its finger count. The n loop devices and the follower sit in isolated p-wells
inside deep n-well, the p loop devices in their own n-well on wp; every other
device sits on the substrate or on a vdd n-well, with guard rings. Signals
run on met1 and met2; met3 and above stay free for the allpass core's
capacitor.

| cell | size (um) | area (um²) | wiring (fF) |
|---|---|---|---|
| cccii1 | 33.90 x 31.04 | 1051.9 | 248.8 |
| cccii2 | 34.20 x 30.64 | 1047.6 | 209.1 |

Areas and wiring are the figures CELL.area_um2 and CELL.wiring_fF of `signoff
run signoff/phaser.toml` on this commit; both cells pass drc, lvs and pex
there.

## Characterisation

The conveyor bench (xschem/tb_cccii.sch) holds Y and the outputs at vcm
through sense sources and feeds X from a current source. It prints Rx at the
bias of codes 0, 8 and 15 (IO1 scaled by the same ratios for cccii1), the
gain of each output over its nominal gain (α for z+, γ for z-) and β at the
design bias. Rx of the schematic cccii2 is compared with 1/(gm + gmbs + gds)
of its two X devices at every corner in tests/rx.test.

The loop bench (xschem/tb_loop.sch) wires both extracted cells as the allpass
loop in the z+ connection, with C as the kit's cap_mim_m3_1 and the allpass
core's lead (a triode nfet_01v8 from the capacitor's top plate to vss, gated
by the bench's IO2 diode), both from design/sizes.tcl. At codes 0, 8 and 15 it
first finds the operating point from node voltages at vcm, and only if node
cap rests within 100 mV of vcm runs an AC sweep of ix1 for a 1 A input from
30 MHz to 1 GHz at 400 points a decade. wigwag/hf.tcl reads those files and
prints the largest response of each code and over all three, hf_peak_db (row
loop_hf_peak, at most +1 dB). A code whose loop rests away from vcm writes no
file, and the row then goes unmeasured and fails. Then node cap is held at
vss or at vdd for 1 us and released, and after 20 us cap and iin must lie
within 100 mV of vcm (rows loop_recovery_cap and loop_recovery_iin).

Two planted faults guard the bench. tests/faults/cccii1_half_io.patch halves
IO1 and must fail the response row, which reads 1.51 dB at fast_hot, code
15, in the fault's run. With CCCII2's n mirror as drawn now (Allpass core,
section Sizes) node cap comes back from both rails even at half IO1, so the
latch is guarded on the core by row core_powerup and its planted fault
tests/faults/strong_cccii2_n_mirror.patch.
tests/faults/quarter_lead.patch draws the lead with 2 of its 8 fingers and
must fail the response row; in the fault run of `signoff run
signoff/phaser.toml` the row read 2.27 to 3.35 dB. It
replaces tests/faults/long_rz.patch, which drew Rz four times as long, since
the allpass core no longer has an Rz (Allpass core, section Lead). The
issue that added the bench asked for a fault that removes the follower
loop's damping, but w2 has no gate capacitor on d3 to remove: on the
extracted cells that capacitor only added lag, and taking it out of variant
v lowered the response from 0.91 dB to 0.74 dB at worst. The impedance in
series with C is what can bring a resonance into the band (DR11), so the
fault targets it.

### Extracted check

study/conveyor/extracted.tcl runs the study's own loop decks for the drawn
variant once more with the extracted cells in place of the study's
netlists (same Rz, C, bias and starting node voltages) and compares the gain
deviation of ix1 between f0/10 and 10 f0 at code 8 and THD at 20 uApp with
the schematic study. It refuses to run unless the drawn netlists hold exactly
the variant's devices and design/sizes.tcl holds its Rz and C. The wiring and
junction capacitance add lag above f0: the deviation rises by about a third of
a dB at tt and fast_hot, while THD moves by less than a tenth of a point.
Since the allpass core chose its own C (5.9 pF), replaced Rz by a lead that
follows 1/gm and took the DAC offset a = 2, the check no longer runs on the
committed sizes and `make characterise` leaves it out. The table below is its last run, on variant w2
as the study drew it.

<!-- extracted begin -->
Written by `tclsh study/conveyor/extracted.tcl w2` from the study's loop decks at code 8, once with the study's own netlists (`make study`) and once with the cells extracted by `signoff extract`; Rz and C as in the study, decks in build/study/conveyor/w2/extracted.

| corner | f0, schematic (MHz) | f0, extracted (MHz) | gain deviation, schematic (dB) | gain deviation, extracted (dB) | moved (dB) | THD 20 uApp, schematic (%) | THD, extracted (%) | moved (points) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.898 | 1.881 | +0.23 | +0.55 | +0.32 | 1.03 | 1.05 | +0.02 |
| slow_cold | 1.646 | 1.635 | -0.42 | -0.42 | +0.01 | 1.27 | 1.31 | +0.04 |
| fast_hot | 2.109 | 2.069 | +0.46 | +0.81 | +0.35 | 0.76 | 0.84 | +0.07 |
<!-- extracted end -->

<!-- tables begin -->
Tables written by characterise/conveyor.tcl (make characterise) from `signoff sim signoff/phaser.toml BENCH --corner CORNER` on the extracted cells; outputs in build/characterise.

### CCCII1 (IO1 fixed)

| corner | Rx, low bias (kΩ) | Rx, design bias (kΩ) | Rx, high bias (kΩ) | α, zp1 | α, zp2 | γ, zn | β |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 15.72 | 3.80 | 2.46 | 1.0012 | 1.0012 | 1.0014 | 0.9561 |
| slow_cold | 15.86 | 3.91 | 2.80 | 1.0008 | 1.0008 | 0.9999 | 0.8417 |
| fast_hot | 15.32 | 3.97 | 2.61 | 0.9930 | 0.9930 | 0.9955 | 0.9508 |

### CCCII2 (IO2 at codes 0, 8 and 15)

| corner | Rx, low bias (kΩ) | Rx, design bias (kΩ) | Rx, high bias (kΩ) | α, zp1 | α, zp2 | β |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 26.05 | 6.32 | 4.02 | 1.0022 | 1.0022 | 0.9594 |
| slow_cold | 26.89 | 6.34 | 4.06 | 1.0011 | 1.0011 | 0.9385 |
| fast_hot | 24.01 | 6.38 | 4.17 | 0.9929 | 0.9929 | 0.9472 |

### Both conveyors in the allpass loop (bench loop)

Largest response of ix1 to iin from 30 MHz to 1 GHz at each code, with its frequency, and the largest distance from vcm 20 us after node cap is released from either rail, over codes 0, 8 and 15.

| corner | code 0 (dB at MHz) | code 8 | code 15 | node cap (mV) | node iin (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.45 at 35 | 0.48 at 58 | 0.83 at 30 | 4.2 | 3.1 |
| slow_cold | 0.36 at 37 | 0.46 at 30 | 0.74 at 30 | 6.1 | 5.7 |
| fast_hot | 0.44 at 30 | 0.60 at 46 | 0.96 at 30 | 1.1 | 4.8 |

The worst response is 0.96 dB at fast_hot.

<!-- tables end -->
