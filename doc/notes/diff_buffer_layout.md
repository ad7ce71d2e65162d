# Differential buffer layout

The differential buffer is drawn by layout/diff_buffer.py from the kit's SG13_dev PCells (npn13G2, rsil, rppd, cmim, ptap1 and via_stack). Every device size is read from the schematic, and each row is placed from the outlines of the PCells as drawn, so a longer resistor or a larger capacitor moves the rows apart and needs no edit of the script. The script stops with a message if a device, its nets or a size that the placement depends on differ from what it wires.

The p side sits left of the cell's vertical axis and the n side is its mirror image. Each side is one column with the rppd shunt under the vcc rail, the cascode npn13G2 below it, the input npn13G2 below that and the emitter rsil at the foot. A via field over the input device's upper margin joins its collector to the cascode's emitter on Metal2, and a second field over the emitter resistor's head joins the input device's emitter to it. The Metal1 tail bar, 4 um tall, joins both emitter resistors to the top of the tail resistor, which stands on the axis and runs straight down to the gnd rail. The cascode bases reach the axis on 3.9 um Metal1 sheets, and the base bypass capacitor hangs on the axis under them, joined by a stack to TopMetal1. Its Metal5 bottom plate continues as a sheet over the tail resistor down to the gnd rail. A ptap1 strip lies under the gnd rail, and a Metal1 gnd strip with a ptap1 runs up each side next to both transistors.

Each output leaves a via field from the cascode collector to TopMetal1 and climbs over the shunt and the vcc rail to the top edge at the interstage pitch, 21.5 um from the axis, where the Gilbert cell's inputs meet it. The cell widens if that pitch ever exceeds its columns. Each input enters on Metal2 at the side and drops through a via field at the outer end of the base bar.

The cell is 47.9 x 66.6 um (3,192 um²) with the present sizes, 2.5 um taller than before the redraw for the taller tail bar. A test build with every resistor 1.2 times as long and the capacitor 1.1 times as wide and long, at an interstage pitch of 24.5 um, was 51.0 x 73.7 um and passed DRC and LVS.

## Ports

| Port | Layer | Place |
|---|---|---|
| in_p, in_n | Metal2 | left and right edges, at the input bases |
| out_p, out_n | TopMetal1 | top edge, 21.5 um either side of the axis |
| vcas | Metal1 | bar between the cascode bases, on the axis |
| vcc | Metal1 | 3 um rail across the top |
| gnd | Metal1 | 3 um rail across the bottom, and the side strips |

The drawing script writes build/layout/diff_buffer.ports.json and build/layout/diff_buffer.straps.json next to the GDS.

## Extracted capacitance

Capacitance that the extraction adds at each node, from the pex netlist of the sign-off run below (build/signoff/orastep_diff_buffer/netlists/diff_buffer.spice), in fF:

| Node | Total | To gnd | Largest other |
|---|---|---|---|
| in_p, in_n | 3.69 | 1.92 | 1.65 to its emitter |
| out_p, out_n | 6.54 | 4.25 | 1.43 to its cascode emitter |
| col_p, col_n | 6.84 | 2.02 | 2.03 to vcas |
| vcas | 14.17 | 9.79 | 2.03 to each cascode emitter |
| tail | 10.63 | 9.66 | |
| vcc | 11.19 | 9.99 | |
| gnd | 85.71 | | 32.06 to the tail resistor body |

The wiring adds 102.2 fF in all, against 84.2 fF before the redraw. Magic keeps each resistor body as a net of its own, held by a 1e15 ohm resistor, so the substrate capacitance of a body (1.6 fF for each emitter resistor, 0.8 fF for each shunt and 32 fF for the tail resistor) is not seen by the resistor's terminals.

## Sign-off

`signoff run signoff/orastep_diff_buffer.toml --only drc,lvs,pex`, run on the tree of commit 80edd51 with the redrawn scripts, passes with no DRC violation and an LVS match. With the buffer extracted and the other blocks as schematics, the sparams bench at tt (`signoff sim signoff/orastep_diff_buffer.toml sparams --corner tt`) gives a lowest-state gain of 15.85 dB and an RMS phase error of 1.07 deg. The previous layout in the same run gives 15.38 dB and 1.09 deg.

## Failures met

The kit's via_stack drew an empty cell when its counts came through kit.pcell, which passes every parameter as a string. The PCell compares the counts with integers, fails inside, and KLayout goes on. The script now creates via_stack with integer parameters and stops if any kit cell comes out empty.

LVS failed once with the resistor lengths in the layout differing from the schematic, because the schematic had changed after the GDS was built. Rebuilding the GDS through make matched it, because the rule depends on the schematic.

The first picture writer handed the layout itself to a KLayout LayoutView, which deleted it along with the view. The picture is now drawn from the written GDS.

LVS shorted col_p to vcas in the first build of the via field between the cascode and the input device, whose inner and outer limits had been swapped, so its Metal1 ran into the vcas sheet. The field now stops short of the base bar's inner end.
