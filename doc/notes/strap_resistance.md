# Strap resistance of the drawn core

The drawn core is extracted for capacitance only, so the resistance of its wiring never reaches a simulation. Every strap that carries the differential signal current of the differential buffer or the Gilbert cell is therefore drawn wide, short or on a via field large enough that its resistance stays under a tenth of the resistance it is in series with. The drawing scripts compute each strap's resistance from the shapes they draw and write it, with the resistance it is compared to, to build/layout/CELL.straps.json next to the GDS. tests/test_layout.py holds every strap of both cells to the tenth.

## Resistance of a strap

A strap is a chain of wire pieces and via cuts in series. A wire piece counts its squares along the current (its length over its width) times the sheet resistance, and pieces drawn on several layers over the same outline count as those layers in parallel. A via field counts each cut level as its cuts in parallel. The values are the kit's typical layer table (libs.tech/parasitics/itf/sg13g2_typ.itf), which the scripts read at build time.

| Layer | Sheet resistance (ohm/sq) | Cut | Resistance a cut (ohm) |
|---|---|---|---|
| Metal1 | 0.110 | Via1 | 9 |
| Metal2 to Metal5 | 0.088 | Via2 to Via4 | 9 |
| TopMetal1 | 0.018 | TopVia1 | 2.2 |

The cuts dominate. A 2 x 2 stack from Metal1 to Metal3 is 4.5 ohm, more than the Gilbert cell's emitter resistors, so every strap that changes layer does it on a field of tens to hundreds of cuts, placed over the device margin next to the terminal it serves. Each piece is counted over its full drawn length, so the figures are upper bounds.

## What each strap is held against

| Strap | In series with | Reason |
|---|---|---|
| emitter lead, tail half | the emitter resistor of its side | the differential current flows through the resistor and the strap to the tail bar's midpoint, a virtual ground |
| base lead of an input device, input line | its emitter resistor plus 1/gm at 4.5 mA | the least that the degenerated pair can present at its base, taken without the (1 + beta) that raises it |
| Gilbert collector to coupling capacitor, quad emitter lead, sink collector | 1/gm of a quad device at 4 mA (6.5 ohm) | the signal current enters the emitter of the quad device that is on, and the sink's collector sits on the same node |
| quad base link, cascode base link | 1/gm of the device (6.5 ohm in the quad, 5.7 ohm in the cascode) | the two bases of a row carry opposite currents, which makes the link's midpoint a virtual ground, and base resistance reaches the emitter divided by (1 + beta), which makes this bound loose |
| cascode emitter to input collector | 1/gm of the cascode at 4.5 mA | the input device's collector current enters the cascode's emitter |
| buffer output line | the Gilbert cell's input, taken as its emitter resistor plus 1/gm (9.7 ohm) | the line carries the buffer's current into the next stage |
| Gilbert output line | 50 ohm, half of the driver's 100 ohm differential input | the load of each quad collector |
| load and shunt leads | the load or shunt resistor | they are in series with it |
| snubber lead | the snubber resistor | the lead adds to the resistor that damps the tail's common mode |

The thermal voltage is taken at 27 C. Bias lines, the switch capacitors' leads, the tail source and the bypass capacitor carry no differential current and are not listed. The snubber carries only common-mode current, but its lead is listed because it runs the height of the quad.

## Straps as drawn

Resistance in ohm from build/layout/CELL.straps.json, as written by `make layout` on the tree of commit 80edd51 with the redrawn scripts. Layers list the wire layers, then the via levels with their cuts a level. The n side of every p strap is its mirror image and has the same figures.

Differential buffer:

| Strap | Layers | Length (um) | Least width (um) | Ohm | Series (ohm) | Ratio |
|---|---|---|---|---|---|---|
| base_p | Metal2, Via1 x40 | 3.0 | 1.00 | 0.492 | 14.3 | 0.035 |
| emitter_p | Metal2, Via1 x64 | 3.2 | 3.96 | 0.211 | 8.5 | 0.025 |
| tail_p | Metal1 | 15.7 | 4.00 | 0.432 | 8.5 | 0.051 |
| cascode_p | Metal2, Via1 x180 | 4.0 | 7.04 | 0.101 | 5.7 | 0.018 |
| vcas_p | Metal1 | 12.0 | 3.90 | 0.338 | 5.7 | 0.059 |
| out_p | TopMetal1, Via1 to Via4 x91, TopVia1 x21 | 20.1 | 2.00 | 0.653 | 9.7 | 0.067 |
| shunt_p | Metal1 | 4.2 | 3.96 | 0.118 | 140.8 | 0.001 |

Gilbert cell:

| Strap | Layers | Length (um) | Least width (um) | Ohm | Series (ohm) | Ratio |
|---|---|---|---|---|---|---|
| in_p | TopMetal1 | 5.5 | 2.00 | 0.050 | 9.7 | 0.005 |
| base_p | Metal5, Via1 to Via4 x75 | 1.8 | 7.01 | 0.503 | 9.7 | 0.052 |
| emitter_p | Metal2, Via1 x54 | 2.1 | 3.57 | 0.219 | 4.0 | 0.055 |
| tail_p | Metal1 | 13.0 | 5.26 | 0.272 | 4.0 | 0.068 |
| coupling_p | Metal1, TopMetal1, Via1 to Via4 x133, TopVia1 x30 | 6.0 | 8.93 | 0.376 | 6.5 | 0.058 |
| load_p | TopMetal1, Metal1, Via1 to Via4 x20, TopVia1 x2 | 13.0 | 2.54 | 3.046 | 99.7 | 0.030 |
| emitter_xq8, xq9, xq10, xq11 | Metal5, Metal2, Via2 to Via4 x126 | 6.1 | 1.55 | 0.376 | 6.5 | 0.058 |
| sink_a | Metal1, Metal5, Via1 to Via4 x102 | 3.4 | 7.97 | 0.394 | 6.5 | 0.061 |
| base_xq8, xq9, xq10, xq11 | Metal1 | 2.9 | 2.24 | 0.141 | 6.5 | 0.022 |
| out_xq8 | Metal1, Metal3, Via1 to Via2 x20 | 3.3 | 1.00 | 1.092 | 50.0 | 0.022 |
| out_xq10 | Metal1, Metal4, Via1 to Via3 x20 | 3.3 | 1.00 | 1.542 | 50.0 | 0.031 |
| out_xq9 | Metal1, Metal4, Via1 to Via3 x15 | 21.4 | 1.00 | 3.571 | 50.0 | 0.071 |
| out_xq11 | Metal1, Metal3, Via1 to Via2 x15 | 21.4 | 1.00 | 2.971 | 50.0 | 0.059 |
| shunt_p | Metal1, Via1 to Via2 x6 | 2.6 | 0.30 | 3.950 | 1987.7 | 0.002 |
| shunt_n | Metal1, Via1 to Via3 x6 | 2.6 | 0.30 | 5.450 | 1987.7 | 0.003 |
| snubber | TopMetal1, Via1 to Via4 x54, TopVia1 x12 | 31.5 | 1.70 | 1.137 | 19.7 | 0.058 |

Before the redraw, the Gilbert cell's tail lines alone were Metal3 at 0.5 um, about 6.9 ohm a side against the 4 ohm emitter resistors, and most layer changes were 2 x 2 stacks of several ohm.

## Cost in capacitance

The fields and wide straps add capacitance. The wiring capacitance from the pex check (CELL.wiring_fF) rose from 84.2 to 102.2 fF in the differential buffer and from 253.9 to 316.1 fF in the Gilbert cell, most of it on the supply and ground nets. On the signal nodes the largest rises are on the Gilbert cell's quad emitter nodes (13.3 to 20.0 fF) and the input collectors (7.3 to 13.9 fF), and on the buffer's outputs (3.0 to 6.5 fF). The fields were sized for a ratio near 0.05, not larger, to keep that cost down.
