# Block gains at tt and ss_hot

Voltage gains at 110 GHz, each block loaded as in its block bench, from `signoff sim signoff/orastep.toml BENCH --corner tt` and `--corner ss_hot` on the schematic (front, back and quad_selector benches, whose switch and cascode fixtures hold 0.78 of vcc). The element's transducer gain comes from the sparams bench at the same corners.

| Block | Bench figure | tt (dB) | ss_hot (dB) | Loss at ss_hot (dB) | Budget tt / ss_hot (dB) |
|---|---|---|---|---|---|
| Input match, RC-CR, CE buffer and selector, state 0 | front q0_selected_db | 2.48 | -2.36 | 4.84 | +2.5 / -0.6 |
| Input match, RC-CR, CE buffer and selector, state 1 | front q1_selected_db | 2.41 | -0.91 | 3.32 | +2.5 / -0.6 |
| Selector, from buffer base | quad_selector sel_q0_selected_db | 6.11 | 3.09 | 3.02 | |
| Balun | back balun_gain_db | -0.33 | -0.55 | 0.22 | -2.5 / -2.7 |
| Differential buffer | back diff_buffer_gain_db | 8.94 | 5.77 | 3.17 | +6 / +3.4 |
| Gilbert cell, either polarity | back gilbert_gain_straight_db | 2.10 | -1.27 | 3.37 | +5 / +2.4 |
| Element, lowest state (transducer) | sparams gain_min_db | 14.46 | 2.03 | 12.43 | +8 / -0.5 |

Every gm stage loses more at ss_hot than the 2.3 dB that the plan allowed (3.2 to 4.8 dB), and the element loses 12.4 dB against a planned 8.5 dB. The typical gain is 6.5 dB above its target, which keeps the lowest state at ss_hot 4 dB clear of the -2 dB limit. It was 11 dB above target in the first element, which overdrove the Gilbert quad at the rated tone (see the note on collector swing), and the differential buffer's gain was cut by 5 dB for that. The I and Q paths of the front end part by 1.45 dB at ss_hot, because omega R C moves with the wcs resistors and capacitors, and that split is most of the element's gain error at the slow corners.
