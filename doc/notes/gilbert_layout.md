# Gilbert cell layout

The Gilbert cell is drawn by layout/gilbert.py from the kit's SG13_dev PCells (npn13G2, rsil, rppd, cmim, ptap1 and via_stack). Every device size is read from the schematic, and each device is placed from the outlines of its neighbours as drawn. The signal runs from the bottom edge, which faces the differential buffer, to the quad in the middle. The p side sits left of the vertical axis and the n side is its mirror image.

The input capacitors stand on the bottom edge at the interstage pitch (21.5 um from the axis), and the tail source with its resistor turned across fills the gap between them. Each input device stands on its capacitor, with a via field under its base bar that reaches the capacitor's bottom plate on Metal5. Its emitter resistor is turned across on its inner side, fed on Metal2 through a via field, and the Metal1 tail bar joins the two resistors over the tail source's collector. The snubber resistor lies across the axis above the tail bar. A via field from each input collector to TopMetal1 reaches the coupling capacitor above it.

The switching quad is a 2 x 2 array between the two coupling capacitors, with xq8 and xq9 in the left column and xq10 and xq11 in the right one, so the out_p devices (xq8, xq11) and the out_n devices (xq9, xq10) lie on the diagonals. Each quad device's emitter row runs out on Metal2 to a via field that reaches into its coupling capacitor's bottom plate, and the sinks stand on the capacitors, flipped so that their collectors face the plates through another field. The bases of each row are joined across the middle on Metal1. The upper collectors rise from their outer halves, the lower collectors from their inner halves on narrow risers up the gap between the columns, and the out bars cross above the quad on Metal3 (out_p) and Metal4 (out_n). The output shunts lie across over the quad from the ends of the bars. The snubber capacitor sits above them on the axis, fed from the snubber resistor by a TopMetal1 riser up the middle, with the switch capacitors on either side. Both switch lines climb beside the axis on Metal1, the lower one hopping the upper row's link on Metal2, and turn out on Metal2 under the capacitors.

The outer columns hold the load resistor, the divider and the sink's degeneration resistor on each side. The bias line leaves the tail source's base on Metal3, runs along the bottom rail and up the outside of the capacitors to the sinks' bases. Gnd rails run across the bottom and the top with a strip down each side, the vcc rail lies under the top one, and ptap1 ties lie under all of them.

The cell is 94.9 x 80.3 um (7,622 um²) with the present sizes, against 109.1 x 98.7 um before the redraw. A test build with every resistor 1.2 times as long and every capacitor 1.1 times as wide and long needed the interstage pitch raised to 24.5 um, which the script asks for by name, and then passed DRC and LVS at 102.7 x 89.7 um.

## Ports

| Port | Layer | Place |
|---|---|---|
| in_p, in_n | TopMetal1 | bottom edge, 21.5 um either side of the axis |
| out_p, out_n | Metal3, Metal4 | ends of the out bars above the quad |
| sw_n, sw_p | Metal2 | beside the switch capacitors, left and right |
| vb | Metal3 | bias line up the left side, outside the capacitors |
| vcc | Metal1 | 3 um rail under the top gnd rail |
| gnd | Metal1 | 3 um rails across the bottom and the top, and the side strips |

The drawing script writes build/layout/gilbert.ports.json and build/layout/gilbert.straps.json next to the GDS. The placement of the cell on the buffer is in the interstage placement note, and the strap resistances in the strap resistance note.

## Extracted capacitance

Capacitance that the extraction adds at each node, from the pex netlist of the sign-off run below (build/signoff/orastep_gilbert/netlists/gilbert.spice), in fF:

| Node | Total | To gnd | Largest other |
|---|---|---|---|
| in_p, in_n | 4.09, 4.13 | 2.03, 1.97 | 1.32 to its base |
| base_p | 13.29 | 7.43 | 1.65 to emit_p |
| col_p | 13.93 | 7.10 | 3.43 to quad_a |
| quad_a, quad_b | 19.77, 19.96 | 11.77, 11.67 | 3.43 to the collector on its side |
| out_p, out_n | 5.98, 6.01 | 2.95, 3.09 | 0.69 to each other |
| sw_p, sw_n | 13.44, 12.12 | 10.05, 9.09 | 0.93 to each other |
| vb | 27.90 | 16.79 | 1.67 to tail_e |
| vcc | 29.65 | 27.93 | |
| gnd | 259.78 | | 27.93 to vcc, 22.30 to the tail resistor body |

The wiring adds 316.1 fF in all, against 253.9 fF before the redraw. Each output couples about 0.6 fF to both quad emitter nodes, so the two states of the quad see the same loading. Magic keeps each resistor body as a net of its own, held by a 1e15 ohm resistor, so the substrate capacitance of a body is not seen by the resistor's terminals.

## Sign-off

`signoff run signoff/orastep_gilbert.toml --only drc,lvs,pex`, run on the tree of commit 80edd51 with the redrawn scripts, passes with no DRC violation and an LVS match. With the cell extracted and the other blocks as schematics, the sparams bench at tt (`signoff sim signoff/orastep_gilbert.toml sparams --corner tt`) gives an RMS phase error of 1.06 deg and a lowest-state gain of 14.65 dB. The previous layout in the same run gives 1.51 deg and 15.01 dB. The layout fault tests/faults/gilbert_quad_collectors.patch exchanges the collectors of xq9 and xq11, still passes DRC and is caught by LVS.

## Failures met

The netlist reader returns model and parameter names in lower case (npn13g2, nx), so the first build stopped on a model it did not recognise. The script now matches the lower-case names.

The kit's via_stack failed inside the PCell when its counts came through kit.pcell, which passes every parameter as a string. The script creates via_stack with integer parameters instead.

LVS first found the switch capacitors' top plates unconnected, because the TopMetal1 tab to their via stack was drawn on the outer side of the plate edge. The tab now overlaps the plate.

The first arrangement after the interstage redraw put the snubber capacitor between the coupling capacitors and the quad above it, reached from the plates by a Metal5 sheet. The quad emitter nodes rose from 13 to 27 fF. The quad now sits between the coupling capacitors, whose plates its emitter fields touch, and the snubber capacitor moved to the top on a TopMetal1 riser, which with its via field is 1.1 ohm against the snubber's 20 ohm.

In the first build of the present arrangement the lower collectors' risers crossed the upper devices' emitter rows, the out bars ran out over the emitter fields to the shunts, and the switch lines climbed on different metals. Each output then coupled more than twice as much to one emitter node as to the other, and the RMS phase error at tt rose to 3.08 deg. The shunts now lie across over the quad, the risers climb the gap between the columns and both switch lines climb on Metal1, which balanced the couplings and gave 1.06 deg.

LVS shorted sw_p to vb when the sw_p line crossed the sink at its base row, and shorted the outputs to the quad nodes when the emitter rows' Metal2 reached the lower collectors' fields. The switch lines now climb beside the axis, and the Metal2 keeps the emitter row's height until it leaves the device. DRC found a 1.41 um TopMetal1 notch between the load line and the coupling capacitor's top plate, which sits only 0.18 um inside the MIM of an 18 um cmim, and a 0.06 um Metal2 slot at the sink's degeneration resistor. The load line stops 0.4 um short of its field's top, and one Metal2 box now covers the field and the line.
