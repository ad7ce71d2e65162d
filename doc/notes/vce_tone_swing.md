# Collector swing under the rated tone

## Cause

The first vce run (tt process at 2.625 V and 85 C, -15 dBm tone, every state and mode change) gave 1.64 V on the Gilbert quad, 1.55 V on the differential buffer's cascode and 1.53 V on the selector, against 1.5 V. The DC levels were 1.27 to 1.32 V. The element's gain was 19 dB at tt, 11 dB above its target, almost all of it in the differential buffer (14 dB against 6 dB), so at -15 dBm the Gilbert input pair's signal current exceeded the 3 mA of each quad pair. In the crossed state the quad cut off on every cycle and its common emitter swung with the signal, so the off device saw the collector and emitter swings added (VCE from 0.97 to 1.63 V). The cascode swung 0.22 V about its DC level, and the selector 0.17 V.

## Fix

The differential buffer's output shunts went from 2 kohm to 100 ohm, which takes 5 dB off the element (14.2 dB at tt, 2.0 dB at ss_hot against the -2 dB limit) and halves the swing into the Gilbert cell. The switch drivers' idle level and vcas went from 0.81 to 0.83 of vcc, which moves 50 mV of DC from each top device to the device under it.
