# Operating point from a cold start

## Cause

Every element bench prints "The temperature limiting function received NaN" on its first Newton step from zero, where some self-heating HBT sees a junction voltage far from its solution, and then needs dynamic gmin stepping. With method=gear and reltol 1e-4, the write_step bench at tt failed that stepping, then source stepping and the transient operating point, with "Timestep too small" on the bias master. The same deck converged with the default method or with reltol 1e-3. The second transient of write_step also failed its operating point when it started from the first run's state.

## Fix

benches/element/nodeset.inc gives starting guesses for the bias nodes (iref, the helper's base, bline, the two taps and vcas), and every element bench includes it. The operating point then converges by gmin stepping at all five corners. write_step resets the circuit before its fixed-step transient, so both transients start from the same operating point.

## Operating point of the reworked bias

With the bias cell of commit 5d6c7cd, dynamic gmin stepping failed at every corner and each operating point fell back to true gmin stepping, which took 0.87 s at tt against 0.11 s for the previous cell (the power bench's netlist of the clean-clone run of commit 538d7ff, rerun with `op` alone). Every analysis of the model's block decks solves its own operating point, so the model bench took 72 s at tt in that run against 7 s before. Starting guesses for the four switch lines, midway between their two levels, let the operating point converge directly at tt in 0.02 s, and the model bench at tt now takes 7 s. At ss_hot and ff_hot true gmin stepping is still needed, even with every node voltage given as a guess, and the previous cell converged there by dynamic gmin stepping in 1.3 s against 3.1 s. The cause at the hot corners is narrowed to the diode-connected shift device of the bias cell: on the power bench's netlist at ss_hot (ngspice with `op` alone), a plain resistor in its place let dynamic gmin stepping converge in 1.0 s, while a base resistor of 2 or 10 kohm, an emitter resistor of 200 ohm, a second emitter, a lower feed resistor, a 100 kohm path from the pin to ground or to the diode's top, and rshunt of 1e7 or 1e9 ohm did not. No fix was found yet.
