# Channel power bench: run time

## What failed

The first run of channel_power at tt (`signoff sim signoff/orastep_tile.toml channel_power --corner tt`) took 310 s of transient CPU time for 56,414 accepted time points over its four states, 5.7 times the element's vce bench at the same corner in the same working tree (53.9 s, 52,856 points), against the plan's budget of three times.

## Cause

The deck ran the default sparse solver at reltol 1e-4 with a 0.25 ps step. The driver adds 36 HBTs, each with its self-heating node, to the element's 38, and the cost of a time point rose about six times over the element's, while the number of points was about the same.

## Fix

KLU, reltol 3e-4 and a 0.3 ps step, as the element's vce bench runs: 71.5 s and 33,739 points at tt, 1.3 times the vce bench's time and 0.64 times its points. The output power at the rated carrier read 7.265 dBm against 7.279 dBm, and each state's phase error at the rated carrier moved by 0.27 degrees or less (RMS 0.80 against 0.74 degrees).
