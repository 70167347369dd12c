# Layout generator

The generator reads one subcircuit of SKY130 devices from SPICE files and draws it flat in Magic as rows of devices with their tap rings, routed on fixed tracks. Every device comes from the kit's own generator, so a cell only needs its netlist and a short placement file that puts the devices in rows. The result is meant to pass signoff's drc, lvs and pex checks without any editing. The conveyor cells hold MOS devices only, and the allpass core adds both conveyors as subcircuit instances, high-resistance poly resistors and a MIM capacitor over the rows.

## Running

We run it from the folder that should hold the build, normally the project root:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/build.tcl CELL NETLIST [PLACEMENT [NETLIST ...]]
```

The placement defaults to `layout/CELL.place.tcl`. The netlists after it hold the subcircuits that CELL instantiates, so the allpass core is built with `build/netlist/cccii1.spice` and `build/netlist/cccii2.spice` as well. The top cell and the device cells are written to `build/layout` as `.mag` files. A second Magic run, `layout/gds.tcl CELL` with the same options, then writes the whole hierarchy to `build/layout/CELL.gds`, which is the file to name as the layout in a signoff configuration. The GDS is written in a fresh session because Magic crashed while writing it in the session that drew the allpass core, for one size set (CCCII2's X devices at half width); the saved cells wrote cleanly. The last line of the output gives the size of the cell, the tracks in each channel and the number of feedthroughs. On an error the message starts with `layout:` and the exit status is 1.

## Source files

`layout/generator.tcl` holds the rules, each labelled with the SKY130 rule it follows, and the box helpers. It sources one file for each job of the generator:

| File | Job |
|---|---|
| `netlist.tcl` | reads the subcircuit and the placement file |
| `devices.tcl` | draws the kit's device cells and lines them up in groups with their rings and wells |
| `router.tcl` | settles the pins, places the feedthroughs and assigns the channel tracks |
| `drawing.tcl` | paints the planned cell in Magic and saves it |

## Netlist

Every element of the subcircuit is an X instance of one of these:

| Model | Drawn as |
|---|---|
| `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` and the other `nfet` and `pfet` models that the kit can draw | one device with all its fingers |
| `sky130_fd_pr__res_high_po` with W, or one of its fixed-width models such as `sky130_fd_pr__res_high_po_0p35` | bars in series (see Resistors) |
| `sky130_fd_pr__cap_mim_m3_1` | one capacitor over the rows (see Capacitor) |
| a subcircuit in any of the netlists | its devices, flattened into the cell |

Sizes are plain numbers in microns. A MOS device with `m` is drawn as one device with `m` times as many fingers, and `nf` sets the fingers per unit where it is given. Otherwise the generator picks the finger count that makes the device closest to square. Resistors and capacitors must have `m=1`, and a resistor length must lie on a 0.01 um grid.

Inside an instance `Xx1`, a device `XM1` is placed as `Xx1/XM1`, and an inner net `d3` becomes `Xx1/d3`. The layout carries no labels on inner nets, and signoff names that net `xx1_d3` in the extracted netlist.

## Placement file

The file is a Tcl list of keys and values, and lines starting with `#` are skipped. Rows are listed bottom first, and each row is a list of groups from left to right. A group is a name followed by its devices from left to right.

```
substrate vss
supply vdd
rows {
    {
        {nmirror xni xnci | xno1 xnco1}
        {loop_y xm1} {loop_x xm3}
    }
    {
        {pmirror xpi xpci | xpo1 xpco1}
    }
}
fingers {xm2 8}
```

| Key | Meaning |
|---|---|
| substrate | Net of the p-substrate (required) |
| supply | Net that ties the n-well ring of every deep n-well, needed when an nfet body is not the substrate |
| rows | The rows of groups (required) |
| fingers | Total finger count for some devices, in place of the generator's choice |
| segments | Number of series segments for some resistors (1 by default) |
| capacitors | Each capacitor with its alignment to the rows: `bottom`, `middle` or `top` |

A `|` between two devices of a group leaves room for one feedthrough there.

## Groups and wells

All devices of a group must share their type and body net. The group then gets one ring, drawn with the kit's own procedures, and the ring is the body contact.

| Devices | Body | Drawn as |
|---|---|---|
| nfet | the substrate | p-tap ring |
| nfet | any other net | p-well with a p-tap ring on the body, inside a deep n-well whose n-tap ring goes to the supply |
| pfet | any net | own n-well with an n-tap ring on the body |
| resistor | the substrate | p-tap ring, 0.48 um from the bars |

Neighbouring groups in a row merge their wells when the well net is the same. Two n-wells then abut, and two deep n-wells share one ring with an n-well wall between their p-wells. Otherwise groups keep the well spacing of the kit, which is 4.5 um from a deep n-well to any other n-well, so isolated groups are best kept next to each other or next to substrate groups.

## Routing

Every device has its gate contacts on top, joined by a strap of poly, li and metal1. Sources and drains leave downwards on metal1 into the channel below the row, and gates and taps leave upwards into the channel above it. Each channel holds metal2 tracks, one per net, and a net that reaches several channels crosses the rows between them on a metal1 feedthrough. A feedthrough takes a free place between groups, a `|` slot, or the free space beyond the end of a row. When one lands more than 2 um from its pins, the generator adds a slot next to the nearest device and plans the cell again. The rows and channels use nothing above metal2, so a capacitor can lie over them.

| Item | Size |
|---|---|
| Metal2 track | 0.26 um wide at 0.40 um pitch |
| Metal1 vertical | 0.26 um wide, 0.32 um at a via |
| Least distance between verticals of two nets | 0.43 um |

The gate and tap positions are chosen so that no two nets block each other in a channel. Where that is impossible, the generator stops and names the nets, and a different order of devices in the rows is needed.

Every port of the subcircuit is labelled on metal2 at the left end of its lowest track, with the port order of the subcircuit.

## Resistors

A resistor is cut into as many segments as the placement gives it, of equal length to 0.01 um, and each segment is one bar from the kit's generator. The bars of a group stand side by side at the kit's spacing of 0.48 um and are joined in series by metal1 at alternate ends, so a resistor of 220 um in 16 segments is a serpentine of 16 bars of 13.75 um. signoff's lvs merges resistors in series and compares the summed length.

The first end of a resistor is at the top of its first bar, and the second end is at the top of its last bar when the count is even, at the bottom when it is odd. A group in the top row is turned over, so that its ends face the rows below. An end at the bottom leaves downwards into the channel like a drain, and an end at the top leaves upwards like a gate. Even counts therefore keep a whole resistor group off the channel on its far side. With an odd count, an end on the capacitor's top plate takes the side away from the channel, since it needs no pin.

## Capacitor

The MIM capacitor is drawn by the kit's generator as one device at the schematic's size. The kit's dialog stops at 30 um, but neither rule deck has such a limit, so the allpass capacitor of 54 um is not split. It lies over the rows against their right side, with the kit's via3 column of the bottom plate just beyond the last track. Metal1 and metal2 run beneath it.

The net of the bottom plate (node cap in the allpass core) runs out past every pin in each channel that holds it, and a via2 joins each such track to the plate where it leaves the capacitor edge. The top plate must meet either one resistor end or the drain or source of one transistor, and nothing else. A resistor end gets a stack of vias from its head up to metal4. On a transistor, the stripes of that net get no pins; a metal2 bar across the middle of the device joins them through a via1 on each stripe, and the stack starts on the bar at metal2. Metal4 runs from the stack to the top plate. The stack keeps 1.34 um from the capacitor, so its device is placed beside it, at the left end of its row, and the generator stops with a message when it is too close. In the allpass core this is the lead transistor ML on net m.

Note that Magic extracts some capacitance between the two plates as wiring, about 4.4 % of the device (253 fF between nets m and cap in the allpass core). Every drawn cap_mim_m3_1 gets it, wherever it lies, and it shows in the cell's wiring figure.

## Checking a cell

The generator does no checks of its own. We check a cell with `signoff run CONFIG --only drc,lvs,pex`, where the configuration names `build/layout/CELL.gds` and the netlist.
