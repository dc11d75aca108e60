# VCO layout

`vco.tcl` draws the whole `vco` block in Magic from the sizes in `vco_params.tcl`. Every transistor comes from the
kit's device generators, and everything else is drawn by the script. It writes `build/gds/vco.gds`, and the Magic
views of the block's cells go to `build/layout/vco/`.

The same script draws the two body variants of the sizing, `vco_conventional` and `vco_dtmos`, from
`vco_conventional_params.tcl` and `vco_dtmos_params.tcl`, which `furlong emit --body conventional` and
`furlong emit --body dtmos` write. The variable `VCO_CELL` in the environment names the cell, and the script then
reads `layout/CELL_params.tcl`, names the subcells `CELL_stage`, `CELL_buffer` and `CELL_bias`, and writes
`build/gds/CELL.gds` and `build/layout/CELL/`. The DTMOS variant has M1 and M14 in the p-well island of vbn, inside
its deep n-well, and the conventional one has none.

## Building

Run `make layout` from the repository root, or, without make:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco.tcl
    VCO_CELL=vco_dtmos magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco.tcl

A build takes a second or two and gives the same GDS every time. `signoff run signoff/vco.toml --only drc,lvs,pex` then
runs the layout checks of all three cells alone. You can open `build/layout/vco/vco.mag` in Magic to look at the
result.

## Ports

| Port  | Layer   | Where                                   |
|-------|---------|-----------------------------------------|
| VDD   | metal 2 | left end of the supply rail at the top  |
| VSS   | metal 3 | left end of the VSS track               |
| VCTRL | metal 1 | gate link of the M11 stack, lower left  |
| OUT   | metal 2 | drain line of the second buffer inverter |

## Floorplan

The five stages stand side by side in the order 5 1 4 2 3, so that no ring node spans more than two stages. They
are five copies of one cell, `vco_stage`. Each ring node runs on its own metal 3 track, and every track is as long as
the longest one. The buffer and the gate load MC sit at the left end, and the bias column of M12, M13 and M14 at
the right end.

The pfets of all columns share one n-well tied to VDD. M4 and M3 of a stage are folded into rows of fingers that
share their guard ring lines, and neighbouring stages share their guard ring sides. The source and drain columns
run through the rows as vertical metal 2 lines, and the out lines of M3 run in metal 3.

Under the pfets and the ring tracks, M2 sits in the p-substrate with its guard ring tied to VSS. The lower side of
that guard ring is the VSS line. Where M1 and M14 are conventional, they hang from the VSS line in the p-substrate,
and M1 shares it as the upper side of its own guard ring. The block then has no deep n-well.

Where M1 and M14 are DTMOS, one deep n-well holds the isolated p-well of the vbn net, with M1 of every stage and M14.
It keeps 4.5 um from the pfet wells, so M2 sits low enough to leave that room. The n-well ring and n-taps of the deep
n-well are tied to VDD, and M2 ties its own guard ring to VSS below its out column.

Each DTMOS device is folded into rows of fingers that share their guard ring lines and hang from the top of the
p-well. M1 stands centred in its stage, and M14 under its vbn column of M13. Every row ties its guard ring to its
gate, so these rings tap the p-well to vbn. The drains of a device meet on a metal 2 bus along its upper guard ring
line, and its sources rise in metal 3 over that bus to the VSS track. M1 straps its gates to a link on its left guard
ring side, and M14 ties each gate strap to its first drain column. The vbn track runs under the lowest gate strap.

The M10 and M11 stacks fill the bottom of the block inside one p-tap ring, wired as serpentines from vbp down to
VSS. M10 and M11 may differ in W and L, and each takes as many elements a row as fit one common width. Their rows
come in pairs that face each other across one gate strap. Where the rows are too wide for the ring sides to keep
every n-diffusion within the 15 um latch-up distance of a tap, p-tap lines run across the stacks between the pairs.
MC hangs under the buffer, left of the stacks.

## Following the parameters

The script reads W, L, nf, the body and the stack count of every device from the cell's parameters on each run. It picks
the fingers per row of the four large pfets and of DTMOS M1 and M14, and the stack elements per row of M10 and M11,
for the smallest block that it can estimate. The estimate takes the stage pitch from the devices themselves, so
small devices give a small block. The schematic's W is the total over nf fingers, so a device folded into several
rows keeps its finger width.

The floorplan takes some sizes as given. It stops with a message naming the device when a parameter breaks one
of these.

| Device                          | Requirement                                                   |
|---------------------------------|---------------------------------------------------------------|
| M3, M4, M12, M13, MP1, MP2      | pfet                                                          |
| M1, M2, M10, M11, M14, MN1, MN2, MC | nfet                                                      |
| M2, MP1, MN1, MP2, MN2          | one finger                                                    |
| M1, M14                         | one finger where conventional, any count where DTMOS          |
| M10, M11                        | one finger each element                                       |
| all but M10 and M11             | a single device, not a stack                                  |
| M1, M14                         | one body for both, DTMOS or conventional                      |
| all but M1 and M14              | conventional body                                             |
| MC                              | optional, and L of at least 0.26 um where it has more than one finger |
| any device                      | finger width W/nf on the 5 nm grid                            |

It also stops, naming the device, when a buffer nfet would reach the pfet well or the ring tracks, or when MC
finds no room for its tie to VSS. Neither happens with the buffer and MC that `furlong size` keeps fixed.
