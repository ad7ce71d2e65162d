# Bias line drop

## Cause

With a plain diode-connected npn13G2 as the reference, the base current of the two buffers (about 15 uA each) flows through the 2 kohm bias line and the 590 ohm feed resistors, and with only 22 mV across the 5 ohm emitter resistor that drop took the buffers to 3.34 mA at tt and 2.98 mA at ss_cold instead of 4.5 mA.

## Fix

The reference is diode connected through an 18.4 kohm rppd from collector to base. Its own base current drops the same voltage, scaled by the mirror ratio, as the buffer bases see on the line, and the two cancel. The buffers now carry 4.35 to 4.65 mA over the five corners. The resistor must follow the line resistance if the bias block changes it.
