# Switch and cascode levels

This note records the design as it stood at commit 97e10ce. Sizes and figures given here may have changed since; the netlists in cells/ are current.

## Cause

The switch drivers first parked their high level at 0.78 of vcc. The selector, the quad and the differential buffer's cascode have their collectors at vcc through inductors and their bases at that level, so their VCE is vcc less the level plus one VBE. The block benches gave 1.37 to 1.39 V DC on these devices at 2.625 V and 85 C, above the 1.3 V headroom budget, with about 0.1 V more to come from the rated tone, while the devices under them had room to spare.

## Fix

The drivers' output dividers and the cascode divider in the bias block first moved to 0.81 of vcc, and later to 0.83 (see the note on collector swing under the rated tone). That splits the supply about evenly between the two devices of each stack at 2.625 V and 85 C, and the devices under them still keep more than 0.7 V at ss_cold. The vce bench holds the result to the 1.5 V limit of the specification.

## Input divider and the kit buffer

An attempt to speed the drivers up halved their input dividers (1 kohm seen by the base). At ss_hot the kit buffer's low level then rose with the 0.35 mA that the divider pulls out of it, the drivers stopped switching fully, and the element read 15.7 degrees RMS phase error and -7.7 dB gain. The dividers went back to 3.2, 8 and 15.4 kohm. Only the output side was made faster, at 500 ohm and 0.6 mA in place of 600 ohm and 0.5 mA.

## Clock to driver delay

The write bench's delay from the clock edge to the switch driver's output crossing read 0.714 ns at ss_hot and 0.712 ns at ss_cold with the 500 ohm outputs, against the 0.7 ns of the project's row. The register's clock-to-output is 0.45 ns of that at the slow corners, so the outputs were made faster once more: 0.8 mA into 375 ohm (451 ohm to vcc and 2.2 kohm to ground, the same 0.83 of vcc idle level and the same 0.3 V swing), with the tail resistor cut to 73 ohm. The write bench on the schematic (`signoff sim signoff/orastep.toml write --corner ss_hot`, and `--corner ss_cold`) then read 0.697 ns and 0.695 ns, with the element settled to 1.98 and 0.76 degrees and all four states reached. Supply power at tt rose to 110.5 mW (`signoff sim signoff/orastep.toml power --corner tt`).

The three attempts on this row were the 600 to 500 ohm outputs (14 ps), the halved input dividers (undone, above), and the 375 ohm outputs (17 ps). The row is met with only 3 ps in hand, so capacitance on the switch lines from the drawn Gilbert cell shows up here first.
