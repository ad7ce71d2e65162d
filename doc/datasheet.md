# orastep 2-bit 110 GHz phase-shifting element

orastep is an active phase-shifting unit element for the transmit side of a 110 GHz point-to-point radio, one element per antenna, in IHP SG13G2. It takes the distributed carrier from 50 ohm and drives the 100 ohm differential input of the antenna driver at 0, 90, 180 or 270 degrees. A small control block loads the phase word and an enable bit from a 50 MHz control bus. The element runs from 2.5 V and draws about 110 mW with enable high.

Every figure in this document names the run that made it. The tables and plots come from the sign-off run that .ci/run made on a clean clone of commit fe1dc0d on 2026-12-20 (signoff 1.6c), called the reference run below. A few figures come from earlier runs, and each of those names its commit.

## Description

```
            +---------------------- 90 degree stage ----------------------+
rf_in --> DC block, match, RC-CR --+--> CE buffer I --+--> selector --> balun --> differential --> Gilbert --> out_p
 50 ohm                            +--> CE buffer Q --+    (sel_q)     (lumped)    buffer          (invert)    out_n
                                                                                                       100 ohm diff
clk strobe addr id data --> element_control --> phase[1:0], enable --> kit cells --> switch drivers, bias (enable_n)
iref --> bias master --> every stage
```

The carrier passes a DC block and a series inductor that matches the RC-CR network to 50 ohm. The RC arm lags and the CR arm leads, 90 degrees apart at 110 GHz, and each arm drives a common-emitter buffer whose base node is tuned by a shunt inductor. A current-steering HBT pair under each buffer sends its collector current either to the balun primary or to a dump, so the selector picks the I or the Q path. The balun, lumped coupled inductors with a Q of 15, converts the selected current into a differential voltage for the differential buffer, a degenerated cascode pair. The Gilbert cell takes that signal into its own degenerated input pair, couples it into the switching quad through MIM capacitors, and either passes it straight or crosses it. The two selections together give four states.

| State | phase[1:0] | sel_q | invert | Path | Nominal phase (deg) |
|---|---|---|---|---|---|
| 0 | 00 | 0 | 0 | RC arm, straight | 0 |
| 1 | 01 | 1 | 0 | CR arm, straight | 90 |
| 2 | 10 | 0 | 1 | RC arm, crossed | 180 |
| 3 | 11 | 1 | 1 | CR arm, crossed | 270 |

The phase of state k is measured from state 0, so a state leads state 0 by k x 90 degrees. Switch drivers shift the 1.2 V logic levels of sel_q and invert to the selector and quad bases, which follow vcc less a fixed drop. A bias master takes the reference current and sets every stage from a tap chain. A beta helper drives the bias line from a collector resistor, so every conducting bias device keeps 0.7 V or more across it and the stage currents hold with the die supply 75 mV under the pin range, which a tile's shared grid can take. With enable low, a switched copy of the master takes most of the reference current, so every stage keeps a small standby current and no stack's middle node floats up towards vcc, and a second switch keeps the helper's current up so that the helper does not take the supply either.

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| rf_in | in | RF, 50 ohm | carrier input, DC blocked inside |
| out_p, out_n | out | RF, 100 ohm differential | to the driver input through its DC blocks |
| sel_q | in | 1.2 V logic | phase bit 0, from the register through sg13g2_buf_2 |
| invert | in | 1.2 V logic | phase bit 1, from the register through sg13g2_buf_2 |
| enable_n | in | 1.2 V logic | low enables the element, from the enable register through sg13g2_inv_2 |
| iref | in | analog | reference current, 1.125 mA into the pin from a source tied to vcc |
| vcc | supply | 2.5 V | analog supply |
| vddd | supply | 1.2 V | logic supply of the kit cells and the switch drivers' references |
| gnd | supply | 0 V | ground |

## Control register

The control block, rtl/element_control.sv, holds the phase word and the enable bit of one element. Every element on a bus has its own strap address on id.

| Port | Width | Direction | Meaning |
|---|---|---|---|
| clk | 1 | in | 50 MHz control clock |
| rst_n | 1 | in | asynchronous reset, active low |
| strobe | 1 | in | write request, synchronous to clk |
| addr | 4 | in | target element |
| id | 4 | in | this element's strap address |
| data | 3 | in | {enable, phase[1:0]} |
| phase | 2 | out | bit 0 is sel_q, bit 1 is invert |
| enable | 1 | out | bias enable, high enables the element |

A word is loaded on the rising clock edge at which strobe is high and addr equals id on all four bits. A strobe held over several edges loads on each of them, and data or addr moving while strobe is low changes nothing. Writes to any other address leave the register as it was.

Asserting rst_n clears phase and enable at once, so the element sits disabled after power-up and until its first write. The release passes a two-stage synchroniser, so the register leaves reset on the second rising edge after rst_n rises and takes its first write on the third.

A write that enables the element, with or without a new phase word, starts its bias, so 1 ns after it the output phase is not within 10 degrees of its state at every corner, nor has the output amplitude reached its final value. The row of the output phase 1 ns after a load, in the Electrical characteristics, covers loads made while the element is enabled, and the write bench reads its first state 39 ns after the enabling write.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vcc | 2.375 | 2.5 | 2.625 | V |
| vddd | 1.08 | 1.2 | 1.32 | V |
| Ambient temperature | 0 | 27 | 85 | C |
| iref, from a source tied to vcc | 0.956 | 1.125 | 1.294 | mA |
| Voltage across the iref source (vcc less the pin) | 0.98 | | | V |
| Carrier frequency | 105 | 110 | 115 | GHz |
| Carrier level at rf_in | | -25 | -15 | dBm |
| Source impedance | | 50 | | ohm |
| Load, differential, through DC blocks | | 100 | | ohm |
| Control clock | | 50 | | MHz |

The specification's gain and phase rows hold over 0.85 to 1.15 times the nominal reference current at every corner, which the project's rows gain_min_iref and phase_rms_iref check. The source must keep its current with 0.98 V across it, the room that the pin leaves at ss_hot with 1.15 times the nominal current and the die supply at 2.30 V (row iref_headroom_sag, 0.985 V). Every stage current stays within 5% of proportion to iref from 0.75 to 1.25 times nominal (0.84 to 1.41 mA) at every corner with the die supply anywhere from 2.30 V to the pin range, from operating points on the bias cell of commit 3915eaf recorded in the note on the bias cell under a sagging supply. -15 dBm is the rated maximum carrier level, at which the collector-emitter voltage row is run. The corners of every table are tt (2.5 V, 27 C), ss_cold (2.375 V, 0 C), ss_hot (2.375 V, 85 C), ff_hot (2.625 V, 85 C) and ff_cold (2.625 V, 0 C), with the kit's slow or fast HBT, resistor and capacitor models at the slow and fast corners.

## Electrical characteristics

Printed by doc/characteristics.py (`make tables`) from the reference run, which adds the source of each row to signoff's own table.

| Characteristic | Limit | Worst | Unit | Corner | Source | Status |
|---|---|---|---|---|---|---|
| RMS phase error over the four states at 110 GHz | at most 10 | 1.142 | deg | tt | schematic, core extracted | met on the schematic |
| RMS gain error over the four states at 110 GHz | at most 1.5 | 1.0031 | dB | ff_cold | schematic, core extracted | met on the schematic |
| Gain from input to differential output at 110 GHz, lowest state | at least -2 | 2.394 | dB | ss_hot | schematic, core extracted | met on the schematic |
| Input S11 from 105 to 115 GHz, every state | at most -8 | -10.526 | dB | ss_hot | schematic, core extracted | met on the schematic |
| Output phase 1 ns after the register loads a new word, from its new state | at most 10 | 1.245 | deg | ss_hot | schematic, core extracted, logic in Verilator | met on the schematic |
| Rollett K from 1 to 200 GHz, every state, above 1 | at least 1 | 4761.2 |  | ff_cold | schematic, core extracted | met on the schematic |
| Rollett \|delta\| from 1 to 200 GHz, every state, below 1 | at most 1 | 0.82922 |  | ff_hot | schematic, core extracted | met on the schematic |
| Supply power, enable high | at most 115 | 110.15 | mW | tt | schematic, core extracted | met on the schematic |
| Largest HBT collector-emitter voltage at the high supply and 85 C, every state | at most 1.5 | 1.4534 | V | ff_hot temp=85 vdd=2.625 | schematic, core extracted | met on the schematic |
| States reached by whole-circuit writes, typical corner | at least 4 | 4 |  | tt | schematic, core extracted, logic in Verilator | met on the schematic |
| States reached by whole-circuit writes | at least 4 | 4 |  | tt | schematic, core extracted, logic in Verilator | met on the schematic |
| RMS phase error over the four states at 110 GHz, every sample of the mismatch run | at most 10 | 6.3484 | deg | tt sample 9 | schematic, core extracted | met on the schematic |
| RMS gain error over the four states at 110 GHz, every sample of the mismatch run | at most 1.5 | 0.47741 | dB | tt sample 9 | schematic, core extracted | met on the schematic |
| Model RMS phase error at 110 GHz against the transistors | at most 2 | 0.0466 | deg | ff_cold | model, against the schematic, core extracted | met on the schematic |
| Failures of the self-checking logic bench | at most 0 | 0 |  | tt | RTL, Verilator | met |
| Failures of the reset test, any unknown output included | at most 0 | 0 |  | tt | RTL, Icarus | met |
| Worst setup slack of the routed logic, slow and fast corners | at least 0 | 13.738 | ns | tt | routed netlist, OpenROAD | met |
| Worst hold slack of the routed logic, slow and fast corners | at least 0 | 0.14305 | ns | tt | routed netlist, OpenROAD | met |
| Routing violations of the logic | at most 0 | 0 |  | tt | routed netlist, OpenROAD | met |
| Sigma of the RMS phase error over the mismatch run | at most 3 | 1.8608 | deg | tt, sigma of 20 samples | schematic, core extracted | met on the schematic (stretch) |
| Noise figure at 110 GHz, from .noise | at most 15 | 13.25 | dB | tt | schematic, core extracted | met on the schematic (stretch) |
| Selector isolation of the unselected path, 105 to 115 GHz, both states | at least 29 | 33.302 | dB | ss_hot | schematic | met on the schematic |
| Clock edge to switch driver output, whole-circuit write | at most 0.7 | 0.6571 | ns | ss_cold | schematic, core extracted, logic in Verilator | met on the schematic |
| Output phase change across a write to another element's address | at most 1 | 0.03068 | deg | ss_hot | schematic, core extracted, logic in Verilator | met on the schematic |
| State step and settling of the write bench's step control against a fixed 0.1 ps step | at most 1 | 0.6533 | deg | ff_hot | schematic, core extracted, logic in Verilator | met on the schematic |
| Largest change of differential gain from 105 to 115 GHz, every state | at most 3 | 2.7995 | dB | ff_cold | schematic, core extracted | met on the schematic |
| Largest gain from 1 to 200 GHz above the 110 GHz gain of the same state | at most 3 | 0.81381 | dB | ss_hot | schematic, core extracted | met on the schematic |
| Gain at 110 GHz, lowest state, with the reference current 15% low and 15% high | at least -2 | 0.76977 | dB | ss_hot iref_scale=0.85 | schematic, core extracted | met on the schematic |
| RMS phase error at 110 GHz with the reference current 15% low and 15% high | at most 10 | 1.1936 | deg | ff_cold iref_scale=1.15 | schematic, core extracted | met on the schematic |
| Voltage left between vcc and the iref pin for the reference source | at least 0.8 | 1.1703 | V | ss_hot | schematic, core extracted | met on the schematic |
| Largest change of a stage current with the die supply at 2.30 V and the reference 15% high, less the reference's own change | at most 5 | 3.297 | % | ff_hot | schematic, core extracted | met on the schematic |
| Voltage left between vcc and the iref pin with the die supply at 2.30 V and the reference 15% high | at least 0.8 | 0.9852 | V | ss_hot | schematic, core extracted | met on the schematic |
| Smallest collector-emitter voltage of a conducting HBT of the bias cell, enabled | at least 0.7 | 0.7453 | V | ss_hot | schematic, core extracted | met on the schematic |
| Largest HBT collector-emitter voltage at the high supply and 85 C with the reference current 15% low and 15% high | at most 1.5 | 1.4721 | V | ff_hot iref_scale=1.15 temp=85 vdd=2.625 | schematic, core extracted | met on the schematic |
| Input 1 dB compression point at 110 GHz | at least -15 | -30.18 | dBm | ff_cold | schematic, core extracted | missed on the schematic |

Source names what was simulated. "Schematic, core extracted" is the element with the differential buffer and the Gilbert cell extracted from their layouts (capacitance only), and every other block as its hand-written schematic with estimated wire loads. The Status column is signoff's own, and its "on the schematic" covers the netlists of the element's configuration, in which the two drawn cells are their extracted layouts. The logic and flow rows have no analog corner and are printed at tt. The mismatch rows run 20 fixed seeds at tt. Stretch rows are printed and gate nothing.

The row of the output phase 1 ns after a load takes the new state's phase 3 ns after the load as its reference. The phase still drifts slowly after that, so the error 1 ns after a load against the state's final phase is larger than the row's figure.

With enable low the element still draws a standby current in every stage, so that no stack's middle node floats up. The power bench's second transient gives 37.1 mW at tt, and 35.8 to 40.9 mW over the five corners, in the reference run (standby_mw, printed without a row). About 2 mW of it is the bias cell's hold switch, which keeps the helper's current up while the element is disabled.

The bias_sag bench lowers the die supply to 2.30 V, 75 mV under the pin range, and raises the reference 15% at each corner's process and temperature. In the reference run every stage current stays within 3.30% (ff_hot, the switch drivers' tails) of its value at the corner's own supply once the reference's own 15% is taken out, the pin leaves the source 0.985 V or more (ss_hot), and every conducting bias device keeps 0.745 V or more (ss_hot, the level shift) at the corner's own supply.

The input 1 dB compression point is the one row not met. The gain at 110 GHz spreads by about 23 dB from ss_hot to ff_cold, because every gm stage follows the HBT's current gain at 110 GHz, and the output compresses near -4 dBm at every corner. The input point therefore reads -30.2 dBm at ff_cold and -11.6 dBm at ss_hot against the -15 dBm limit. Three recorded attempts (doc/notes/compression, on the circuits of their own commits) reached -23.7 dBm at best, and the row stands in signoff/pending as out of reach.

Note that the nominal -25 dBm carrier already compresses the element at the fast corners. The compression bench steps its tone through -27 and -24 dBm, and in the reference run read these gain drops from the -40 dBm gain, worse of states 0 and 3:

| Carrier | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| -27 dBm | 0.22 dB | 0.07 dB | 0.02 dB | 0.57 dB | 2.25 dB |
| -24 dBm | 0.47 dB | 0.15 dB | 0.05 dB | 1.19 dB | 4.24 dB |

## Typical characteristics

Each plot is drawn by doc/plots.py (`make plots`) from the reference run.

![Differential gain and phase of the four states](plots/gain_phase.png)

![Input match and differential output match](plots/match.png)

![Rollett K and |delta|](plots/stability.png)

![Output phase across a write](plots/write_phase.png)

![Input compression](plots/compression.png)

![Model against transistors](plots/model_error.png)

## Model

The model (model/chain.py) gives the single-ended to differential S21 of each state, and from it the gain and phase error of each state from 105 to 115 GHz, as the product of complex block gains. With state k selecting path s (sel_q) and polarity p (invert), and E the source EMF:

| Quantity | Equation |
|---|---|
| current into the balun | I = Q_s G_s + Q_other L_s |
| balun secondary, differential and common mode | V_bd = I (Z_p - Z_n), V_bc = I (Z_p + Z_n) / 2 |
| differential buffer output | V_d = A_dd V_bd + A_dc V_bc, V_c = A_cd V_bd + A_cc V_bc |
| load voltage | V_out = G_dd,p V_d + G_dc,p V_c |
| S21 into 100 ohm | Sds21 = sqrt(2) V_out / E |
| noise factor, by Friis | F = 1 + sum over blocks of N_k / (4 k T R_s \|A_k\|^2) |

Q_I and Q_Q are the quadrature network's outputs at the two buffer bases, G_s and L_s the selector's selected and leaking transconductances in its state, Z_p and Z_n the balun's transimpedances to each secondary end, A the differential buffer's mixed-mode gains, and G_dd,p and G_dc,p the Gilbert cell's differential and common-mode to differential gains in each polarity. N_k is the noise of block k's own devices at its output, A_k the gain from E to that output, and R_s the 50 ohm source.

The block figures come from four block decks in model/decks, which the model bench simulates at the corner through the same header and netlist as the element's rows, each block loaded by its real next stage. The decks instantiate the parts that cells/element.spice builds the element from (element_grid, element_bias, element_split, element_steer, balun_network, diff_stage and gilbert_stage), so they hold no copy of the element's netlist.

| Deck | Block | Drive | Load | Figures |
|---|---|---|---|---|
| front | input line, RC-CR, CE buffers, selector | 50 ohm source, then each buffer base alone | balun and differential buffer | Q_I, Q_Q, G_s, L_s, front noise |
| balun | balun with its damping and return network | current at the primary | differential buffer | Z_p, Z_n, balun noise |
| diff_buffer | differential buffer and its loads | differential, then common mode, from the balun | Gilbert cell and driver input | A_dd, A_dc, A_cd, A_cc, buffer noise |
| gilbert | Gilbert cell, its loads and output lines | differential, then common mode, from the differential buffer | driver input, 50 ohm a side | G_dd,p, G_dc,p, Gilbert noise |

Each block's noise is the sum of the .noise contributions of its own devices in its deck, so no device is counted twice. The bench then simulates the element's four states with the same netlist, and prints phase_rms_gap_deg, the distance between the two RMS phase errors at 110 GHz. A test (tests/test_model.py) holds the decks' loads and wires to those of the element.

Agreement at 110 GHz, from the model bench of the reference run. The transistor figures are the element's own four states in the same bench, with the core extracted.

| Corner | RMS phase error, model (deg) | RMS phase error, transistors (deg) | Gap (deg) | RMS gain error, model (dB) | RMS gain error, transistors (dB) | Noise figure, model, worst state (dB) |
|---|---|---|---|---|---|---|
| tt | 1.15 | 1.14 | 0.01 | 0.12 | 0.12 | 13.22 |
| ss_cold | 1.11 | 1.08 | 0.03 | 0.64 | 0.64 | 15.33 |
| ss_hot | 0.55 | 0.51 | 0.04 | 0.68 | 0.69 | 17.02 |
| ff_hot | 0.87 | 0.89 | 0.02 | 0.99 | 0.98 | 12.68 |
| ff_cold | 1.07 | 1.12 | 0.05 | 1.01 | 1.00 | 11.94 |

The gap stays within 0.05 degrees against the 2 degree limit at every corner. Each block deck loads its block with its next stage only, and the remaining difference was not traced further. At tt the model's noise figure, 13.22 dB, is within 0.03 dB of the noise bench's 13.25 dB. Noise figure is specified at tt only.

Block figures at 110 GHz, from the same runs:

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Q path over I path, amplitude (dB) | -0.25 | 1.40 | 1.44 | -2.07 | -2.20 |
| Q path over I path, phase (deg) | 92.27 | 92.06 | 91.43 | 91.71 | 91.73 |
| Selector leak, state 0 (dB below the selected path) | -40.7 | -38.5 | -39.3 | -43.1 | -42.6 |
| Selector leak, state 1 (dB below the selected path) | -40.5 | -38.4 | -37.5 | -42.6 | -42.6 |
| Balun amplitude imbalance (dB) | 0.92 | 0.88 | 0.88 | 0.95 | 0.95 |
| Balun phase imbalance (deg) | 0.98 | 1.11 | 1.19 | 0.90 | 0.89 |
| Differential buffer gain (dB) | 6.47 | 5.50 | 3.53 | 6.79 | 8.74 |
| Gilbert cell, straight (dB) | 2.06 | 0.15 | -2.07 | 3.08 | 4.72 |
| Gilbert cell, crossed (dB) | 2.07 | 0.17 | -1.74 | 3.11 | 4.71 |
| Gilbert polarity error (deg) | -0.07 | -0.08 | -0.37 | -0.08 | -0.08 |

The RC-CR split holds within 2.3 degrees of quadrature at every corner, while its amplitude ratio moves by 3.6 dB with RC, which is most of the RMS gain error at the fast corners. The balun and the differential buffer are shared by every state, so they drop out of the phase error. State 1 carries the error of the quadrature split and of the two selector paths, state 2 the Gilbert cell's polarity error, and state 3 both.

The planted RC-arm fault (below) moves the model with the transistors. Run with the model bench at tt on a patched copy of commit 326de73, the model read an RMS gain error of 7.65 dB (0.13 dB without the fault), an RMS phase error of 3.77 deg (1.60) and a noise figure of 28.6 dB (13.3), against 7.66 dB and 3.59 deg from the same copy's transistors.

## Control logic

The control block is checked by three command benches of the sign-off, each run once because no analog corner bears on it.

| Bench | Tool | What it runs | Result in the reference run |
|---|---|---|---|
| logic | Verilator | tb/element_control_tb.sv with its own cycle model: every word written to several ids, writes to all 15 other addresses of every id, strobes held over several edges, addr and data moving without a strobe and inside the clock phases, resets asserted between edges and released at several phases, then 20,000 seeded random cycles (4,198 writes to this element, 201 resets) | 21,264 checks, 0 failures |
| reset | Icarus | tb/reset_test.sv, which asserts rst_n at time zero and twice in mid-run and samples phase and enable at every rising edge and just after each assertion | 94 checks, 0 failures, no x or z |
| flow | OpenROAD flow scripts | flow/run.py, the kit's stock flow through routing and the final report | setup slack 13.74 ns, hold slack 0.143 ns, 0 routing violations |

The flow times the routed block at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners together, with the extracted parasitics, a 5% on-chip derate on cells and nets, and 0.1 ns of hold margin in repair. Inputs and outputs are constrained at 25% of the 20 ns period. The worst setup path runs from id to phase[1] at the slow corner, and the worst hold check is the removal of the register's reset from the synchroniser at the fast corner. The block holds 40 standard cells (5 flip-flops) in a 145 x 145 um die with a 104.6 x 102.1 um core, so the die is set by the power ring and not by the logic.

## Drawn core

The differential buffer and the Gilbert cell are drawn in KLayout from the kit's PCells by one script each in layout/ (`make layout`), which reads every device size from the cell's schematic. The GDS is built, never committed. Each cell has its own sign-off configuration of kind analog, which checks DRC with the kit's KLayout deck and LVS against the schematic, extracts the wiring capacitance, and simulates the element's S-parameters with that cell extracted.

| Cell | Size (um) | Devices | Arrangement | Wiring capacitance (fF) |
|---|---|---|---|---|
| diff_buffer | 47.9 x 66.6 | 4 npn13G2, 3 rsil, 2 rppd, 1 cap_cmim | input and cascode pairs mirrored about the axis, tail resistor on it, outputs on the top edge | 102.2 |
| gilbert | 94.9 x 80.3 | 9 npn13G2, 8 rsil, 6 rppd, 7 cap_cmim | inputs on the bottom edge at the buffer's output pitch, quad common-centroid on a 2 x 2 grid between the coupling capacitors, input and sink pairs mirrored | 316.1 |

The Gilbert cell stands on the differential buffer with 0.22 um between the two cells, so the interstage route is 1.22 um a side, and element.spice gives it 0.12 fF at the project's rate of 0.1 fF per um. Every RF strap of both cells (emitter and tail leads, quad emitter nodes, sink collectors, base leads, collector and output lines) is drawn so that its resistance, from the kit's typical sheet and via resistances, is under a tenth of the resistance in series with it. The largest ratio is 0.067 in the buffer (its outputs) and 0.071 in the Gilbert cell (a quad collector's lead to the out bar). The drawing scripts write both reports next to the GDS, and tests/test_layout.py holds element.spice and every strap to them. Extraction stays capacitance only.

The load inductors stay lumped, because the kit has no inductor model, but each has a footprint and a lead in the placement. layout/placement.py sizes a square TopMetal2 spiral for each load from its inductance (the current-sheet expression of Mohan et al., "Simple Accurate Expressions for Planar Spiral Inductances", IEEE Journal of Solid-State Circuits, 1999), places it 5 um beside the Gilbert cell's outline, clear of both cells and of the balun's leads, and reports each lead. element.spice models every lead at 0.5 pH and 0.1 fF per um, and tests/test_layout.py holds it to the report.

| Load | Lead (um) | Lead in element.spice | Inductor | Total | Footprint |
|---|---|---|---|---|---|
| differential buffer, each side | 30.95 | 15.5 pH, 3.1 fF | 15.5 pH | 31 pH | one turn, 16.6 um |
| Gilbert cell, each side | 46.7 | 23.4 pH, 4.7 fF | 211.6 pH | 235 pH | two turns, 47.2 um |

In the reference run both configurations read SIGNOFF PASS, with 0 DRC errors and an LVS match.

![Differential buffer layout](layout_diff_buffer.png) ![Gilbert cell layout](layout_gilbert.png)

## Simulation time

The time of every run of the reference run, in seconds, as printed by doc/run_times.py (`make tables`). A run's time is taken from its folder, from the first file that the sign-off writes there to the last file written in it, so it holds the simulation and its post script. Each ngspice run is single-threaded, so this wall time stands for the run's CPU time where the run had a core to itself. Runs at another reference current stand on rows of their own. The whole .ci/run took 5 min 22 s and used 34.5 min of CPU (user time) on 8 cores. Every run together took 1,955 s, of which the element's benches took 1,890 s (31.5 min), and the element's sign-off spent 264 s on the spec check and 11 s on the faults.

| Bench | tt | ss_cold | ss_hot | ff_hot | ff_cold | Mismatch sample (median) |
|---|---|---|---|---|---|---|
| bias_sag | 2.0 | 1.9 | 5.0 | 4.4 | 1.9 |  |
| compression | 47 | 46 | 77 | 65 | 47 |  |
| flow | 55 |  |  |  |  |  |
| logic | 9.8 |  |  |  |  |  |
| model | 3.4 | 4.2 | 76 | 91 | 4.5 |  |
| noise | 0.5 |  |  |  |  |  |
| power | 2.0 | 1.8 | 5.7 | 4.0 | 1.7 |  |
| quad_selector | 0.2 | 0.2 | 0.3 | 0.4 | 0.3 |  |
| reset | 0.1 |  |  |  |  |  |
| sparams | 1.1 | 1.3 | 7.4 | 5.8 | 1.3 | 1.1 (20 runs) |
| sparams iref_scale=0.85 | 1.1 | 1.0 | 7.9 | 6.5 | 1.1 |  |
| sparams iref_scale=1.15 | 1.1 | 1.1 | 7.5 | 6.2 | 1.3 |  |
| vce iref_scale=0.85 | 57 | 53 | 54 | 69 | 70 |  |
| vce iref_scale=1.15 | 57 | 53 | 54 | 63 | 66 |  |
| vce | 58 | 51 | 51 | 65 | 68 |  |
| write | 36 | 31 | 27 | 41 | 53 |  |
| write_step | 50 | 49 | 48 | 49 | 49 |  |

The write, write_step, vce and compression benches are long transients at 110 GHz. They carry the tone only where a figure reads it, and the first three run with KLU (see the note on bench run time). Every run took under 2 minutes, the longest the model bench at ff_hot (91 s). The element's benches together took 31.5 CPU-minutes against a budget of about 30, because the vce bench now also runs at 0.85 and 1.15 times the reference current at every corner (10 runs, 596 s), and the item stays on the pending list. The mismatch run takes 20 samples of the sparams bench at tt. logic, reset and flow run once.

The hot corners take longer in every bench, because their operating points need true gmin stepping (see the note on the operating point from a cold start).

The model bench measures its own CPU time for each part. Against the element's own 11-point S-parameter run in the same bench, which gives the same phase and gain figures from the transistors, the model costs:

| Corner | Block decks (s) | Model evaluation (s) | Element's four states (s) |
|---|---|---|---|
| tt | 2.64 | 0.14 | 0.328 |
| ss_cold | 3.34 | 0.21 | 0.361 |
| ss_hot | 69.7 | 0.13 | 5.51 |
| ff_hot | 85.5 | 0.14 | 4.36 |
| ff_cold | 3.44 | 0.22 | 0.456 |

The block decks are four decks, each with its own operating point, several AC runs and a .noise run at each of eleven frequencies in every block state, and each analysis solves its own operating point. Once the block figures exist, the model gives every state, frequency and noise figure in about 0.2 s.

## Planted faults

Each fault is a patch that the sign-off applies to a copy of the project, and each is a slip that a designer could make.

| Patch | Slip | Row that catches it |
|---|---|---|
| tests/faults/selector_lines_swapped.patch | the selector's select lines exchanged at the element level | RMS phase error (phase_rms) |
| tests/faults/rc_arm_resistor_swapped.patch | width and length of the RC arm's rppd exchanged, 1.1 kohm for 82 ohm | RMS gain error (gain_rms) |
| tests/faults/gilbert_quad_collectors.patch | two quad collectors exchanged in the Gilbert cell's layout | LVS of the Gilbert cell |
| tests/faults/helper_collector_diode.patch | the bias cell's beta helper with its collector one diode under vcc again, as before its repair | smallest VCE of a conducting bias device (bias_vce_min) |
| tests/faults/address_compare_three_bits.patch | the address compare on three bits | failures of the logic bench (logic_bench) |

In the reference run every fault was caught. The RC-arm fault is the one that moves the model, by the figures given in the model section.
