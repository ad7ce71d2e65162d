# Driver: pre-driver and final stage unstable at ff_cold

## What failed

Raising the pre-driver's sink to 12 emitters and taking the final stage's devices down to six emitters, on the interstages tuned for the smaller currents, gave at ff_cold (four-port sp run of the driver alone, 1 to 200 GHz) a Rollett K of 0.18 at 88 GHz for the differential mode, 0.22 for the common mode and 0.20 for one half, with S22 of the half at 0 dB and input S11 of -14.3 dB. At ss_hot the same circuit was stable.

A later trial with the output shunt r_sh_out at 1 kohm (to lose less of the final stage's power in it) read K = -0.70 at 88 GHz for one half at ff_cold.

## Cause

At ff_cold the chain has about 55 dB of gain and the pre-driver more current; the pre-driver's and the final stage's cascodes present a negative resistance at their collectors near 90 GHz (see the note on the cascode output) which the 200 ohm shunts of the first cut no longer covered.

## Fix

The interstages were retuned at ss_hot, ff_cold and ff_hot together, with K > 1.3 and |delta| < 0.92 for each half and both modes from 1 to 200 GHz as a constraint, and the input match within -17.5 dB. The retune took the pre-driver's shunt down to 128 ohm and raised the shunts of the first three stages (341, 327 and 545 ohm), where there was margin. r_sh_out stays at about 200 ohm. On the circuit as kept the smallest K of the driver alone is 1.81 (common mode at 1 GHz, ff_cold) and channel_sparams reads k_min = 10977 and delta_max = 0.885 at ff_cold.
