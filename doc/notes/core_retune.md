# Retuning for the redrawn core

This note records the design as it stood at commit db4332e. Sizes and figures given here may have changed since; the netlists in cells/ are current.

## Cause

The redrawn differential buffer and Gilbert cell (see the notes on interstage placement and strap resistance) carry wide via fields, which add 18 fF and 62 fF of wiring capacitance. Most of it sits on supply and ground, but the Gilbert cell's quad emitter nodes rose from 13 to 20 fF and its input collectors from 7 to 14 fF. With the 1.2 um interstage in element.spice and the loads outside the cells unchanged (commit f440c80), the sparams bench on the extracted cells read a lowest-state gain of 1.21 dB at ss_hot against 1.72 dB before, a tilt of 2.82 dB at ss_hot against the 3 dB row, and 1.30 dB of peaking.

## Fix

The loads outside the drawn cells were swept on copies of the project at tt, ss_cold, ss_hot and ff_cold (`signoff sim signoff/orastep.toml sparams --samples 0`). The Gilbert cell's output inductors hardly move any figure, because they work into 50 ohm. A smaller differential buffer load lowers the tilt at the slow corners and costs gain there, and less damping of the balun primary gives the gain back at the cost of tilt at ff_cold. The chosen set is:

| Part | Before | After |
|---|---|---|
| Differential buffer load, l_diff | 35.5 pH | 33 pH |
| Balun primary, lp | 35.5 pH | 35 pH |
| Balun primary damping, xr_balun_damp | rppd w=2u l=1.97u, 290 ohm | rppd w=2u l=4u, 550 ohm |

At every corner with both cells extracted, the lowest-state gain is 1.77 dB at ss_hot (24.7 dB at ff_cold), the tilt 2.58 dB at worst (ff_cold), the peaking 0.93 dB and the RMS phase error 1.13 degrees at worst (tt). With the reference current 15% low the gain at ss_hot is 0.20 dB, 2.2 dB above the limit. These figures come from the sparams bench at all five corners on commit f440c80 with the loads above, before the reference input was reworked.
