# Driver: pre-driver out of current at ss_hot

## What failed

With the earlier stages made denser (see the note on gain and output power at ss_hot), the driver's small-signal gain at ss_hot rose to 22.5 dB, but `signoff sim signoff/orastep_tile.toml channel_power --corner ss_hot --samples 0` still read pout_rated_dbm = 0.55 dBm and psat_dbm = 1.64 dBm on that step (sinks of 4, 5, 6, 8 and twice 8 emitters a half). A transient of the driver alone at ss_hot with a 110 GHz tone in steps of -20 to -4 dBm differential showed the pre-driver's collector (stage 4) stopping at 0.10 V amplitude and the final stage's base at 0.08 V, with the final stage's collector at only 0.22 V and its devices far from saturation.

## Cause

Stage 4 ran 5.8 mA at ss_hot into its interstage, which with the final stage's two stacks of eight emitters at its output presents a low impedance: about 16 ohm at its collector from the swing and the current. It ran out of current before the final stage was driven to its own limit.

## Fix

Stage 4 has a sink of 12 emitters (10 mA at tt) and the final stage's signal devices have six emitters each (against eight) on sinks of nine, so the pre-driver has more current and the final stage needs less drive for its 15 mA. In the same transient the pre-driver's collector reaches 0.18 V and the final stage's collector 0.29 V, where the final stage's current, not its drive, sets the output. channel_power at ss_hot reads 4.29 dBm (psat 4.82 dBm) on the circuit as kept; the row is still unmet (records in driver_attempts).
