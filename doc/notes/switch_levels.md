# Switch and cascode levels

## Cause

The switch drivers first parked their high level at 0.78 of vcc. The selector, the quad and the differential buffer's cascode have their collectors at vcc through inductors and their bases at that level, so their VCE is vcc less the level plus one VBE. The block benches gave 1.37 to 1.39 V DC on these devices at 2.625 V and 85 C, above the 1.3 V headroom budget, with about 0.1 V more to come from the rated tone, while the devices under them had room to spare.

## Fix

The drivers' output dividers and the cascode divider in the bias block first moved to 0.81 of vcc, and later to 0.83 (see the note on collector swing under the rated tone). That splits the supply about evenly between the two devices of each stack at 2.625 V and 85 C, and the devices under them still keep more than 0.7 V at ss_cold. The vce bench holds the result to the 1.5 V limit of the specification.
