# WigWag-Phaser

WigWag-Phaser is a sizing tool written in Tcl that drives ngspice and turns a
filter specification into the smallest SKY130 layout that still meets it. It is
proved on two blocks placed side by side: the current-mode first-order allpass
of "Cascadable current-mode first-order allpass filter using current controlled
conveyors" (two current-controlled conveyors and one grounded cap_mim_m3_1) and
its current reference with a 4-bit bias DAC that sets the pole.

This release holds the conveyor cells and the allpass core. The X stage was
chosen in a schematic study (doc/conveyor_study.md), whose second pass moved
the allpass to the z+ feedback connection with a lead resistor in series
with the capacitor, and whose cell pass cut the loop lag that the extracted
cells showed. The two conveyors are drawn once in xschem (xschem/cccii.sch)
with two size sets from design/sizes.tcl, laid out by a Magic generator
(layout/), and taken through sign-off. The allpass core (xschem/allpass.sch,
doc/allpass.md) holds both conveyors, the MIM capacitor over the device
rows with a lead that follows 1/gm of CCCII2 (a triode nfet gated by the
IO2 diode, in place of the study's resistor), and the local bias that turns IO1 and IO2 into the conveyors' gate
voltages, with a gate capacitor on CCCII1's d3 node and a pfet capacitor on
the well wp that keep its outputs flat up to 1 GHz; the generator lays it
out whole. Its ac (10 kHz to 1 GHz, every code, with the row core_hf_peak
on the core's own outputs), thd (every code), step, recover and powerup
benches run on the extracted core with ideal sources standing in for the DAC, and their
post scripts (wigwag/ac.tcl, thd.tcl, step.tcl) read the hand prediction in
design/prediction.csv; the recover bench (wigwag/recover.tcl) holds node cap
at a rail and lets it go on the core's own bias, and the powerup bench
(wigwag/powerup.tcl) ramps the supply from zero with the bias switched on
after it, and releases iin from vss, on every mismatch sample at every corner. A loop bench (xschem/tb_loop.sch) puts both extracted
conveyors in the allpass loop, reads the response up to 1 GHz and checks
that node cap comes back to vcm from either rail; its three rows are the
project's own (signoff/phaser.toml). An mc bench (xschem/tb_mc.sch) runs the
extracted core under the kit's mismatch over 30 fixed seeds; its gain and
phase rows at 3 sigma are out of reach within the supply row, and
doc/matching.md holds the hand budget, the mirror trade study and the
core variants behind the chosen mirror sizes. Four planted faults in tests/faults/
must each make a row fail. The reference and DAC, the top cell and the
sizing tool follow.

## Setting up

    make         # builds every netlist, bench and layout into build/, then runs signoff run signoff/phaser.toml
    make test    # runs the tests; the last line reads "N passed, N failed"

`make study` reruns the X-stage study and rewrites its tables (71 minutes on
seven cores for the first two passes), and `make characterise` runs the
conveyor and loop benches on the extracted cells at every corner and
rewrites the tables of doc/conveyor.md. `tclsh design/hand_prediction.tcl`
types out design/prediction.csv from the figures of that characterisation.
The mismatch study runs outside CI, one script at a time, from study/matching/:
`pairs.tcl` fits A_VT per length, `trade.tcl` trades each mirror group's
unit, `core.tcl` builds and simulates core variants, and `budget.tcl
--samples build/signoff/phaser/spec/mc` compares the hand budget with the
mc samples of the last `signoff run` (.ci/run does this too).
The lead study runs outside CI from study/allpass/: `lead.tcl` builds lead
variants and runs the ac bench at 19 crossings of the specification's
ranges (crossings.toml), `report.tcl` and `attempts.tcl` type out its
tables and attempt records. `hf.tcl` builds variants of the d3 and well
capacitors and the lead and runs the ac, loop, thd and step benches at the
lock corners (hf.tsv), and `probe.tcl` puts ideal probes on copies of a
variant's extracted core (probe.tsv), or with `--impedance` reads the
bias nodes' own impedance (impedance.tsv). `tclsh study/reference/reference.tcl`
compares candidate bias references for the coming ibias cell at the lock
corners (reference.tsv, doc/reference_study.md), and `stability.tcl` beside it
reads their loop gain and the follower margin under mismatch (stability.tsv).
`tclsh study/allpass/latch.tcl` builds variants of CCCII2's n mirror and of
CCCII1's p cascodes, runs the benches with the powerup bench and holds node
cap below vcm on every mismatch sample to read the current the core drives
back into it (latch.tsv). `tclsh study/allpass/thd.tcl` runs the thd bench
at every code on variants of the gains and the DAC offset (thd.tsv) and,
with `--records`, types out their attempt records in study/allpass/attempts/.
`tclsh study/allpass/ports.tcl` runs the ac and powerup benches with vcm
moved or fed through a resistor and with a source resistance on iin
(ports.tsv).

## Tools

| tool | used for | where it comes from |
|---|---|---|
| signoff | the project's sign-off (`signoff help`) | installed on the machine; needed |
| ngspice 45 | every simulation | installed on the machine |
| xschem | schematics and testbenches | installed on the machine |
| Magic | layout generation and extraction | installed on the machine |
| Netgen | LVS, called by signoff | installed on the machine |
| KLayout | DRC, called by signoff | installed on the machine |
| tclsh with tcllib | the tool, the study and the tests | Debian packages tcl and tcllib |
| python3 | reading the TOML specification | Debian package python3 |
| gnuplot | the datasheet's Bode plots | Debian package gnuplot-nox |
| sky130A PDK | models, device generators and rule decks | $PDK_ROOT |

.ci/run installs from Debian whatever of these is missing.

## Sign-off

`signoff run signoff/phaser.toml` judges the build against the specification
in signoff/phaser.limits.toml, a copy of the locked file. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which also names the rows, cells and faults not
built yet and the study limits we missed.

## Results

After `make`, the verdict is the last line of `signoff run` on the terminal
and in build/signoff/phaser/report.json, and every row's figure per corner is
in build/signoff/phaser/spec/values.csv (table.md beside it). The committed
datasheet, doc/allpass_datasheet.md, holds the rows with their limits,
figures and margins, the Bode plots of AP+ and AP- at codes 0, 8 and 15 for
each corner and a picture of the layout (doc/datasheet/). `tclsh
doc/datasheet.tcl` writes it from the last run, together with the Results
table of doc/allpass.md and signoff/pending (from signoff/pending.in), and
`tclsh doc/datasheet.tcl check` is the CI step that compares them with the
run. On 8 cores a whole `signoff run` takes about 13 minutes, of which the
planted faults take 9.4, because the power-up fault runs its 90 transients
one after another; the views take 7 s and the tests of .ci/run about 1.5
minutes.

## Layout of the repository

| folder | contents |
|---|---|
| wigwag/ | Tcl packages, one a file (wigwag::measure is measure.tcl, indexed in pkgIndex.tcl): corners, sizes loader, measurements, bench post scripts, the studies' deck writer and runner |
| design/ | sizes.tcl, the size sets of the conveyors and the core; prediction.csv and its generator |
| study/conveyor/ | X-stage study decks and their report |
| study/matching/ | mismatch study: device pairs, hand budget, mirror trade study, core variants and attempt records |
| study/allpass/ | lead study (variants, crossings, their table and attempt records on the gain over every code), the d3 and well capacitor variants (hf.tcl), the ideal probes and node impedances (probe.tcl), the power-up and restoring-current variants (latch.tcl), the THD attempts over every code (thd.tcl) and the checks of the sources vcm and iin need (ports.tcl) |
| study/reference/ | bias reference candidates for ibias, on schematic |
| study/variant.tcl | builds a copy of the tree with some sizes replaced, shared by the core and lead studies |
| xschem/ | drawings, symbols and testbenches |
| layout/ | Magic Tcl generator (netlist and placement reading, kit device cells, channel router, drawing) and the placement of each cell |
| signoff/ | configuration, locked limits, the pending list and its template pending.in |
| tests/ | tcltest suites; faults/ holds the planted faults |
| doc/ | study report, conveyor characterisation, allpass core and its generated datasheet (datasheet.tcl, datasheet/), matching, the bias reference study, design review table, CI time |
