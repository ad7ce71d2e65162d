# Settling of the write bench

settle_error_deg is the worst, over the four state loads of the write bench (85, 105, 125 and 145 ns), of the output phase 1 ns after the load against the phase of the new state. The phase of the new state is the phase 3 ns after the load when that phase lies within 15 degrees of its expected step from state 0, which is k x 90 degrees for state k. Otherwise the expected phase itself is the target, and the post prints a line that names the load. State 0 is read 1 ns before the state-1 load, 39 ns after the enable write, where the bias has settled and no later load can move it. states_ok, foreign_change_deg and driver_delay_ns are measured as before.

## Cause

The phase 1 ns after each load was compared with the phase 3 ns after the same load. A load that never happened left both readings on the old state, and a load that came one clock late left both on the old state too, so either read as settled with an error near zero. Only states_ok could notice, and only when the missed state was not reached anywhere else in the sequence.

## Fix

The target now comes from the expected step whenever the settled phase does not confirm it. In the post's tests, a synthetic record whose state-3 load never happens reads 180 degrees at the 105 ns load, and one whose state-1 load never happens reads 90 degrees at 85 ns. The earlier comparison read both as settled. A register that loads 1.5 ns late still reads over 80 degrees, because the phase 1 ns after the clock edge is that of the old state.

The tone is on only around the reads (see the note on the tone of the write bench). The tests of the measurement code give their synthetic records the same windows, and still read 180 and 90 degrees for the lost loads and over 80 degrees for the late register.

## Result

Every settled phase of the run lies within 15 degrees of its step, so the new measure reads the same as the earlier one on it.

| Corner | settle_error_deg | Set by | states_ok | cpu_s |
|---|---|---|---|---|
| tt | 0.506 | load at 125 ns | 4 | 390 |
