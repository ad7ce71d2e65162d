# Interstage placement

The Gilbert cell stands directly on the differential buffer. The buffer's outputs leave its top edge and the Gilbert cell's inputs leave its bottom edge, both on TopMetal1 and both at 21.5 um either side of the common axis (kit.INTERSTAGE_X), so each side of the interstage line is a straight TopMetal1 join across the gap between the cells. Inside the buffer the output climbs from a via field on the cascode collector over the shunt and the vcc rail, and inside the Gilbert cell the input runs from the input capacitor's top plate across the gnd rail. Both of those lines are part of their cells and are extracted with them.

The pitch comes from the Gilbert cell, whose input capacitors stand on its bottom edge with the tail source and its turned resistor between them. The Gilbert script stops if the devices no longer fit between the capacitors at that pitch, and the buffer script stops if the pins would fall outside its cell.

## Spacing

The cells sit 0.22 um apart, boundary to boundary (placement.SPACING_UM). The buffer's top edge carries its vcc rail and the Gilbert cell's bottom edge its gnd rail, both Metal1 3 um wide and running in parallel, and nothing else reaches either edge but the TopMetal1 lines that the route joins. The rails are of different nets, so the wide-line Metal1 space (M1.e, 0.22 um for lines over 0.3 um wide with more than 1 um of parallel run) sets the gap. The gnd rail's substrate tie lies 1 um inside the Gilbert cell's edge.

## Port reports

Each drawing script writes build/layout/CELL.ports.json next to the GDS, with every labelled port in the cell's own um.

| Field | Meaning |
|---|---|
| cell | cell name |
| unit | always um |
| boundary | left, bottom, right and top of the cell's outline |
| ports | name, layer, centre and box (left, bottom, right, top) of each pin |

layout/placement.py reads the two reports without KLayout (`python3 layout/placement.py`), checks that the buffer's out_p and out_n lie on its top edge and the Gilbert cell's in_p and in_n on its bottom edge, on the same layer, and places the Gilbert cell at the spacing above the buffer with its axis shifted by the mean offset of the two pairs. It returns the Manhattan length of each side, pin centre to pin centre. It stops on a missing or garbled report or a missing port.

## Interstage length

| Side | Buffer pin | Gilbert pin | Length (um) |
|---|---|---|---|
| p | out_p at (-21.5, 66.14) | in_p at (-21.5, 0.5) | 1.22 |
| n | out_n at (21.5, 66.14) | in_n at (21.5, 0.5) | 1.22 |

The Gilbert cell's offset is (0, 66.86) um. Each pin box is 2 um wide and 1 um deep at its edge, so the length is the gap and the two half-depths. Before the redraw the buffer's outputs sat at its left and right edges at 23.65 um from the axis and the Gilbert cell's inputs at 53.56 um, 33 um up its sides, which needed at least 75 um of line a side.

At the element's wire rates of 0.1 fF and 0.5 pH per um, the 1.22 um join is 0.12 fF a side and needs no inductance, which only a join over 50 um gets. tests/test_layout.py compares c_wire_diff_p, c_wire_diff_n and any l_wire_diff_p, l_wire_diff_n in cells/element.spice with these lengths.
