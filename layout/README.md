# VCO layout

`vco.tcl` draws the whole `vco` block in Magic from the sizes in `vco_params.tcl`. Every transistor comes from the
kit's device generators, and everything else is drawn by the script. It writes `build/gds/vco.gds`, and the Magic
views of the block's cells go to `build/layout/vco/`.

The same script draws the two body variants of the sizing, `vco_conventional` and `vco_dtmos`, from
`vco_conventional_params.tcl` and `vco_dtmos_params.tcl`, which `furlong emit --body conventional` and
`furlong emit --body dtmos` write. The variable `VCO_CELL` in the environment names the cell, and the script then
reads `layout/CELL_params.tcl`, names the subcells `CELL_stage`, `CELL_buffer` and `CELL_bias`, and writes
`build/gds/CELL.gds` and `build/layout/CELL/`.

The script draws either bias branch of the block, as the parameters ask.

| Parameters          | Bias branch    | Wiring                                                                       |
|---------------------|----------------|------------------------------------------------------------------------------|
| without M15 and M16 | bias from M12  | M12 is the diode of vbp, and M13 and the M4 gates take vbp from it           |
| with M15 and M16    | replica bias   | M12 is the diode of vbr and M13 takes vbr, and the diode M16 makes vbp from the drain of the replica M15 |

The committed parameters have no M15 and M16, so `make layout` draws the bias from M12. A sizing with M15 and M16
gives the replica bias once `furlong emit` has written its parameters.

## Building

Run `make layout` from the repository root, or, without make:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco.tcl
    VCO_CELL=vco_conventional magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco.tcl
    VCO_CELL=vco_dtmos magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco.tcl

A build takes a few seconds and gives the same GDS every time. `signoff run signoff/vco.toml --only drc,lvs,pex` then
runs the layout checks of all three cells alone. You can open `build/layout/vco/vco.mag` in Magic to look at the
result.

## Ports

| Port  | Layer   | Where                                   |
|-------|---------|-----------------------------------------|
| VDD   | metal 2 | left end of the supply rail at the top  |
| VSS   | metal 3 | left end of the VSS track               |
| VCTRL | metal 1 | gate link of the M11 stack, lower left  |
| OUT   | metal 2 | drain line of the second buffer inverter |

With the replica bias, the net vbr between M12 and the stacks stays inside the block. Extracted netlists name it
`xbias_vbr`, after the net of the bias schematic, and vbp and vbn after the nets of the top schematic.

## Floorplan

The five stages stand side by side in the order 5 1 4 2 3, so that no ring node spans more than two stages. They
are five copies of one cell, `vco_stage`. Each ring node runs on its own metal 3 track, and every track is as long as
the longest one. The buffer and the gate load MC sit at the left end, and the bias at the right end.

The pfets of all columns share one n-well tied to VDD. M4 and M3 of a stage are folded into rows of fingers that
share their guard ring lines, and neighbouring stages share their guard ring sides. The source and drain columns
run through the rows as vertical metal 2 lines, and the out lines of M3 run in metal 3.

Under the pfets and the ring tracks, M2 sits in the p-substrate with its guard ring tied to VSS, below its out
column unless M1 sits on the VSS line. The lower side of that guard ring is the VSS line.

### Bias

Without the replica, the bias is one pfet column beside stage position 4, the diode M12 over M13. Its gate strap
bridges to the M4 gates of that stage on vbp. M14 hangs under the vbn column of M13 nearest the middle that keeps
it clear of the nfets of stage position 4.

With the replica, a column of the diode M16 comes first, beside stage position 4, and its gate strap takes over the
bridge to the M4 gates. The column of M12 over M13 follows on vbr. M15 hangs below the M16 column, next to M1 of
stage position 4, and its drains reach a vbp column of M16. M14 hangs right of M15, under a vbn column of M13.

The M10 and M11 stacks fill the bottom of the block inside one p-tap ring, wired as serpentines from the diode net
of M12 down to VSS. M10 and M11 may differ in W and L, and each takes as many elements a row as fit one common
width. Their rows come in pairs that face each other across one gate strap. Where the rows are too wide for the
ring sides to keep every n-diffusion within the 15 um latch-up distance of a tap, p-tap lines run across the stacks
between the pairs. MC hangs under the buffer, left of the stacks.

### M1, M14 and M15

M1, M14 and any M15 are folded into rows of fingers that share their guard ring lines. M1 stands centred in its
stage. The drains of a device meet on a metal 2 bus along its upper guard ring line, and its sources rise in metal 3
over that bus to the VSS track. M1 and M15 strap their gates to a link on their left guard ring side, and M14 ties
each gate strap to its first drain column. The vbn track runs under the lowest gate strap.

Where these devices are DTMOS, one deep n-well holds the isolated p-well of the vbn net, with M1 of every stage, M14
and any M15. Their rows hang from the top of the p-well, and every row ties its guard ring to its gate, so these
rings tap the p-well to vbn. The deep n-well keeps 4.5 um from the pfet wells, so M2 sits low enough to leave that
room. The n-well ring and n-taps of the deep n-well are tied to VDD.

Where they are conventional, the block has no deep n-well. With the replica, their rows hang 0.5 um below the VSS
line in the p-substrate, and a strip of local interconnect ties the guard ring of each device at a top corner to
the VSS line.

Without the replica, conventional M1 and M14 are not folded. Each has its one finger and sits on the VSS line, and
M1 shares that line as the upper side of its own guard ring. M1 hangs from sn rather than standing centred. Its
source drops straight to VSS, where M2 ties its guard ring as well, and its gate rises from the vbn track.

## Following the parameters

The script reads W, L, nf, the body and the stack count of every device from the cell's parameters on each run. It picks
the fingers per row of the large pfets and of M1, M14 and M15, and the stack elements per row of M10 and M11, for
the smallest block that it can estimate. The estimate takes the stage pitch from the devices themselves, so small
devices give a small block. The schematic's W is the total over nf fingers, so a device folded into several rows
keeps its finger width.

The floorplan takes some sizes as given. It stops with a message naming the device when a parameter breaks one
of these.

| Device                          | Requirement                                                   |
|---------------------------------|---------------------------------------------------------------|
| M15, M16                        | both or neither                                               |
| M3, M4, M12, M13, M16, MP1, MP2 | pfet                                                          |
| M1, M2, M10, M11, M14, M15, MN1, MN2, MC | nfet                                                 |
| M2, MP1, MN1, MP2, MN2          | one finger                                                    |
| M1, M14                         | one finger where conventional without the replica, any count otherwise |
| M10, M11                        | one finger each element                                       |
| all but M10 and M11             | a single device, not a stack                                  |
| M1, M14, M15                    | one body for all, DTMOS or conventional                       |
| all but M1, M14 and M15         | conventional body                                             |
| MC                              | optional, and L of at least 0.26 um where it has more than one finger |
| any device                      | finger width W/nf on the 5 nm grid                            |

It also stops, naming the device, when a buffer nfet would reach the pfet well or the ring tracks, when MC
finds no room for its tie to VSS, or when a metal 2 line passes both top corners of a conventional M14 or M15
below the VSS line, where its tie to VSS would go. The first two do not happen with the buffer and MC that
`furlong size` keeps fixed.
