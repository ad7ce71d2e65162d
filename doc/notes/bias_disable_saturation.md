# Bias disable and saturated switches

This note records the design as it stood at commit db4332e. Sizes and figures given here may have changed since; the netlists in cells/ are current.

## Cause

The first bias block disabled the element with an npn that pulled the iref node to ground when enable was low. The stealer sat in hard saturation with the whole reference current, the operating point at tt needed dynamic gmin stepping after "The temperature limiting function received NaN", and the write bench stopped at its first time point with "Timestep too small" on that device.

A second version shared iref with an eight-times copy of the master, switched in by an npn in its emitter. With 35 uA of base drive that switch was deep in saturation, and the write bench stopped at 43 ns, where the first tone window begins. With 2 uA of drive it ran, but the npn inverter that turned the switch off from the enable input was then the device in hard saturation (forced beta of 2 to 5), and the write bench stopped when enable rose at 45 ns. A non-saturating decoder (a pair with a resistive tail) left its off device with its collector at vcc and 1.6 V across it at 2.625 V.

## Fix

The inversion moved into the logic. The enable register drives the element through the kit's sg13g2_inv_2 instead of sg13g2_buf_2, so the element's pin is enable_n, and enable_n drives the base of the share switch through 65 kohm. The switch takes a few microamps of base current and only just saturates, and no other bias device saturates. The bias block no longer needs vddd.

The helper and master of the bias block also had 1.6 to 1.8 V across them in the vce bench (the beta helper's collector at vcc, the master's collector two VBE above ground). The helper's collector now hangs one diode drop below vcc, and 500 ohm between iref and the master's collector takes 0.56 V off the master.
