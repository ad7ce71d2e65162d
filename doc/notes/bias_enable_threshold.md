# Enable threshold at ss_cold

## Cause

The enable input reached the inverter base through a 10 kohm and 20 kohm divider, two thirds of the logic level. At ss_cold the logic high is 1.08 V, so the base saw 0.72 V, which does not turn an npn13G2 on at 0 C. The inverter stayed off, the disable path stayed in, and every stage ran at about a quarter of its current with enable high (1.2 mA in the buffer pairs against 4.5 mA).

## Fix

The lower resistor became 60 kohm, so the base saw 86% of the logic level (0.93 V at 1.08 V), and the stage currents at ss_cold came back within 3% of tt. The inverter was later removed altogether, for the reason in the note on the bias disable.
