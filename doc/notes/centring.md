# Centring the chain on 110 GHz

This note records the design as it stood at commit 8515e9b. Sizes and figures given here may have changed since; the netlists in cells/ are current.

## Cause

The first element peaked at 87 to 92 GHz. An AC probe of the inner nodes at tt put the sharpest peak on the selector output, where the 80 pH balun primary resonated with the selector's collectors at 95 GHz with 22 dB from the buffer base, and the quadrature nodes peaked at 90 GHz. At 110 GHz the element sat on the upper skirt, with 5.4 dB of tilt across 105 to 115 GHz and 9.1 dB of peaking at tt (sparams bench on the schematic).

## Fix

The balun primary went to 36 pH with 200 ohm of rppd across it, which lowers its Q so that the band holds as the corners move the selector's capacitance. The input match went from 60 to 27 pH and the quadrature shunt inductors from 50 to 45 pH. The differential buffer gained 8.5 ohm emitter resistors, with the bias master's emitter resistor and the Gilbert tap scaled to keep its 4.5 mA, and its shunts went from 100 to 140 ohm. The Gilbert pair's emitter resistors went from 6 to 4 ohm, and the loads outside the cells to 48 pH and 192 pH. The values were found by a search over the five corners on the sparams bench, which held tilt and peaking under 2.3 dB, S11 under -10.5 dB and the gain at ss_hot above 2 dB.

On the schematic this gave 1.2 to 2.4 dB of tilt and 0.2 to 1.2 dB of peaking over the five corners, with the lowest-state gain at 2.2 dB at ss_hot and 22.8 dB at ff_cold. The extracted core later moved the band down again, and the loads outside the cells were retuned (see the note on the drawn core in the element).
