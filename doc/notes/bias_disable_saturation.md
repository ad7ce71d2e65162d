# Bias disable by a saturated stealer

## Cause

The first bias block disabled the element with an npn that pulled the iref node to ground when enable was low. The stealer sat in hard saturation with the whole reference current, and the master's collector junction went forward under it. The operating point at tt needed dynamic gmin stepping and printed "The temperature limiting function received NaN", and the write bench stopped at its first time point with "Timestep too small" on that device.

A second version shared iref with an eight-times copy of the master, switched in by an npn in its emitter. With 35 uA of base drive that switch was also deep in saturation, and the write bench stopped at 43 ns, where the first tone window begins, with "Timestep too small" on the switch.

## Fix

The shared copy stays, but its emitter switch gets only about 2 uA of base drive (65 kohm from the inverter), so it sits just inside saturation. The write bench at tt now runs through the tone windows at reltol 1e-4, and the disabled state keeps every stage near 11% of its current without a floating node.
