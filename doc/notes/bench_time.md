# Run time of the long transients

The element's transients at 110 GHz spend their time where the tone is on. With the carrier present, ngspice's step control takes about 10,000 accepted points a nanosecond, at -25 dBm and reltol 3e-5 as at -15 dBm and reltol 3e-4, and without it a few hundred. The old write bench held its tone on for 33 ns and took 327,000 points at tt, 99% of them inside its windows. The old vce bench held it on for 28 ns. Each bench now turns the tone on only where a figure reads it, and the rest of the run costs little.

Every run below was made on one machine, on the circuit of commit bebb268 unless another is named, with `signoff sim signoff/orastep.toml BENCH --corner CORNER --samples 0`. Where the old bench is named, its deck of commit bebb268 was run with ngspice on a copy of the same run's netlist. Times are the CPU time of the transient analyses from the rusage lines of run.log.

## Write

The tone is on for 0.28 ns around each of the twelve instants at which a figure reads the phase, 3.4 ns in all. The note on the tone of the write bench gives the windows and the check of their lead.

The clock's rising edges gained one PWL vertex each, at 27.6 ps, just past the upper threshold of the XSPICE input bridge (0.55 of vddd, reached at 27.5 ps). The bridge samples its input at the analog time points, so the register is clocked at the first point past the threshold. With the tone on across each load, the points there were 0.1 ps apart. Without it, the first run of the shortened bench had points at 15 and 35 ps into the edge and read every clock-to-driver delay 2.4 to 7.4 ps later than the old bench (tt, commit e4248ac). The vertex puts a point at the crossing at every corner, since the thresholds and the clock both scale with vddd.

The datasheet's plot of the output phase across a write read the old bench's phase without a break from 1 ns before the 125 ns load to 3 ns after it. The bench no longer carries the tone there, so doc/plots.py cannot draw that plot from a new run, and the committed picture stays the one drawn from the reference run.

Twice in the first runs ngspice placed two time points within 1e-17 s of a breakpoint of the tone's gate, which the ten digits that wrdata prints made equal, and the measurement code refused the file. The write and write_step decks set numdgt to 17 before they write.

The old and the shortened bench on the same circuit:

| Figure | Old, ss_hot | New, ss_hot | Old, tt (commit e4248ac) | New, tt |
|---|---|---|---|---|
| settle_error_deg | 2.385 | 2.382 | 0.5975 | 0.6008 |
| states_ok | 4 | 4 | 4 | 4 |
| foreign_change_deg | 0.0347 | 0.0312 | 0.0201 | 0.0243 |
| driver_delay_ns | 0.7008 | 0.7008 | 0.4347 | 0.4348 |
| state steps from state 0 (deg) | -2.486, 88.65, 178.1, -90.97 | -2.487, 88.65, 178.1, -90.97 | -1.316, 90.59, 179.4, -89.09 | -1.312, 90.59, 179.4, -89.09 |
| accepted points | 278,906 | 31,857 | 327,296 | 39,597 |
| CPU (s) | 676 | 82.5 | 799 | 110 |

Every load's clock-to-driver delay agrees within 0.06 ps at ss_hot. The foreign write's phase change moves by a few thousandths of a degree, because the old bench read it 1 and 3 ns after a window that had opened 2 ns before the write, and the new one reads each instant 0.125 ns after its tone reaches full level.

## Step check

write_step reads state 0 at 0.25 ns, moves the select input at 0.35 ns, and reads the settling and the settled state 1 at 1.35 and 3.35 ns, each in a window of the write bench's shape. The fixed 0.1 ps run covers 3.43 ns (34,300 to 36,900 points) instead of 8.5 ns, and the free run takes 7,300 to 11,800 points instead of 45,000 to 86,000. State 0 is read 0.1 ns before the select input moves rather than 1 ns before, which changes nothing, because the output cannot move before the kit buffer does. step_check_deg reads 0.02 to 0.20 degrees at the five corners, against 0.04 to 0.17 degrees in the reference run.

## Collector-emitter voltage

The vce bench keeps its sequence under the logic at 2.625 V and 85 C: rst_n held low to 12 ns, then writes at 65 (state 0 and enable), 85, 105, 125 and 145 ns (states 1, 3, 2 and 0), 165 ns (enable low) and 185 ns (enable high). The reset synchroniser takes two clock edges, so the first write that loads is the one at 65 ns. The old bench carried the -15 dBm tone from 1 ns before each write to 3 ns after it. Its run at ff_hot, with the peak of every HBT read in 0.5 ns bins, showed where each case peaks, and the tone is now on over one window for each case:

| Case | Old bench (V) | Where the old bench peaks | Window (ns) | New bench (V) |
|---|---|---|---|---|
| reset | 1.4423 | CE buffer I, 0.45 ns after the tone reaches full level, falling 10 mV over the next 3 ns | 9.0 to 9.73 | 1.4437 |
| state_0 | 1.4566, and 1.4574 in the 3 ns after the move from state 2 | differential buffer xq3, 0.4 ns after the tone reaches full level | 84.3 to 84.93 | 1.4569 |
| state_1 | 1.4225, and 1.4233 as the move from state 0 ends | the same | 104.3 to 104.93 | 1.4227 |
| state_3 | 1.4228 | the same | 124.3 to 124.93 | 1.4226 |
| state_2 | 1.4559 | the same | 144.3 to 144.93 | 1.4561 |
| enable_low | 1.4631 | differential buffer xq3, 1.78 ns after the write, as the bias collapses | 165.0 to 167.5, tone from 166.2 | 1.4628 |
| enable_high | 1.4408 | CE buffer I, at the tone's onset in the disabled element, before the write takes effect | 184.2 to 185.6 | 1.4421 |
| vce_max_v | 1.46308 | enable_low | | 1.46278 |

Each state's window gives the tone 0.5 ns at full level, and reads the state as the old bench did 19 ns after the previous write. The old bench's state 0 read 0.8 mV more in the few nanoseconds after the move from state 2, where the element was still settling from it. The enable-low case starts at the write, and its tone comes on once the bias begins to collapse. The enable-high window starts with the element disabled, so it holds the disabled element's onset after 20 ns of cooling as well as the enable. The bench prints each case's peak with the device that sets it, and the post script fails a run whose log lacks a case or whose window holds no time point. The windows come from measure/vce.py, which the tone generator, the device script and the post script share.

The moves between states are no longer under the tone. In the old bench they read at most 3.3 mV above the state they led to (1.4599 V from state 2 to 0, 1.4258 V from state 1 to 3), 3 mV under the enable-low peak. The process corners of the vce bench all run at 2.625 V and 85 C, so ss_cold and ss_hot give one simulation, as do ff_hot and ff_cold.

The bench runs at reltol 3e-4. On copies of one netlist at ff_hot (circuit of commit bebb268 with the windows of the first shortened bench), reltol 1e-4 took 338 s and reltol 3e-4 took 229 s, and every case read within 0.4 mV of the other. With the final windows, reltol 6e-4 read the peaks up to 0.43 mV lower than 3e-4 and reltol 1e-3 up to 1.5 mV lower, so 3e-4 is kept.

A first shortened run put the reset window at 0.5 ns, straight after the operating point, and stopped with "Timestep too small" on the bias block's share switch at the end of the tone's rise. The same rise at 9 ns and a 0.3 ns rise at 0.5 ns both ran, so the reset window stays at 9 ns.

## Compression

The compression bench holds each level for 0.2 ns instead of 0.3 ns, reads it over six carrier periods instead of ten, and starts from a 0.1 ns rise to -40 dBm held to 0.3 ns, so each state runs 2.1 ns instead of 3.3 ns. Its fixed step went from 0.1 to 0.125 ps. The note on the compression bench gives the figures before and after, which moved by 0.01 dB in p1db_dbm at tt and ff_cold.

## Solver

The write, write_step and vce decks run with KLU, which the notes on ngspice here rule out only for .noise. On copies of one netlist at tt, with two runs at a time, the write bench took 79 s against 110 s with the default solver, with every printed figure the same to its last digit. The compression bench gained only 4% with KLU, and in the clean-clone run of commit 538d7ff its operating point at ss_hot failed with "timestep too small", so it keeps the default solver.

## Tolerance

The write and write_step benches then went from reltol 3e-5 to 1e-4 (see the note on the tone of the write bench), which roughly halved the write bench's accepted points again.

## Run times

CPU time in seconds. The reference run's times are those of the datasheet. The compression bench, unchanged, took 1.8 to 2.2 times as long on the machine of these runs as in the reference run, the old write bench 1.9 to 2.5 times and the old vce bench 1.9 times, so the last rows scale each run by its own old bench where that was run here, and by the compression bench's ratio at that corner otherwise.

| Bench | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| write, reference run | 317 | 289 | 351 | 376 | 516 |
| write, old bench here | 799 (commit e4248ac) | | 676 | | |
| write, new bench here | 110 | 87.5 | 82.5 | 161 | 139 |
| write_step, reference run | 154 | 142 | 170 | 177 | 249 |
| write_step, new bench here | 97.8 | 89.1 | 124 | 130 | 118 |
| vce, reference run | 365 | 281 | 273 | 579 | 585 |
| vce, old bench here | | | | 1084 | |
| vce, new bench here | 117 | 107 | 108 | 190 | 171 |
| compression, reference run | 67 | 67 | 78 | 86 | 76 |
| compression, here | 146 | 132 | 155 | 162 | 138 |
| write, new bench scaled to the reference run | 44 | 45 | 43 | 86 | 77 |
| write_step, scaled | 45 | 45 | 63 | 69 | 65 |
| vce, scaled | 53 | 54 | 54 | 101 | 94 |

ff_hot and ff_cold run one vce simulation, and their times differ by 11%, which is the spread of CPU time between runs on this machine. On the reference scale the four benches take about 1,310 s over the five corners (22 CPU-minutes), and the element's other benches about 3 minutes. On this machine the four took 2,560 s.
