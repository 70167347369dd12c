# Layout generator

The generator reads one subcircuit of SKY130 MOS devices from a SPICE file and draws it in Magic as rows of devices with their tap rings, routed on fixed tracks. Every device comes from the kit's own generator, so a cell only needs its netlist and a short placement file that puts the devices in rows. The result is meant to pass signoff's drc, lvs and pex checks without any editing.

## Running

We run it from the folder that should hold the build, normally the project root:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/build.tcl CELL NETLIST [PLACEMENT]
```

The placement defaults to `layout/CELL.place.tcl`. The top cell and the device cells are written to `build/layout` as `.mag` files, and the whole hierarchy to `build/layout/CELL.gds`, which is the file to name as the layout in a signoff configuration. The last line of the output gives the size of the cell, the tracks in each channel and the number of feedthroughs. On an error the message starts with `layout:` and the exit status is 1.

## Netlist

The subcircuit may only hold kit MOS devices as X instances (`sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` and the other `nfet` and `pfet` models that the kit can draw). Sizes are plain numbers in microns. A device with `m` is drawn as one device with `m` times as many fingers, and `nf` sets the fingers per unit where it is given. Otherwise the generator picks the finger count that makes the device closest to square.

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

A `|` between two devices of a group leaves room for one feedthrough there.

## Groups and wells

All devices of a group must share their type and body net. The group then gets one ring, drawn with the kit's own procedures, and the ring is the body contact.

| Devices | Body | Drawn as |
|---|---|---|
| nfet | the substrate | p-tap ring |
| nfet | any other net | p-well with a p-tap ring on the body, inside a deep n-well whose n-tap ring goes to the supply |
| pfet | any net | own n-well with an n-tap ring on the body |

Neighbouring groups in a row merge their wells when the well net is the same. Two n-wells then abut, and two deep n-wells share one ring with an n-well wall between their p-wells. Otherwise groups keep the well spacing of the kit, which is 4.5 um from a deep n-well to any other n-well, so isolated groups are best kept next to each other or next to substrate groups.

## Routing

Every device has its gate contacts on top, joined by a strap of poly, li and metal1. Sources and drains leave downwards on metal1 into the channel below the row, and gates and taps leave upwards into the channel above it. Each channel holds metal2 tracks, one per net, and a net that reaches several channels crosses the rows between them on a metal1 feedthrough. A feedthrough takes a free place between groups, a `|` slot, or the free space beyond the end of a row. When one lands more than 2 um from its pins, the generator adds a slot next to the nearest device and plans the cell again. Nothing is drawn on metal3 or above, which stays free for a capacitor over the devices.

| Item | Size |
|---|---|
| Metal2 track | 0.26 um wide at 0.40 um pitch |
| Metal1 vertical | 0.26 um wide, 0.32 um at a via |
| Least distance between verticals of two nets | 0.43 um |

The gate and tap positions are chosen so that no two nets block each other in a channel. Where that is impossible, the generator stops and names the nets, and a different order of devices in the rows is needed.

Every port of the subcircuit is labelled on metal2 at the left end of its lowest track, with the port order of the subcircuit.

## Checking a cell

The generator does no checks of its own. We check a cell with `signoff run CONFIG --only drc,lvs,pex`, where the configuration names `build/layout/CELL.gds` and the netlist.
