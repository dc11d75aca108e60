# VCO layout

`vco.tcl` draws the whole `vco` block in Magic from the sizes in `vco_params.tcl`. Every transistor comes from the
kit's device generators, and everything else is drawn by the script. It writes `build/gds/vco.gds`, and the Magic
views of the block's cells go to `build/layout/`.

## Building

Run `make layout` from the repository root, or, without make:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco.tcl

A build takes about a second and gives the same GDS every time. `signoff run signoff/vco.toml --only drc,lvs,pex` then
runs the layout checks alone. You can open `build/layout/vco.mag` in Magic to look at the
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

Under the pfets, 4.5 um away from their well, the conventional nfets sit in the p-substrate with their guard
rings tied to VSS. Below them one deep n-well holds the isolated p-well of the vbn net, with M1 of every stage and
M14. Each of these DTMOS devices has its guard ring tied to its gate. The n-well ring and n-taps of the deep n-well
are tied to VDD.

The M10 and M11 stacks fill the bottom of the block in rows, wired as serpentines from vbp down to VSS, inside one
p-tap ring.

## Following the parameters

The script reads W, L, nf and the stack count of every device from `vco_params.tcl` on each run. It picks the
fingers per row of the four large pfets, and the stack elements per row, for the smallest block that it can
estimate. The schematic's W is the total over nf fingers, so a device folded into several rows keeps its finger
width.

The floorplan takes some sizes as given. It stops with a message naming the device when a parameter breaks one
of these.

| Device                     | Requirement                                  |
|----------------------------|----------------------------------------------|
| M1, M2, M14, MP1, MN1, MP2, MN2 | one finger                              |
| M10, M11                   | one finger each element, one gate length     |
| M1, M14                    | body dtmos, all others conventional          |
| MC                         | optional, and L of at least 0.26 um where it has more than one finger |
| any device                 | finger width W/nf on the 5 nm grid           |
