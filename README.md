# orastep

orastep is the transmit front of a 110 GHz point-to-point radio in IHP SG13G2: a 2 x 2 tile of channels at the 1.36 mm half-wave pitch, each channel a 2-bit active phase-shifting element followed by a pseudo-differential driver amplifier into one antenna's 100 ohm differential feed. A 1:4 lumped Wilkinson splitter at the tile's centre takes the carrier from 50 ohm and feeds each element through a 1 mm microstrip; the element gives it 0, 90, 180 or 270 degrees of phase, and the driver lifts it to the antenna's level. Everything runs from 2.5 V (2.375 to 2.625 V) over 0 to 85 C; element and driver share one enable, and each has its own reference current. A small SystemVerilog block loads each channel's phase word and enable from a 50 MHz control bus into a shadow register and switches all four channels on one clock edge.

The circuits are hand-written SPICE on the kit's npn13G2, rsil, rppd and cap_cmim, with lumped inductors and a lumped balun (Q of 15 at 110 GHz), because the kit has no inductor model. The element's differential buffer and Gilbert cell are drawn in KLayout from the kit's PCells, and every row of the element and of the channel is simulated with those two cells extracted. The driver is first-cut transistors, with its inductors' footprints and leads from a floorplan, and the tile's supply grid and bonds come from a floorplan of the tile.

## Block diagram

The tile:

```
                      +--> 1 mm line --> channel 0 --> ant0_p, ant0_n
tile_in --> 1:4       +--> 1 mm line --> channel 1 --> ant1_p, ant1_n        100 ohm differential each
 50 ohm     splitter -+--> 1 mm line --> channel 2 --> ant2_p, ant2_n
                      +--> 1 mm line --> channel 3 --> ant3_p, ant3_n
clk rst_n strobe addr data broadcast update tile_id --> tile_control --> kit cells --> sel_q, invert, enable_n of each channel
vcc, vddd pins --> bonds, supply grid --> each channel;  iref0..3, iref_drv0..3 --> each channel's bias masters
```

The channel:

```
rf_in --> element --> out_p --> wire, DC block --> driver half p: five stages --> ant_p    50 ohm a side,
 50 ohm               out_n --> wire, DC block --> driver half n: five stages --> ant_n    100 ohm differential
          sel_q, invert, enable_n, iref             enable_n (shared), iref_drv
```

The element:

```
            +---------------------- 90 degree stage ----------------------+
rf_in --> DC block, match, RC-CR --+--> CE buffer I --+--> selector --> balun --> differential --> Gilbert --> out_p
 50 ohm                            +--> CE buffer Q --+    (sel_q)     (lumped)    buffer          (invert)    out_n
                                                                                                       100 ohm diff
clk strobe addr id data --> element_control --> phase[1:0], enable --> kit cells --> switch drivers, bias (enable_n)
iref --> bias master --> every stage
```

State k gives an insertion phase k x 90 degrees ahead of state 0. Bit 0 of the phase word (sel_q) selects the CR branch, which leads the RC branch, and bit 1 (invert) crosses the Gilbert cell's switching quad.

## Results

### Element

The table is spec/table.md of `signoff run signoff/orastep.toml` as .ci/run ran it on a clean clone of commit 717154a on 2026-12-20 (signoff 1.6c), with an empty HOME and a read-only copy of the locked limits beside it. The whole .ci/run, the channel's configuration included, took 16 min 5 s on 8 cores and 103 CPU-minutes; the element's runs took 2,469 s of them and the channel's 3,597 s. The same .ci/run on a clean clone of commit f233888, after notes and attempt records were added, gave identical tables in 11 min 48 s and 76.7 CPU-minutes, and on a clean clone of commit 01aedac, with the tile built, the element's and the channel's tables were identical again; that whole run took 14 min 47 s and 92 CPU-minutes, of which the element's runs took 1,639 s and the channel's and the tile's 3,766 s. Its last line for the element was SIGNOFF OPEN: the one row that failed, input compression, is on the pending list as out of reach. The table is identical to that of the run of commit fe1dc0d, from which the datasheet, doc/datasheet.md, takes its sources, curves, model, logic and simulation times. Every figure of the element comes from the schematic with the differential buffer and the Gilbert cell extracted from their layouts (capacitance only), the load inductors' leads from the placement, and estimated wire loads elsewhere. The model row compares the model with the same netlist, and the logic rows come from the RTL and the routed control block. The rows after the stretch rows are the project's own, taken from the design reviews.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RMS phase error over the four states at 110 GHz | at most 10 | 1.142 | deg | tt | 0.50572 | 1.142 | met on the schematic |
| RMS gain error over the four states at 110 GHz | at most 1.5 | 1.0031 | dB | ff_cold | 0.11784 | 1.0031 | met on the schematic |
| Gain from input to differential output at 110 GHz, lowest state | at least -2 | 2.394 | dB | ss_hot | 2.394 | 25.159 | met on the schematic |
| Input S11 from 105 to 115 GHz, every state | at most -8 | -10.526 | dB | ss_hot | -11.136 | -10.526 | met on the schematic |
| Output phase 1 ns after the register loads a new word, from its new state | at most 10 | 1.245 | deg | ss_hot | 0.5687 | 1.245 | met on the schematic |
| Rollett K from 1 to 200 GHz, every state, above 1 | at least 1 | 4761.2 |  | ff_cold | 4761.2 | 27053 | met on the schematic |
| Rollett \|delta\| from 1 to 200 GHz, every state, below 1 | at most 1 | 0.82922 |  | ff_hot | 0.77134 | 0.82922 | met on the schematic |
| Supply power, enable high | at most 115 | 110.15 | mW | tt | 110.15 | 110.15 | met on the schematic |
| Largest HBT collector-emitter voltage at the high supply and 85 C, every state | at most 1.5 | 1.4534 | V | ff_hot temp=85 vdd=2.625 | 1.4097 | 1.4534 | met on the schematic |
| States reached by whole-circuit writes, typical corner | at least 4 | 4 |  | tt | 4 | 4 | met on the schematic |
| States reached by whole-circuit writes | at least 4 | 4 |  | tt | 4 | 4 | met on the schematic |
| RMS phase error over the four states at 110 GHz, every sample of the mismatch run | at most 10 | 6.3484 | deg | tt sample 9 | 0.30407 | 6.3484 | met on the schematic |
| RMS gain error over the four states at 110 GHz, every sample of the mismatch run | at most 1.5 | 0.47741 | dB | tt sample 9 | 0.084248 | 0.47741 | met on the schematic |
| Model RMS phase error at 110 GHz against the transistors | at most 2 | 0.0466 | deg | ff_cold | 0.012488 | 0.0466 | met on the schematic |
| Failures of the self-checking logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Failures of the reset test, any unknown output included | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed logic, slow and fast corners | at least 0 | 13.738 | ns | tt | 13.738 | 13.738 | met |
| Worst hold slack of the routed logic, slow and fast corners | at least 0 | 0.14305 | ns | tt | 0.14305 | 0.14305 | met |
| Routing violations of the logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sigma of the RMS phase error over the mismatch run | at most 3 | 1.8608 | deg | tt, sigma of 20 samples | 1.8608 | 1.8608 | met on the schematic (stretch) |
| Noise figure at 110 GHz, from .noise | at most 15 | 13.25 | dB | tt | 13.25 | 13.25 | met on the schematic (stretch) |
| Selector isolation of the unselected path, 105 to 115 GHz, both states | at least 29 | 33.302 | dB | ss_hot | 33.302 | 36.034 | met on the schematic |
| Clock edge to switch driver output, whole-circuit write | at most 0.7 | 0.6571 | ns | ss_cold | 0.3049 | 0.6571 | met on the schematic |
| Output phase change across a write to another element's address | at most 1 | 0.03068 | deg | ss_hot | 0.01727 | 0.03068 | met on the schematic |
| State step and settling of the write bench's step control against a fixed 0.1 ps step | at most 1 | 0.6533 | deg | ff_hot | 0.007775 | 0.6533 | met on the schematic |
| Largest change of differential gain from 105 to 115 GHz, every state | at most 3 | 2.7995 | dB | ff_cold | 1.3812 | 2.7995 | met on the schematic |
| Largest gain from 1 to 200 GHz above the 110 GHz gain of the same state | at most 3 | 0.81381 | dB | ss_hot | 0.09994 | 0.81381 | met on the schematic |
| Gain at 110 GHz, lowest state, with the reference current 15% low and 15% high | at least -2 | 0.76977 | dB | ss_hot iref_scale=0.85 | 0.76977 | 26.633 | met on the schematic |
| RMS phase error at 110 GHz with the reference current 15% low and 15% high | at most 10 | 1.1936 | deg | ff_cold iref_scale=1.15 | 0.21438 | 1.1936 | met on the schematic |
| Voltage left between vcc and the iref pin for the reference source | at least 0.8 | 1.1703 | V | ss_hot | 1.1703 | 1.6118 | met on the schematic |
| Largest change of a stage current with the die supply at 2.30 V and the reference 15% high, less the reference's own change | at most 5 | 3.297 | % | ff_hot | 1.793 | 3.297 | met on the schematic |
| Voltage left between vcc and the iref pin with the die supply at 2.30 V and the reference 15% high | at least 0.8 | 0.9852 | V | ss_hot | 0.9852 | 1.229 | met on the schematic |
| Smallest collector-emitter voltage of a conducting HBT of the bias cell, enabled | at least 0.7 | 0.7453 | V | ss_hot | 0.7453 | 0.8657 | met on the schematic |
| Largest HBT collector-emitter voltage at the high supply and 85 C with the reference current 15% low and 15% high | at most 1.5 | 1.4721 | V | ff_hot iref_scale=1.15 temp=85 vdd=2.625 | 1.3986 | 1.4721 | met on the schematic |
| Input 1 dB compression point at 110 GHz | at least -15 | -30.18 | dBm | ff_cold | -30.18 | -11.59 | missed on the schematic |

What the row of the output phase 1 ns after a load takes as the new state's phase is given below the table of the datasheet's section Electrical characteristics.

The input compression row is out of reach with this architecture: the gain at 110 GHz spreads by about 23 dB from ss_hot to ff_cold, and the output compresses near -4 dBm, so the input 1 dB point reads -30.2 dBm at ff_cold and -11.6 dBm at ss_hot. Three attempts are recorded in doc/notes/compression and analysed in doc/notes/input_compression.md, and the row stands in signoff/pending.

### Channel

The table is spec/table.md of `signoff run signoff/orastep_tile.toml` in the same CI run, the project's own rows for the channel from the plan's budget table, each at every corner unless it names one. Its last line was SIGNOFF OPEN: the three rows that failed stand in signoff/pending with their figures and causes. The element inside the channel is the same netlist with the same two cells extracted; the driver is first-cut transistors with its inductors' leads from the floorplan.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RMS phase error at the rated carrier over the four states, or the error of a state more than 15 deg from its step | at most 10 | 0.9292 | deg | tt | 0.9292 | 0.9292 | met on the schematic |
| Output power into the 100 ohm antenna feed at the rated carrier, 110 GHz, worst state | at least 6 | 3.505 | dBm | ss_hot | 3.505 | 9.119 | missed on the schematic |
| RMS phase error at 110 GHz at the rated carrier, driver saturated | at most 10 | 3.249 | deg | ss_cold | 0.3157 | 3.249 | met on the schematic |
| RMS phase error at 110 GHz, small-signal | at most 10 | 1.1441 | deg | tt | 0.5066 | 1.1441 | met on the schematic |
| RMS gain error at 110 GHz, small-signal | at most 1.5 | 1.0027 | dB | ff_cold | 0.11756 | 1.0027 | met on the schematic |
| Output common mode below differential at 110 GHz, worst state | at least 20 | 40 | dB | ss_cold | 40 | 40.82 | met on the schematic |
| Rollett K, 1 to 200 GHz, differential and common-mode output | at least 1 | 12753 |  | ff_cold | 12753 | 37403 | met on the schematic |
| Rollett \|delta\|, 1 to 200 GHz, differential and common-mode output | at most 1 | 0.87257 |  | ff_cold | 0.80485 | 0.87257 | met on the schematic |
| The element's gain at 110 GHz with the driver as its load, lowest state | at least -2 | 3.274 | dB | ss_hot | 3.274 | 26.65 | met on the schematic |
| Driver small-signal differential gain at 110 GHz (budgeted at ss_hot) | at least 20 | 21.623 | dB | ss_hot | 21.623 | 54.277 | met on the schematic |
| Driver input match on the in_p side, 105 to 115 GHz | at most -15 | -18.172 | dB | ff_cold | -23.595 | -18.172 | met on the schematic |
| Driver input match on the in_n side, 105 to 115 GHz | at most -15 | -18.172 | dB | ff_cold | -23.595 | -18.172 | met on the schematic |
| Largest HBT collector-emitter voltage of the channel at the high supply and 85 C, rated carrier, disabled, in reset and across enable changes, references at 0.85, 1 and 1.15 times | at most 1.5 | 1.4977 | V | ff_hot iref_scale=1.15 temp=85 vdd=2.625 | 1.394 | 1.4977 | met on the schematic |
| Largest DC HBT collector-emitter voltage of the channel at the high supply and 85 C, enabled, disabled and in reset | at most 1.3 | 1.4644 | V | ff_hot iref_scale=0.85 temp=85 vdd=2.625 | 1.3708 | 1.4644 | missed on the schematic |
| Channel supply power, enabled, both references included | at most 300 | 297.13 | mW | tt | 297.13 | 297.13 | met on the schematic |
| Largest change of an element or driver stage current with the die supply at 2.30 V and both references 15% high, less the references' own change | at most 5 | 5.439 | % | ff_cold | 1.947 | 5.439 | missed on the schematic |
| Voltage left between vcc and each reference pin with the die supply at 2.30 V and both references 15% high | at least 0.8 | 0.9858 | V | ss_hot | 0.9858 | 1.231 | met on the schematic |
| Smallest collector-emitter voltage of a conducting HBT of the element's and the driver's bias cells, enabled | at least 0.7 | 0.743 | V | ss_hot | 0.743 | 0.8635 | met on the schematic |
| Smallest collector-emitter voltage of a conducting HBT of the driver's stages, enabled, no tone | at least 0.7 | 0.7016 | V | ss_cold | 0.7016 | 0.7511 | met on the schematic |
| Largest DC HBT collector-emitter voltage of the driver at the high supply and 85 C, enabled, disabled and in reset | at most 1.3 | 1.1488 | V | ff_hot iref_scale=0.85 temp=85 vdd=2.625 | 1.0677 | 1.1488 | met on the schematic |

The channel's job at typical, channel_function_tt, is met: at the rated carrier every state lies within 1.4 degrees of its step at tt, 0.93 degrees RMS. Three rows are unmet:
- channel_pout: +3.5 dBm at ss_hot against +6 dBm, +7.1 to +9.1 dBm at the other corners. At ss_hot every driver stage runs 18 to 20% under its tt current, because the sinks' base currents come out of the one reference, and within 300 mW at tt (297.1 mW) and the 1.5 V VCE row no split of the current among the stages and no output load reached +6 dBm there; three attempts are recorded in doc/notes/driver_attempts.
- channel_stage_shift: 5.44% at ff_cold against 5%, set by the pre-driver's sink, whose VCE follows the divider and so the supply (doc/notes/driver_stage_shift_ff_cold.md).
- channel_vce_dc: 1.46 V DC against the plan's 1.3 V, set by the element's differential buffer and CE buffers when disabled or in reset; the element's locked vce row holds only the 1.5 V peak, which the channel meets (1.4977 V at ff_hot with the references 15% high). The driver's own devices stay at 1.15 V DC or less (driver_vce_dc).

Each of the channel's transients took at most 1.60 times the time points and 2.81 times the CPU time of the element's vce bench at the same corner in the same run, against the plan's three times (doc/bench_budget.py, printed by CI); in the run of f233888 the time points were the same and the CPU ratio reached 2.93 (channel_vce at ff_hot with the references 1.15 times), and in that of 894237c, again with the same time points, it reached 3.31 (channel_power at ff_cold) and three runs passed three times, so the CPU budget is not held with margin and stands in signoff/pending (doc/notes/channel_bench_time.md):

| Bench | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| channel_power, CPU against the element's vce bench | 1.99 | 1.95 | 1.18 | 2.08 | 2.81 |
| channel_power, time points against it | 0.91 | 0.79 | 0.58 | 0.94 | 1.13 |
| channel_vce, worst reference, CPU against it | 2.39 | 1.74 | 1.59 | 2.42 | 2.79 |
| channel_vce, worst reference, time points against it | 1.42 | 1.21 | 1.21 | 1.60 | 1.60 |

### Tile

The tile's rows are in the same configuration and the same table, the project's own rows from the plan's budget table, each at every corner unless it names one; this table is their part of spec/table.md from the clean-clone CI run of commit 01aedac on 2026-12-20, whose time the element's results give. All of them are met. The splitter's rows come from the splitter and its four feed lines alone (LTRA, 50 ohm ends); the input match, reflection change and small-signal coupling from 16 patterns of the tile (channel 0 in each state against the other three in each state, together); the function, settling and rated-carrier coupling from the write bench, which runs the tile control in d_cosim; and the power and die supply from a 40 ns run with every channel enabled. The feed lines are LTRA in the small-signal benches and twenty RLC sections in the transients (the note on the feed line).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Channel and state pairs of the write bench that miss their expected step by more than 15 deg | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Channel and state pairs of the write bench that miss their expected step by more than 15 deg, every corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Phase error of the worst channel 1 ns after an update edge | at most 10 | 8.786 | deg | ff_cold | 2.714 | 8.786 | met on the schematic |
| Isolation between splitter outputs behind the feed lines, 105 to 115 GHz, worst pair | at least 20 | 23.585 | dB | ss_hot | 23.585 | 27.584 | met on the schematic |
| Spread of the four outputs' transmission at 110 GHz, splitter and feed lines | at most 0.3 | 0 | dB | tt | 0 | 0 | met on the schematic |
| Spread of the four outputs' phase at 110 GHz, splitter and feed lines | at most 2 | 0 | deg | tt | 0 | 0 | met on the schematic |
| Tile input reflection, 105 to 115 GHz, every state pattern of the bench | at most -10 | -10.34 | dB | ss_hot | -13.23 | -10.34 | met on the schematic |
| Change of an element's input reflection between two of its states inside the tile, 105 to 115 GHz | at most 0.1 | 0.02984 |  | ff_cold | 0.01121 | 0.02984 | met on the schematic |
| Phase change of channel 0 at 110 GHz as the other three change state together, small signal | at most 2 | 0.08578 | deg | ff_cold | 0.01231 | 0.08578 | met on the schematic |
| Gain change of channel 0 at 110 GHz as the other three change state together, small signal | at most 0.3 | 0.006886 | dB | ff_cold | 0.002277 | 0.006886 | met on the schematic |
| Phase change of channel 0 at the rated carrier as the other three change state on one update | at most 2 | 1.296 | deg | ff_cold | 0.1432 | 1.296 | met on the schematic |
| Gain change of channel 0 at the rated carrier as the other three change state on one update | at most 0.3 | 0.04202 | dB | ss_hot | 0.001995 | 0.04202 | met on the schematic |
| Tile supply power, every channel enabled, every reference included | at most 1200 | 1188.1 | mW | tt | 1188.1 | 1188.1 | met on the schematic |
| Lowest vcc at any channel's bias cells, every channel enabled, through the tile's bonds and grid (budgeted at ss_hot, 2.375 V pin) | at least 2.3 | 2.3493 | V | ss_cold | 2.3493 | 2.5957 | met on the schematic |

The write bench (doc/notes/tile_write.md) enables all four channels with one broadcast, fills the shadows with single writes, and reads two updates at the rated carrier: one that moves all four channels (to states 1, 2, 3 and 1) and one that moves channels 1 to 3 to state 0 while channel 0 holds, after a write to channel 0 of another tile. Every one of the 7 channel and state pairs reached its step at every corner, within 9.2 degrees at worst (channel 2 at ff_cold, 99.2 degrees for a 90 degree step) against the 15 degrees that a target allows, and channel 0's change across the second update, which is also the change that the write to the other tile causes, was 1.30 degrees at worst (ff_cold). The rated-carrier figures read channel 0 at its antenna against the tone at the tile input; the tone's source is set for -15 dBm available at each element after the splitter's and the feed line's 1.61 dB beyond division at tt.

The write bench costs about 0.6 times the time points of the element's write bench at the same corner, but 4.75 to 6.50 times its CPU time, against the plan's five times (a tile time point costs about ten times an element's), so its CPU budget stands in signoff/pending as tile_bench_time. The table is from the run of commit 01aedac; in the clean-clone CI run of commit 636cd05, on a more loaded machine, the same time points cost 5.65 to 8.05 times the element's write.

| tile_write against the element's write bench | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| CPU time | 6.21 | 6.50 | 4.75 | 5.90 | 5.98 |
| Time points | 0.58 | 0.60 | 0.51 | 0.59 | 0.59 |

The tile's benches ran for 1,273 s in that run by doc/run_times.py, which takes each run's wall time for its CPU time (tile_write 982 s, tile_sparams 250 s, tile_power 39 s, splitter 2 s), about 23% of CI's 92 CPU-minutes. The run of commit 636cd05 gave identical tables for the element, the channel and the tile in 19 min 16 s and 118 CPU-minutes, of which the tile's benches ran for 1,806 s.

## Model

model/ gives the gain error, phase error and noise figure of each state from 105 to 115 GHz as a cascade of complex block gains: the RC-CR split at the buffer bases, the selector's selected and leaking paths, the balun's two secondary ends, the differential buffer's mixed-mode gains and the Gilbert cell's gains in each polarity, with the noise by Friis from each block's own devices. The model bench simulates the four block decks in model/decks at the corner, each of which instantiates the element's own parts from cells/element.spice (its grid, bias, front, balun network and stages) and copies none of its netlist, builds the model, simulates the element's four states with the same netlist, and prints the gap between the two RMS phase errors at 110 GHz. In the run above the gap is 0.047 degrees at worst (ff_cold) against the 2 degree limit.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| rf_in | in | RF, 50 ohm | carrier input, DC blocked inside |
| out_p, out_n | out | RF, 100 ohm differential | to the driver input through its DC blocks |
| sel_q | in | 1.2 V logic | phase bit 0, from the register through sg13g2_buf_2 |
| invert | in | 1.2 V logic | phase bit 1, from the register through sg13g2_buf_2 |
| enable_n | in | 1.2 V logic | low enables the element, from the enable register through sg13g2_inv_2 |
| iref | in | analog | reference current, 1.125 mA (0.956 to 1.294 mA) into the pin from a source tied to vcc, with 0.98 V or more across the source down to 2.30 V on the die |
| vcc | supply | 2.5 V | analog supply |
| vddd | supply | 1.2 V | logic supply of the switch drivers' references |
| gnd | supply | 0 V | ground |

The control block, rtl/element_control.sv, loads phase[1:0] and enable from data[2:0] on a rising clock edge with strobe high and addr equal to id. rst_n clears both asynchronously and is released on the clock, so the element starts disabled.

| Port | Width | Direction | Meaning |
|---|---|---|---|
| clk | 1 | in | 50 MHz control clock |
| rst_n | 1 | in | asynchronous reset, active low |
| strobe | 1 | in | write request, synchronous to clk |
| addr | 4 | in | target element |
| id | 4 | in | this element's strap address |
| data | 3 | in | {enable, phase[1:0]} |
| phase | 2 | out | bit 0 is sel_q, bit 1 is invert |
| enable | 1 | out | bias enable |

## Channel

cells/channel.spice is the element, a 40 um top-metal wire and a 2.4 pF DC block on each output, and the driver amplifier, cells/driver.spice. The element and the driver share vcc, gnd and enable_n; each has its own reference input.

The driver is two identical single-ended halves with no shared tail. Each half is five stages, tuned to 110 GHz by a shunt inductor at each collector and a MIM capacitor in series to the next base, with a damping resistor across each load and each stage's own supply branch and decoupling. Every stage is a stack of three npn13G2: the upper device's base sits on a divider from vcc that enable does not switch, 10 mV under vcc, so its VCE is one VBE and 10 mV whatever the supply; the lower device takes the signal on its base, which sits on the divider's lower tap; and a current sink below it, a copy of the bias master with its collector bypassed, is the stack's drop, which the divider and not the current sets, so it holds when the current stops. No collector is fed through a resistor. The input is matched with a resistive part (85 ohm from the first base to the bypassed bias line, with a shunt inductor), and the final stage, two stacks in parallel, feeds the 50 ohm side of the antenna through a low-pass match that brings it to about 30 ohm at the collectors. The bias master is one diode-connected unit of the sinks on iref_drv; enable_n high switches in twenty more units beside it, which leave every stage about a tenth of its current.

| Stage | Signal devices (emitters) | Sink (emitters) | Current at tt, each half (mA) |
|---|---|---|---|
| 1 | 2 | 3 | 2.47 |
| 2 | 3 | 4 | 3.31 |
| 3 | 4 | 6 | 4.98 |
| 4, pre-driver | 8 | 12 | 10.06 |
| 5, final, two stacks | 6 each | 9 each | 15.04 |

The currents are the collector currents of the channel_supply bench at tt in the run that the results table names.

Each inductor of the driver has its lead from a floorplan: layout/driver_floorplan.py places each half's stages in a row along the signal path with every inductor a square TopMetal2 spiral (sized as the element's, by the current-sheet expression) beside its stage, 5 um from the device strip and 5 um from its neighbours, and writes build/layout/driver_leads.json. Every lead is 8.5 um, 4.25 pH and 0.85 fF in driver.spice, and tests/test_driver_floorplan.py holds driver.spice's leads to the floorplan.

| Port | Direction | Domain | Description |
|---|---|---|---|
| rf_in | in | RF, 50 ohm | carrier input, as the element's |
| ant_p, ant_n | out | RF, 100 ohm differential | antenna feed, 50 ohm a side, through the antenna's DC blocks |
| sel_q, invert, enable_n | in | 1.2 V logic | as the element's; enable_n also disables the driver |
| iref | in | analog | the element's reference current, as the element's |
| iref_drv | in | analog | the driver's reference current, 1 mA into the pin from a source tied to vcc; the pin sits at one VBE (0.87 V at tt) |
| vcc | supply | 2.5 V | analog supply of the element and the driver |
| vddd | supply | 1.2 V | logic supply, as the element's |
| gnd | supply | 0 V | ground |

## Tile

cells/tile.spice places four channels in the quadrants of a 2720 um square at the 1.36 mm half-wave pitch (channel 0 top left, 1 top right, 2 bottom left, 3 bottom right), with the splitter at the centre and each antenna pair on the tile's top or bottom edge. layout/tile_floorplan.py is the floorplan: it places the channels, the pads and the supply straps, and writes the grid's values to build/layout/tile_grid.json, which tests/test_tile_floorplan.py holds tile.spice to.

The splitter, cells/splitter.spice, is a two-level tree of lumped Wilkinson dividers. Each arm is a CLC pi of the lumped inductor (Q of 15) between two cap_cmim, each divider's outputs are joined by a 100 ohm rppd, and every coil has its 10 um leads; the coils (84 pH at the first level, 77.3 pH at the second, before their leads) and the mim were tuned together with the leads and the 53 um links between the levels, so that the isolation null sits near 110 GHz (doc/notes/splitter.md). The four paths are mirror images. Each output feeds its element through a 1 mm feed line, cells/feed_line.spice: a TopMetal2 microstrip 17.5 um wide over a Metal1 plane, 49.75 ohm and 0.53 dB/mm from the kit's layer table (layout/feed_line.py), modelled as ngspice's lossy line LTRA. The transient benches take the same line as twenty RLC sections (cells/feed_line_transient.spice), because LTRA stopped the tile's transients; the sections read within 0.003 dB and 0.37 degrees of it at 110 GHz (doc/notes/feed_line.md).

The supply comes in through eight vcc and eight gnd bond wires on the tile's side edges, two of each beside each channel, and a TopMetal2 strap over a TopMetal1 ground strap to each channel. All bonds and each channel's ground strap are carried in the vcc path (50 mohm and 125 pH for the bonds, 35.8 mohm and 6.1 pH a branch), and 294 pF of MIM, damped by 0.8 ohm in all, sits on the hub so that the bonds cannot ring with the channels' own decoupling. With every channel enabled, the die supply at the channels read 2.349 V at worst (ss_cold) and 2.352 V at ss_hot from the 2.375 V pin in the CI run of commit 01aedac, against the 2.30 V that the bias cells are built to hold (case C5 of the design review).

tile_control (rtl/tile_control.sv) holds four element_control instances, unchanged, as the channels' shadow registers, channel c strapped to the address {tile_id, c}, and a working register a channel that drives the kit cells. A write with broadcast high presents each instance its own channel number in place of addr[1:0], so it loads all four shadows when addr[3:2] equals tile_id and nothing otherwise. A rising clock edge with update high copies every shadow into its working register, so all four channels change state on one edge; with update held high a write reaches its channel one clock later than in the element alone. rst_n clears both registers, so every channel starts disabled. A write with strobe low, a write or broadcast to another tile's address, and an update with no write since the last one change nothing. For ngspice, tile_control_cosim.sv gives it one 14-bit input vector and one 12-bit output vector (doc/notes/tile_control.md).

| Port | Direction | Domain | Description |
|---|---|---|---|
| tile_in | in | RF, 50 ohm | carrier input of the splitter |
| ant0_p .. ant3_n | out | RF, 100 ohm differential each | antenna feeds of channels 0 to 3 |
| sel_q0 .. sel_q3, invert0 .. invert3, enable_n0 .. enable_n3 | in | 1.2 V logic | each channel's control, from tile_control through the kit cells |
| iref0 .. iref3, iref_drv0 .. iref_drv3 | in | analog | each channel's element and driver reference, as the channel's |
| vcc | supply | 2.5 V | package pin of the analog supply; the bonds and grid are inside |
| vddd | supply | 1.2 V | package pin of the logic supply |
| gnd | supply | 0 V | the die's ground, the reference of the RF ports |

| tile_control port | Width | Direction | Meaning |
|---|---|---|---|
| clk, rst_n, strobe | 1 each | in | as element_control |
| addr | 4 | in | {tile, channel} |
| data | 3 | in | {enable, phase[1:0]} |
| tile_id | 2 | in | strap, addr[3:2] of this tile's channels |
| broadcast | 1 | in | the write loads every channel of the tile |
| update | 1 | in | the working registers take their shadows on this edge |
| phase0 .. phase3 | 2 each | out | bit 0 is sel_q, bit 1 is invert |
| enable0 .. enable3 | 1 each | out | bias enable, inverted by a kit cell into enable_n |

## Drawn core

Each cell is drawn by one script in layout/ (`make layout`), which reads every device size from the cell's schematic, so a resize needs no edit of the script. The GDS is built, never committed. The Gilbert cell stands on the differential buffer: the buffer's outputs leave its top edge and the Gilbert cell's inputs its bottom edge, both on TopMetal1 at 21.5 um either side of the axis, so the interstage route is 1.22 um a side and element.spice gives it 0.12 fF. Every RF strap is drawn wide, stacked or short enough that its resistance, from the kit's typical sheet and via resistances, is under a tenth of the resistance in series with it. Each script writes its port positions and its strap resistances next to the GDS, and tests/test_layout.py holds the interstage load of element.spice and every strap's tenth to those reports. Each cell has its own configuration of kind analog, which checks DRC with the kit's KLayout deck and LVS against the schematic, extracts the wiring capacitance, and simulates the element's S-parameters with that cell extracted and the other blocks as schematics.

The load inductors stay lumped, because the kit has no inductor model, but each has a footprint and a lead in the placement. layout/placement.py sizes a square TopMetal2 spiral for each of the four loads from its inductance in element.spice (the current-sheet expression of Mohan et al., "Simple Accurate Expressions for Planar Spiral Inductances", IEEE Journal of Solid-State Circuits, 1999), places it 5 um beside the Gilbert cell's outline, clear of both cells and of the balun's leads, and writes each lead's length to build/layout/leads.json. element.spice models every lead at 0.5 pH and 0.1 fF per um between the cell's output and its inductor, and tests/test_layout.py holds those values to the report.

| Load | Lead (um) | Lead in element.spice | Inductor | Total | Footprint |
|---|---|---|---|---|---|
| differential buffer, each side | 30.95 | 15.5 pH, 3.1 fF | 15.5 pH | 31 pH | one turn, 16.6 um |
| Gilbert cell, each side | 46.7 | 23.4 pH, 4.7 fF | 211.6 pH | 235 pH | two turns, 47.2 um |

| Cell | Size (um) | Devices | Arrangement | Wiring capacitance (fF) | Largest strap against its series resistance | DRC | LVS |
|---|---|---|---|---|---|---|---|
| diff_buffer | 47.9 x 66.6 | 4 npn13G2, 3 rsil, 2 rppd, 1 cap_cmim | input and cascode pairs mirrored about the axis, tail resistor on it, outputs on the top edge | 102.2 | 0.067 (out_p, out_n) | 0 errors | match |
| gilbert | 94.9 x 80.3 | 9 npn13G2, 8 rsil, 6 rppd, 7 cap_cmim | inputs on the bottom edge at the buffer's output pitch, quad common-centroid on a 2 x 2 grid between the coupling capacitors, input and sink pairs mirrored | 316.1 | 0.071 (out_xq9) | 0 errors | match |

The sizes, wiring capacitance, DRC and LVS come from `signoff run signoff/orastep_diff_buffer.toml` and `signoff run signoff/orastep_gilbert.toml` in the same CI run, both SIGNOFF PASS, and the strap ratios from the drawing scripts' reports of that build. With the differential buffer extracted alone, the lowest-state gain at 110 GHz is 2.87 dB at ss_hot against the -2 dB limit. With the Gilbert cell extracted alone, the RMS phase error is 1.15 degrees at worst (tt) against 10 degrees. Both are taken over tt, ss_hot and ff_cold with the other blocks as schematics. The planted layout fault, two quad collectors exchanged, is caught by LVS. The pictures are written by the drawing scripts (`make pictures`).

![differential buffer](doc/layout_diff_buffer.png) ![Gilbert cell](doc/layout_gilbert.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit a block, element.spice, the level above the element's blocks, driver.spice, the driver amplifier, channel.spice, the element and the driver with the DC blocks and wires between them, splitter.spice and feed_line.spice (with its transient view, feed_line_transient.spice), and tile.spice, the splitter, feed lines, four channels and the supply grid |
| layout/ | the drawing scripts of the differential buffer and the Gilbert cell, the placement of one on the other with the element's load inductors, the floorplan of the driver's inductors, the tile's floorplan and the feed line's computation from the kit's layer table |
| rtl/ | the element's and the tile's control logic and their d_cosim wrappers |
| tb/ | the self-checking logic testbench (Verilator), the reset test (Icarus) and their run scripts |
| flow/ | the OpenROAD flow of the control block: configuration, constraints and run script |
| model/ | the element's model, its block decks and the model bench |
| benches/ | ngspice decks by design under test: harness/ (supplies, sources, loads, control drive, and the generators of the tone and the vce device list; it instantiates no design), element/ (the element's decks and their post scripts), channel/ (the channel's and the driver's decks and their post scripts), tile/ (the splitter's and the tile's decks and their post scripts) and blocks/ (block benches) |
| measure/ | measurement code: S-parameter files, mixed mode, Rollett K, I/Q demodulation, and the figures of every element, channel and tile bench, with the tile's write schedule |
| tests/ | tests of the measurement code, with the inputs that the project writes in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the four sign-off configurations (the element, its two drawn cells, and the channel and tile with their own rows), the locked limits and the pending list |
| doc/ | the datasheet and its plots, the scripts that draw them and the run-time tables from a sign-off run, the design review table and the design notes |

## Use

The project needs ngspice 45 with XSPICE and d_cosim, Verilator 5.046 or later, Icarus Verilog 13 or later, Yosys and OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, KLayout with its Python module, Magic and Netgen, the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 with the packages in requirements.txt, and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the main benches at the typical corner and print the table:

    make tt

Run the tests (this is the command that CI runs):

    make test

`make all` builds the Verilator libraries for d_cosim of the element's and the tile's control, the generated bench inputs (the gated tones, the device lists of the element's and the channel's vce and bias benches, the tile write's control words), the GDS of the drawn cells, the leads of the element's and the driver's inductors and the tile's grid, and `make signoff` runs the whole sign-off of every configuration. CI (.ci/run) installs the packages, checks that every tool is installed, builds from source, runs `make test`, prints signoff/pending and runs `signoff run` whole on signoff/orastep.toml, signoff/orastep_diff_buffer.toml, signoff/orastep_gilbert.toml and signoff/orastep_tile.toml, and last prints each channel transient's time points and CPU time against the element's vce bench, and the tile write's against the element's write bench, at the same corner (doc/bench_budget.py).

`make logic`, `make reset` and `make flow` run the control block's testbench, reset test and flow into build/. `make plots RUN_NAME="..."` draws the datasheet's plots from the sign-off run in build/signoff/orastep (or RUN=folder), and `make tables` prints its tables of characteristics and run times.

`make crossed` runs the short benches at crossed corners of process, supply, temperature and passives against transistors. CI does not run it; its last results are in doc/notes/crossed_corners.md.

## Open items

signoff/pending lists every figure not met yet and every part not built yet, with the reason.
