# Quadrature mismatch

## Cause

The 20-sample mismatch run at tt of the first element had a sample at 10.37 degrees RMS phase error, with the error in states 1 and 3. Each device class was then left mismatched alone in the same 20 draws (the other classes on their typical models), and after that each block's HBTs alone (mm_ok=0 on every other npn13G2). The standard deviation of the state-1 phase error over the 20 samples was:

| Mismatched alone | State-1 error sigma (deg) | State-2 error sigma (deg) |
|---|---|---|
| rppd and rsil | 0.06 | |
| cap_cmim | 0.09 | |
| every npn13G2 | 6.38 | |
| ce_buffer HBTs | 7.89 | 0 |
| quad_selector HBTs | 1.15 | 0 |
| gilbert HBTs | 0 | 2.12 |
| bias, switch_driver, diff_buffer HBTs | 0.01 | 0 |

The CE buffers set the error. The kit draws one area factor (sigma 10%) for each npn13G2 instance, whatever its Nx, so a single Nx=4 buffer carries the full spread of a unit device. The buffer's capacitance then detunes its own base node, which is tuned by the 50 pH shunt inductor of its RC-CR arm, and the arm's phase moves with it. Resizing the I buffer alone to Nx=4.4 at tt moved state 1 by 6.5 degrees, while a 3% change of its current through the emitter resistor moved it by 1.2 degrees. More emitter degeneration (20 ohm) therefore did little (7.5 degrees sigma).

## Fix

Each CE buffer is now four Nx=1 instances in parallel, which averages four draws. With the retuned chain the 20-sample run at tt (`signoff sim signoff/orastep.toml sparams --corner tt --samples 20`, schematic) reads 0.74 to 5.66 degrees RMS phase error with a sigma of 1.44 degrees, and 0.07 to 0.40 dB RMS gain error. Block by block on the same draws, the state-1 sigma is now 2.94 degrees from the CE buffers and 1.37 degrees from the selector, and the state-2 sigma 2.08 degrees from the Gilbert cell.
