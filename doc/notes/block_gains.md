# Block gains

This note records the design as it stood at commit 0ea4eff. Sizes and figures given here may have changed since; the netlists in cells/ are current.

Voltage gains at 110 GHz, each block loaded as in its block bench, from `signoff sim signoff/orastep.toml front back quad_selector --corner tt,ss_hot,ff_cold` with the sizes of the centred chain. The back bench simulates the differential buffer and the Gilbert cell from their extracted layouts, with the element's load inductors (35.5 pH and 235 pH) and a bias fixture that matches the bias block's master. The front and selector benches keep their own select levels at 0.78 and 0.66 of vcc.

| Block | Bench figure | tt (dB) | ss_hot (dB) | ff_cold (dB) | Spread (dB) |
|---|---|---|---|---|---|
| Input match, RC-CR, CE buffer and selector, state 0 | front q0_selected_db | 2.25 | -2.54 | 6.19 | 8.73 |
| Input match, RC-CR, CE buffer and selector, state 1 | front q1_selected_db | 2.14 | -1.12 | 4.39 | 5.51 |
| Selector, from buffer base | quad_selector sel_q0_selected_db | 6.10 | 3.07 | 8.36 | 5.29 |
| Balun | back balun_gain_db | -0.57 | -0.67 | -0.54 | 0.13 |
| Differential buffer | back diff_buffer_gain_db | 5.99 | 2.96 | 8.29 | 5.33 |
| Gilbert cell, straight | back gilbert_gain_straight_db | 1.90 | -1.76 | 4.54 | 6.30 |

Every gm stage spreads by 5 to 6 dB from ss_hot to ff_cold, more than the 4.3 dB that the HBT's current gain alone accounts for, because each stage's input capacitance also detunes the tuned node ahead of it. The state 0 path spreads more than state 1, because omega R C moves with the passives and favours the RC arm at ff_cold.

## Element, every state and corner

Transducer gain at 110 GHz from the sparams bench of `signoff run signoff/orastep.toml` as .ci/run ran it on a clean clone of commit ceb170d (schematic, with the differential buffer and Gilbert cell extracted), in dB.

| Corner | State 0 | State 1 | State 2 | State 3 |
|---|---|---|---|---|
| tt | 15.76 | 15.51 | 15.80 | 15.55 |
| ss_cold | 9.28 | 10.55 | 9.31 | 10.58 |
| ss_hot | 1.72 | 3.03 | 2.08 | 3.40 |
| ff_hot | 19.30 | 17.34 | 19.38 | 17.42 |
| ff_cold | 25.60 | 23.61 | 25.65 | 23.66 |

The lowest state at ss_hot sits 3.7 dB above the -2 dB limit of the specification. The spread of 24 dB between ss_hot and ff_cold is what keeps the input compression row out of reach (see the note on input compression).
