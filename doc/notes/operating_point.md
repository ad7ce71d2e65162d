# Operating point from a cold start

## Cause

Every element bench prints "The temperature limiting function received NaN" on its first Newton step from zero, where some self-heating HBT sees a junction voltage far from its solution, and then needs dynamic gmin stepping. With method=gear and reltol 1e-4, the write_step bench at tt failed that stepping, then source stepping and the transient operating point, with "Timestep too small" on the bias master. The same deck converged with the default method or with reltol 1e-3. The second transient of write_step also failed its operating point when it started from the first run's state.

## Fix

benches/element/nodeset.inc gives starting guesses for the bias nodes (iref, the helper's base, bline, the two taps and vcas), and every element bench includes it. The operating point then converges by gmin stepping at all five corners. write_step resets the circuit before its fixed-step transient, so both transients start from the same operating point.
