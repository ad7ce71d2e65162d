# Differential buffer layout

The differential buffer is drawn by layout/diff_buffer.py from the kit's SG13_dev PCells (npn13G2, rsil, rppd, cmim, ptap1 and via_stack). Every device size is read from the schematic, and each row is placed from the outlines of the PCells as drawn, so a longer resistor or a larger capacitor moves the rows apart and needs no edit of the script. The script stops with a message if a device, its nets or a size that the placement depends on differ from what it wires.

The p side sits left of the cell's vertical axis and the n side is its mirror image. Each side is one column with the rppd shunt under the vcc rail, the cascode npn13G2 below it, the input npn13G2 below that and the emitter rsil at the foot. The cascode emitter reaches the input collector on a Metal2 strap as wide as the emitter row, and the input emitter reaches its resistor on a second strap. The tail bar on Metal1 joins both emitter resistors to the top of the tail resistor, which stands on the axis and runs straight down to the gnd rail. The base bypass capacitor hangs on the axis under the Metal1 bar between the cascode bases, joined to it by a stack to TopMetal1. Its Metal5 bottom plate continues as a sheet over the tail resistor down to the gnd rail. A ptap1 strip lies under the gnd rail, and a Metal1 gnd strip with a ptap1 runs up each side next to both transistors.

The cell is 47.9 x 64.1 um with the present sizes. A test build with every resistor twice as long and the capacitor 1.3 times as wide and long was 52.7 x 99.6 um and passed DRC and LVS, as did one with the sizes about halved.

## Ports

| Port | Layer | Place |
|---|---|---|
| in_p, in_n | Metal2 | left and right edges, at the input bases |
| out_p, out_n | Metal2 | left and right edges, at the cascode collectors |
| vcas | Metal1 | bar between the cascode bases, on the axis |
| vcc | Metal1 | 3 um rail across the top |
| gnd | Metal1 | 3 um rail across the bottom, and the side strips |

The input and output lines cross the gnd strips on Metal2 and are mirror images, so each pair has equal lengths.

## Extracted capacitance

Capacitance that the extraction adds at each port (build/extracted/diff_buffer.spice), in fF:

| Port | Total | To gnd | Largest other |
|---|---|---|---|
| in_p, in_n | 1.82 | 0.95 | 0.80 to its emitter |
| out_p, out_n | 3.00 | 2.04 | 0.68 to its cascode emitter |
| vcas | 9.82 | 7.58 | 0.98 to each cascode emitter |
| vcc | 10.42 | 10.00 | |
| gnd | 73.01 | | 32.07 to the tail resistor body |

The wiring adds 84.2 fF in all. Magic keeps each resistor body as a net of its own, held by a 1e15 ohm resistor, so the substrate capacitance of a body (1.6 fF for each emitter resistor, 0.8 fF for each shunt and 32 fF for the tail resistor) is not seen by the resistor's terminals.

## Sign-off

`signoff run signoff/orastep_diff_buffer.toml` passes with no DRC violation and an LVS match of 10 devices and 7 ports. With the buffer extracted, gain_min is 15.33 dB at tt, 1.91 dB at ss_hot and 23.27 dB at ff_cold, against the limit of at least -2 dB.

## Failures met

The kit's via_stack drew an empty cell when its counts came through kit.pcell, which passes every parameter as a string. The PCell compares the counts with integers, fails inside, and KLayout goes on. The script now creates via_stack with integer parameters and stops if any kit cell comes out empty.

LVS failed once with the resistor lengths in the layout differing from the schematic, because the schematic had changed after the GDS was built. Rebuilding the GDS through make matched it, because the rule depends on the schematic.

The first picture writer handed the layout itself to a KLayout LayoutView, which deleted it along with the view. The picture is now drawn from the written GDS.
