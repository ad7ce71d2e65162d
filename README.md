# orastep

orastep is a 2-bit active phase-shifting element for the transmit side of a 110 GHz point-to-point radio, one element per antenna, in IHP SG13G2. It takes the distributed carrier from 50 ohm and drives the differential 100 ohm input of the antenna driver at 0, 90, 180 or 270 degrees. It runs from 2.5 V (2.375 to 2.625 V) over 0 to 85 C, and a small SystemVerilog block loads its phase word and enable from a 50 MHz control bus.

The circuits are hand-written SPICE on the kit's npn13G2, rsil, rppd and cap_cmim, with lumped inductors and a lumped balun (Q of 15 at 110 GHz), because the kit has no inductor model.

## Block diagram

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

The table is spec/table.md of `signoff run signoff/orastep.toml` as .ci/run ran it on a clean clone of commit 9d59811 on 2026-12-19 (signoff 1.6c). Its last line was SIGNOFF OPEN: every row that failed is on the pending list. Every figure comes from the schematic, with estimated wire loads. No block is drawn yet, and the model and the logic's own benches are not built, so their rows are not measured. The last four rows are the project's own, taken from the design review.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RMS phase error over the four states at 110 GHz | at most 10 | 0.64402 | deg | ff_cold | 0.51208 | 0.64402 | met on the schematic |
| RMS gain error over the four states at 110 GHz | at most 1.5 | 0.86011 | dB | ff_hot | 0.041542 | 0.86011 | met on the schematic |
| Gain from input to differential output at 110 GHz, lowest state | at least -2 | 1.9324 | dB | ss_hot | 1.9324 | 22.981 | met on the schematic |
| Input S11 from 105 to 115 GHz, every state | at most -8 | -10.418 | dB | ss_hot | -13.216 | -10.418 | met on the schematic |
| Output phase 1 ns after the register loads a new word, from its new state | at most 10 | 1.933 | deg | ss_hot | 0.4288 | 1.933 | met on the schematic |
| Rollett K from 1 to 200 GHz, every state, above 1 | at least 1 | 3711.9 |  | ff_cold | 3711.9 | 24226 | met on the schematic |
| Rollett \|delta\| from 1 to 200 GHz, every state, below 1 | at most 1 | 0.85949 |  | ff_hot | 0.80794 | 0.85949 | met on the schematic |
| Supply power, enable high | at most 115 | 109.06 | mW | tt | 109.06 | 109.06 | met on the schematic |
| Largest HBT collector-emitter voltage at the high supply and 85 C, every state | at most 1.5 | 1.4512 | V | ff_hot temp=85 vdd=2.625 | 1.4104 | 1.4512 | met on the schematic |
| States reached by whole-circuit writes, typical corner | at least 4 | 4 |  | tt | 4 | 4 | met on the schematic |
| States reached by whole-circuit writes | at least 4 | 4 |  | tt | 4 | 4 | met on the schematic |
| Model RMS phase error at 110 GHz against the transistors | at most 2 |  | deg |  |  |  | not measured |
| Failures of the self-checking logic bench | at most 0 |  |  |  |  |  | not measured |
| Failures of the reset test, any unknown output included | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Routing violations of the logic | at most 0 |  |  |  |  |  | not measured |
| Sigma of the RMS phase error over the mismatch run | at most 3 | 2.732 | deg | tt, sigma of 20 samples | 2.732 | 2.732 | met on the schematic (stretch) |
| Noise figure at 110 GHz, from .noise | at most 15 | 12.66 | dB | tt | 12.66 | 12.66 | met on the schematic (stretch) |
| Selector isolation of the unselected path, 105 to 115 GHz, both states | at least 29 | 33.569 | dB | ss_hot | 33.569 | 36.384 | met on the schematic |
| Clock edge to switch driver output, whole-circuit write | at most 0.7 | 0.7139 | ns | ss_hot | 0.3343 | 0.7139 | missed on the schematic |
| Output phase change across a write to another element's address | at most 1 | 0.02922 | deg | tt | 0.002327 | 0.02922 | met on the schematic |
| State step and settling of the write bench's step control against a fixed 0.1 ps step | at most 1 | 0.5936 | deg | ss_cold | 0.09326 | 0.5936 | met on the schematic |

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| rf_in | in | RF, 50 ohm | carrier input, DC blocked inside |
| out_p, out_n | out | RF, 100 ohm differential | to the driver input through its DC blocks |
| sel_q | in | 1.2 V logic | phase bit 0, from the register through sg13g2_buf_2 |
| invert | in | 1.2 V logic | phase bit 1, from the register through sg13g2_buf_2 |
| enable_n | in | 1.2 V logic | low enables the element, from the enable register through sg13g2_inv_2 |
| iref | in | analog | reference current, 1.125 mA into the pin from a source tied to vcc |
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

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written subcircuit a block, and element.spice, the level above them |
| rtl/ | the control logic and its d_cosim wrapper |
| benches/ | ngspice decks, their include files and the Python post scripts |
| measure/ | measurement code: S-parameter files, mixed mode, Rollett K, I/Q demodulation |
| tests/ | tests of the measurement code, with the inputs that the project writes in tests/cases/ |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | the design review table and the design notes |

## Use

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 with the packages in requirements.txt, and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the main benches at the typical corner and print the table:

    make tt

Run the tests (this is the command that CI runs):

    make test

`make all` builds the Verilator library for d_cosim and the generated bench inputs (the gated tone and the vce bench's device list), and `make signoff` runs the whole sign-off. CI (.ci/run) installs the packages, builds from source, runs `make test`, prints signoff/pending and runs `signoff run signoff/orastep.toml`.

## Open items

signoff/pending lists every figure not met yet and every part not built yet, with the reason.
