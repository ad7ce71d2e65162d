# Gilbert cell layout

The Gilbert cell is drawn by layout/gilbert.py from the kit's SG13_dev PCells (npn13G2, rsil, rppd, cmim, ptap1 and via_stack). Every device size is read from the schematic, and each device is placed from the outlines of its neighbours as drawn. Resistors hang from the device they serve, toward the vcc rail or the gnd rail, and a Metal1 strap joins each far end to its rail. The rails are placed last, above and below everything, so a longer resistor or a larger capacitor only moves the rails and needs no edit of the script.

The p side sits left of the cell's vertical axis and the n side is its mirror image. The middle of the cell holds, from the top, the two rppd output shunts, the switching quad, the snubber capacitor, the snubber resistor, the tail npn13G2 and the tail resistor. The quad is a 2 x 2 array with xq8 and xq9 in the left column and xq10 and xq11 in the right one, so the out_p devices (xq8, xq11) and the out_n devices (xq9, xq10) lie on the two diagonals. The emitters of each column share a Metal2 strap that runs down to the collector of its sink (xq6 left, xq7 right). Each sink stands beside the snubber capacitor with its degeneration resistor below it, and a Metal2 bias line on each side joins the sink base to the tail base. The outer columns hold the coupling capacitor, the input npn13G2 under it with its collector brought up to the top plate through TopMetal1, the emitter resistor and the input capacitor. Toward the edge stand the load and the divider, whose two rppd resistors lie in one straight line. The tail line from each emitter resistor reaches the tail collector on Metal3.

The out lines cross over the quad on Metal3 (out_p) and Metal4 (out_n), each the mirror image of the other, so both have the same length. The sw_n line joins the bases of the upper row and leaves to the left, and the sw_p line joins the lower row and leaves to the right, so the two are point images of each other and equal in length. The switch capacitors' bottom plates join the snubber capacitor's plate on Metal5, which reaches the gnd rail on two Metal4 lines beside the tail. A ptap1 strip lies under the gnd rail.

The cell is 109.1 x 98.7 um (10,769 um²) with the present sizes. A test build with every resistor twice as long and every capacitor 1.3 times its area was 115.1 x 173.7 um and passed DRC and LVS.

## Ports

| Port | Layer | Place |
|---|---|---|
| in_p, in_n | TopMetal1 | left and right edges, on the input capacitors' top plates |
| out_p, out_n | Metal3, Metal4 | above the quad, at the output shunts |
| sw_n, sw_p | Metal1 | beside the quad, at the switch capacitors |
| vb | Metal2 | bias line left of the tail |
| vcc | Metal1 | 3 um rail across the top |
| gnd | Metal1 | 3 um rail across the bottom |

## Extracted capacitance

Capacitance that the extraction adds at each port (build/extracted/gilbert.spice), in fF:

| Port | Total | To gnd | Largest other |
|---|---|---|---|
| in_p, in_n | 4.10 | 2.87 | 1.09 to its base |
| out_p | 4.44 | 2.66 | 0.70 to quad_b, 0.56 to out_n |
| out_n | 4.36 | 2.68 | 0.57 to quad_a, 0.56 to out_p |
| sw_p | 5.38 | 4.32 | 0.41 to quad_b |
| sw_n | 5.24 | 4.37 | 0.38 to quad_a |
| vb | 11.93 | 8.08 | 1.52 to tail_e |
| vcc | 30.41 | 29.09 | |
| gnd | 227.34 | | 29.09 to vcc, 22.26 to the tail resistor body |

The wiring adds 253.9 fF in all. The small difference between out_p and out_n comes from their crossing on two metals. Magic keeps each resistor body as a net of its own, held by a 1e15 ohm resistor, so the substrate capacitance of a body is not seen by the resistor's terminals.

## Sign-off

`signoff run signoff/orastep_gilbert.toml` passes with no DRC violation and an LVS match of 30 devices and 9 ports. With the cell extracted, phase_rms is 1.47 deg at tt, 0.95 deg at ss_hot and 1.31 deg at ff_cold, against the limit of at most 10 deg. The layout fault tests/faults/gilbert_quad_collectors.patch exchanges the collectors of xq9 and xq11 and is caught by LVS.

## Failures met

The netlist reader returns model and parameter names in lower case (npn13g2, nx), so the first build stopped on a model it did not recognise. The script now matches the lower-case names.

The kit's via_stack failed inside the PCell when its counts came through kit.pcell, which passes every parameter as a string. The script creates via_stack with integer parameters instead.

LVS first found the switch capacitors' top plates unconnected, because the TopMetal1 tab to their via stack was drawn on the outer side of the plate edge. The tab now overlaps the plate.
