# Driver: current sinks under 0.7 V at the low supply and 0 C

## What failed

With the stage currents raised (sinks of 3, 4, 6, 12 and twice 9 emitters a half) and the divider of the first cut (30, 730 and 1740 ohm), an operating point of the driver alone at ss_cold (2.375 V at the pin, 0 C) put the current sinks at 0.650 to 0.663 V VCE and the lower devices at 0.746 to 0.760 V, against the 0.7 V that every conducting HBT of the driver must keep there. The first cut already had its sinks at 0.69 to 0.70 V in the same run.

## Cause

vbl feeds every lower base through the base feeds and the input resistor. At 0 C and the slow process the base currents of about 35 mA of stages a half pull vbl 50 to 60 mV under its unloaded level, and the larger currents of the new stages pulled it further. The drop comes out of the sink's share of the stack, since the sink's VCE is vbl less one VBE. The stack has about 1.43 V for the lower device and the sink together at 2.375 V and 0 C, so both can have 0.7 V only if the split is even.

## Fix

The divider is 10, 680 and 1800 ohm. The upper devices' fixed drop of 10 mV (against 30 mV) gives the lower device and the sink 20 mV more, and the new ratio splits the rest evenly. An operating point of the whole channel at ss_cold (the channel_sparams deck with an op in place of its analyses; die supply 2.353 V) puts the driver's lower devices at 0.702 to 0.715 V, its sinks at 0.705 to 0.719 V and its upper devices at 0.873 to 0.921 V. The margin is 2 mV, on stage 1's lower device. At ff_hot (driver alone) the sinks sit at 1.00 to 1.01 V DC, the lower devices at 0.75 to 0.76 V and the upper devices at 0.77 to 0.83 V; disabled, the largest DC VCE of the driver is 1.15 V (0.85 times the reference), under the 1.3 V of the DC row. This check is not a row of channel_supply, which reads only the bias cells' VCE.
