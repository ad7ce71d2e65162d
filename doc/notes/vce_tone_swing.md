# Collector swing under the rated tone

## Cause

The first vce run (tt process at 2.625 V and 85 C, -15 dBm tone, every state and mode change) gave 1.64 V on the Gilbert quad, 1.55 V on the differential buffer's cascode and 1.53 V on the selector, against 1.5 V. The DC levels were 1.27 to 1.32 V. The element's gain was 19 dB at tt, 11 dB above its target, almost all of it in the differential buffer (14 dB against 6 dB), so at -15 dBm the Gilbert input pair's signal current exceeded the 3 mA of each quad pair. In the crossed state the quad cut off on every cycle and its common emitter swung with the signal, so the off device saw the collector and emitter swings added (VCE from 0.97 to 1.63 V). The cascode swung 0.22 V about its DC level, and the selector 0.17 V.

## Fix

The fix took three steps, each run through the vce bench at the tt process, 2.625 V and 85 C.

| Step | vce_max_v (V) | Device |
|---|---|---|
| first element | 1.642 | Gilbert quad |
| differential buffer shunts from 2 kohm to 100 ohm (5 dB less gain), switch levels and vcas from 0.81 to 0.83 of vcc | 1.519 | Gilbert quad |
| quad pairs from 3 to 4 mA | 1.529 | Gilbert quad |

The lower gain halved the swing into the Gilbert cell and the cascode's swing, and the higher levels moved 50 mV of DC from each top device to the one under it. The quad still swung from 1.10 to 1.52 V in the crossed state, where the off device sees its collector and its common emitter move in opposite directions, and 4 mA a pair did not change that. The last step therefore lowers the collectors' DC instead of the swing: the quad's supply branch feeds its load inductors through 25 ohm (0.2 V at 8 mA), and the balun return and the selector's dump node are fed through 30 ohm each (0.13 V at 4.5 mA). These resistors sit behind the branch decoupling, so the signal does not see them.
