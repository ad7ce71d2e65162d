# Front end

The port table below is current. The sizes and results after it record the design as it stood at commit 84c9291 and may have changed since; the netlists in cells/ are current.

The front end takes the carrier from 50 ohm, splits it into two branches 90 degrees apart and passes one of them to the balun primary. It contains three cells: the input match with the RC-CR network (rccr_quadrature), two common-emitter buffers (ce_buffer) and the current-steering selector (quad_selector).

## Ports

| Cell | Port | Meaning |
|---|---|---|
| rccr_quadrature | rf_in | 50 ohm input, DC blocked by 0.6 pF |
| | out_i | RC branch (lagging), drives the I buffer base |
| | out_q | CR branch (leading), drives the Q buffer base |
| | vb_in | buffer base bias from the bias block, decoupled inside |
| | gnd | ground and resistor bulk |
| ce_buffer | in | base |
| | out | collector, into the selector |
| | vb | no internal connection (see below) |
| | gnd | emitter return and substrate |
| quad_selector | in_i, in_q | emitters, from the I and Q buffer collectors |
| | out | selected collector current, to the balun primary |
| | dump | unselected collector current, to its own decoupled node |
| | sel_p, sel_n | bases, sel_p high selects Q (state 1) |
| | gnd | substrate and the base traps' return |

## Design

The RC-CR arms are mirror images. The I arm has an 82 ohm rppd in series and 17 fF to ground, the Q arm 17 fF in series and 82 ohm to ground, so each output node sees the same total admittance and the Q/I ratio is exactly j omega R C whatever the buffer load. Each output also has a 50 pH inductor to its own feed node, which is decoupled by 2.4 pF and biased from vb_in through a 590 ohm rppd. The inductors tune out most of the buffer input capacitance, which would otherwise cost about 5 dB at the outputs. A 60 pH series inductor after the DC block matches the network to 50 ohm.

Each buffer is an npn13G2 with Nx=4 at 4.5 mA and a 5 ohm rsil in the emitter. The selector uses four Nx=4 devices in common base. The on device of each buffer sits on the line that is high, and the other device of that buffer on the line 0.3 V lower, so both buffers carry the same current in every state.

The vb pin of ce_buffer has no use. The base bias reaches the buffer through the shunt inductor of rccr_quadrature, and a second feed at the base would put a resistor in parallel with the tuned node and break the equal loading of the two arms. The pin is kept so that the port list matches the architecture, and it should be tied to the same bias net as vb_in.

## Bias reference

The buffers mirror a reference in the bias block. The benches model it with an ideal current source and kit devices.

| Item | Value |
|---|---|
| Reference device | npn13G2, Nx=1, diode connected through a base resistor |
| Emitter resistor | rsil w=1.5u l=3u (20 ohm, four times the buffer's) |
| Reference current | 1.125 mA for both buffers |
| Ratio | 4 per buffer, 8 for the pair, at equal current density |
| Base resistor (collector to base) | rppd w=1u l=70.5u (18.4 kohm) |
| Bias line | rppd w=1u l=7.42u (2 kohm) with 0.6 pF cap_cmim at the block |

The base resistor must scale with the bias line. It equals 8 times the line resistor plus 4 times the 590 ohm feed resistor in rccr_quadrature.

## Results

Gains are S21 from rf_in to the 50 ohm load of the balun stand-in (120 pH feed to vcc, 0.94 pF DC block), at 110 GHz. The select levels are 0.78 and 0.66 of vcc from 300 ohm rppd dividers. The leak is the unselected path in the same state, split from the selected one by a second run that drives the Q buffer base alone.

| Corner | Selected I, state 0 (dB) | Selected Q, state 1 (dB) | Leak, state 0 / 1 (dB) | I/Q phase (deg) | Q/I ratio (dB) | S11 worst (dB) | Buffer current (mA) |
|---|---|---|---|---|---|---|---|
| tt | 2.48 | 2.41 | -36.9 / -36.6 | 90.8 | -0.08 | -19.4 | 4.50 |
| ss_cold | -0.27 | 1.18 | -36.6 / -37.7 | 90.7 | 1.45 | -17.0 | 4.42 |
| ss_hot | -2.36 | -0.91 | -37.4 / -38.7 | 90.5 | 1.45 | -16.8 | 4.35 |
| ff_hot | 4.53 | 2.75 | -37.2 / -35.2 | 90.8 | -1.78 | -18.2 | 4.63 |
| ff_cold | 6.59 | 4.82 | -36.3 / -34.4 | 90.9 | -1.77 | -17.7 | 4.65 |

Rollett K of the front end two-port stays above 6 and |delta| below 0.93 from 1 to 200 GHz at every corner. The mean selected gain at ss_hot is -1.6 dB, about 1 dB under the architecture's budget of -0.6 dB for this group.

The selector bench drives each buffer base from 50 ohm and gives the gain from base to load.

| Corner | Selected (dB) | Leak (dB) | Isolation, worst 105 to 115 GHz (dB) |
|---|---|---|---|
| tt | 6.11 | -30.4 | 36.2 |
| ss_cold | 4.83 | -30.8 | 34.5 |
| ss_hot | 3.09 | -31.8 | 33.6 |
| ff_hot | 6.67 | -29.9 | 35.9 |
| ff_cold | 8.37 | -28.4 | 36.4 |

## Headroom

Operating points of the front bench, in volts. The select levels are those above, and standby is the enable-low case with 5% current and both lines at the on level.

| Case | CE buffers | Selector, out side | Selector, dump side |
|---|---|---|---|
| tt, enabled | 1.04 | 1.41 | 1.38 |
| ss_cold, enabled | 0.91 | 1.42 | 1.39 |
| ff_hot, enabled | 1.20 | 1.37 | 1.35 |
| ff_cold, enabled | 1.14 | 1.44 | 1.43 |
| ff_hot, standby | 1.36 | 1.26 | 1.26 |

Every device stays under the specification's 1.5 V at 2.625 V and 85 C, and the buffers keep 0.91 V at ss_cold. The selector devices sit above the planned 1.3 V DC, because the on level of 0.78 vcc leaves the common-base stage most of the supply. At -15 dBm the load swings about 0.1 V peak at ff_hot, so the out devices reach about 1.47 V. An on level of 0.82 vcc was run as well: at ff_hot the selector drops to 1.27 V and the buffers rise to 1.30 V, at ss_cold the buffers keep 1.00 V, and in standby the buffers rise to 1.47 V. A lower level in standby would remove that rise. The element now uses 0.81 vcc (see the note on switch levels); its vce bench holds the result with the rated tone on.
