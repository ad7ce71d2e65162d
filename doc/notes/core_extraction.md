# Drawn core in the element

This note records the drawn core as it stood at commit 6b20ec1, before the redraw that put the Gilbert cell on the differential buffer. The notes on interstage placement, strap resistance and the retuning for the redrawn core describe the cells as they are now.

The differential buffer and the Gilbert cell are simulated in every row of the element from their extracted layouts (capacitance only, from `signoff extract`), and every other block stays a schematic. Both cells lost their estimated wire capacitors when they were drawn.

## Capacitance added on the ports

| Cell | Port | Total (fF) | To gnd (fF) |
|---|---|---|---|
| diff_buffer | in_p, in_n | 1.82 | 0.95 |
| diff_buffer | out_p, out_n | 3.00 | 2.04 |
| diff_buffer | vcas | 9.82 | 7.58 |
| gilbert | in_p, in_n | 4.10 | 2.87 |
| gilbert | out_p / out_n | 4.44 / 4.36 | 2.66 / 2.68 |
| gilbert | sw_p / sw_n | 5.38 / 5.24 | 4.32 / 4.37 |
| gilbert | vb | 11.93 | 8.08 |

The wiring adds 84 fF to the differential buffer and 254 fF to the Gilbert cell in all, most of it on the supply and ground nets. The schematics had carried 18 fF and 22 fF of estimated wire load.

## Effect on the element

The sparams bench (`signoff sim signoff/orastep.toml sparams --samples 0`) was run at every corner on the schematic, then with both cells extracted, then after the loads outside the cells were retuned. Each cell gives the three figures in that order.

| Corner | gain_min_db | tilt_db | peaking_db | phase_rms_deg |
|---|---|---|---|---|
| tt | 15.08 / 14.18 / 15.51 | 1.21 / 2.42 / 1.17 | 0.20 / 0.89 / 0.11 | 1.01 / 1.46 / 1.50 |
| ss_cold | 9.24 / 8.08 / 9.28 | 2.23 / 3.32 / 2.17 | 0.86 / 1.96 / 0.66 | 1.08 / 1.50 / 1.50 |
| ss_hot | 1.78 / 0.73 / 1.72 | 2.37 / 3.33 / 2.31 | 1.16 / 2.32 / 0.90 | 0.52 / 0.94 / 0.88 |
| ff_hot | 16.64 / 16.14 / 17.34 | 1.25 / 1.16 / 1.81 | 0.19 / 0.17 / 0.31 | 0.67 / 1.21 / 1.26 |
| ff_cold | 22.78 / 22.32 / 23.61 | 1.60 / 1.06 / 2.25 | 0.30 / 0.10 / 0.45 | 0.81 / 1.35 / 1.44 |

The extracted capacitance moved the band down by a few GHz, so the tilt at both slow corners rose above the 3 dB of the project's row and the gain at ss_hot fell by 1 dB. The loads outside the cells were retuned on the extracted netlists: the differential buffer's load inductors from 48 to 35.5 pH, the Gilbert cell's from 192 to 235 pH, the balun primary from 36 to 35.5 pH with its damping resistor from 200 to 290 ohm, and the input match from 27 to 21.5 pH with the quadrature shunt inductors at 45.5 pH. No cell was resized. The Gilbert cell's parasitics cost about 0.5 degrees of RMS phase error, mostly in state 3.

The 20-sample mismatch run at tt with the extracted core (`--corner tt --samples 20`) reads 0.61 to 7.23 degrees RMS phase error with a sigma of 1.90 degrees, against 1.44 degrees on the schematic.
