# Compression bench

The compression bench drives the element from 50 ohm with a 110 GHz tone whose level steps within one transient, with the control held static and 50 ohm from each output behind the driver's DC blocks. The tone is a sine times a PWL envelope, written in the deck. The envelope rises to -40 dBm over 0.1 ns and holds it to 0.3 ns, then steps from -30 to -6 dBm in 3 dB steps of 0.2 ns with 50 ps ramps. States 0 and 3 are run, each after a reset.

The post script demodulates the source EMF and the differential load voltage over six whole carrier periods that end 5 ps before each step does. The gain is the transducer gain into 100 ohm from the available power, and each step's gain is compared with that of the -40 dBm step. p1db_dbm is the input level at which the gain has dropped by 1 dB, interpolated on straight lines between steps, in the worse state. When no step loses 1 dB, the highest level is printed and the post says that the point is a lower bound. A step whose source level differs from its nominal level by more than 0.05 dB fails the run, so the deck and the post cannot drift apart. The levels, the step ends and the reading of the steps are held in measure/compression.py, which the post script and the datasheet's plot share.

| Figure | Meaning |
|---|---|
| p1db_dbm | input 1 dB compression point, worse of states 0 and 3 |
| p1db_s0_dbm, p1db_s3_dbm | the same for each state |
| small_signal_gain_s0_db, small_signal_gain_s3_db | transducer gain at -40 dBm |
| rated_compression_db | gain lost at -15 dBm against -40 dBm, worse state |
| hold_drift_db | largest gain change between the last two windows of a step |
| cpu_s | transient analysis time of both states |

The straight lines between steps lie under a compression curve that bends down, so the point reads slightly low. For a tanh limiter whose point lies at -16.5 dBm the post reads -16.69 dBm. With 0.3 ns steps and ten-period windows hold_drift_db was at most 0.024 dB at tt and ff_cold. The steps were shortened to 0.2 ns to cut the run time (see the note on bench run time), and hold_drift_db now reads 0.10 dB at tt and 0.13 dB at ff_cold, where the element compresses hardest, while p1db_dbm moved by 0.01 dB at both corners (-20.62 and -29.70 dBm against -20.63 and -29.71 dBm, circuit of commit b344bc6). Self-heating that follows the tone level over longer times is not included.

## Results

Schematic, wire loads estimated, run with `signoff sim signoff/orastep.toml compression`.

| Corner | p1db_dbm | State 0 | State 3 | Small-signal gain, state 0 (dB) | Compression at -15 dBm (dB) | cpu_s |
|---|---|---|---|---|---|---|
| tt | -19.16 | -19.16 | -18.78 | 15.30 | 2.68 | 79 |
| ff_cold | -27.68 | -27.68 | -25.87 | 24.73 | 9.81 | 73 |

## Operating point of the second state

The first deck altered the control sources and ran the second transient straight after the first. Its operating point started from the state at the end of the first transient and converged with the differential buffer's current all on one side, after which the transient stopped with "Timestep too small" on the selector's output device. Run alone, state 3 had a symmetric operating point. The deck now resets the circuit before each state, as the write_step bench does, and sets the control sources after the reset.

## Time step

The first runs used the write bench's free step with reltol 1e-4. The bench has no XSPICE device, so ngspice keeps its default trtol of 7. The free step reads the small-signal gain 1.2 dB low and the compression at -15 dBm at half its value, because the truncation error is weighed against the devices' large bias charges. The relative error is therefore largest at the lowest level, which is the reference. The step was then held at 0.1 ps, and is now 0.125 ps (below). Run at tt on an earlier version of the element, state 0, reference at -30 dBm:

| Step control | Gain at -30 dBm (dB) | Gain change at -15 dBm (dB) | Gain change at -6 dBm (dB) | CPU (s) |
|---|---|---|---|---|
| free, trtol 7 | 11.97 | -0.84 | -7.56 | 14 |
| free, trtol 1 | 12.95 | -1.54 | -8.52 | 27 |
| 0.1 ps | 13.19 | -1.75 | -8.75 | 25 |
| 0.05 ps | 13.26 | -1.79 | -8.82 | 44 |

On the element as run in the results, at tt in state 0, reltol 1e-5 changed no gain step by more than 0.002 dB against reltol 1e-4, and a 0.05 ps step changed them by at most 0.03 dB and p1db_dbm by 0.02 dB.

To shorten the run the step went from 0.1 to 0.125 ps. On the circuit of commit b344bc6 with the 0.2 ns steps, p1db_dbm read -20.61 dBm at tt and -29.70 dBm at ff_cold with 0.125 ps, against -20.62 and -29.70 dBm with 0.1 ps, and the small-signal gain moved by 0.03 dB at most.

## Reference level

With the reference at -30 dBm, state 0 at ff_cold had already lost 0.5 dB there, which made the gain's reference low and the 1 dB point optimistic. The reference is now -40 dBm, where the loss at ff_cold extrapolates to about 0.05 dB, and the steps from -30 to -21 dBm cover corners whose point lies below -21 dBm. This adds 0.9 ns to each transient, and a corner takes 73 to 79 s.
