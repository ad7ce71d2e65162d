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

RESULTS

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
