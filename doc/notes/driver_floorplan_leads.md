# Driver: inductor leads from the floorplan

## What changed

The driver's first cuts modelled every inductor's lead at an estimated 30 um (15 pH and 3 fF). layout/driver_floorplan.py places each inductor as a TopMetal2 spiral beside its stage, 5 um from the device strip, and gives every lead 8.5 um (4.25 pH and 0.85 fF). Each inductor was first lengthened by the 10.75 pH that its lead lost, so every total stayed the same.

## What failed

With the totals kept, the smaller lead capacitance moved the band up: `signoff sim signoff/orastep_tile.toml driver_sparams` read 20.4 dB at ss_hot (22.55 dB with the 30 um leads), and channel_power read 3.00 dBm at the rated carrier at ss_hot against 3.97 dBm for the 30 um circuit in the same working tree.

## Fix

The four interstage loads and the output's shunt inductor were scaled together; channel_power at ss_hot and driver_sparams at every corner, each with the same scale on those five inductors:

| Scale | pout_rated_dbm, ss_hot | gain_db, ss_hot | input S11, worst corner |
|---|---|---|---|
| 0.97 | 2.64 | 19.67 | |
| 1.00 | 3.00 | 20.42 | -19.9 dB (ss_hot) |
| 1.03 | 3.29 | 21.07 | -19.2 dB (ff_cold) |
| 1.06 | 3.51 | 21.62 | -18.2 dB (ff_cold) |
| 1.10 | 3.71 | 22.21 | -15.85 dB (ff_cold) |
| 1.15 | 3.86 | 22.71 | -13.05 dB (ff_cold) |
| 1.20 | 3.93 | 22.99 | -10.76 dB (ff_cold) |

1.06 is kept: beyond it the input match at ff_cold nears and then passes its -15 dB row for 0.2 to 0.4 dB more output at ss_hot. The output's series inductor (27 to 33 pH) and the shunt inductor alone (37 to 44 pH) moved the output power at ss_hot by 0.2 dB or less. The output power at ss_hot stays unmet (see the records in doc/notes/driver_attempts).
