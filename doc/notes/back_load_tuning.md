# Back-end load inductors

This note records the design as it stood at commit 52134e5. Sizes and figures given here may have changed since; the netlists in cells/ are current.

The first inductor values (150 pH on the diff_buffer outputs and 100 pH primary with 40 pH secondary halves in the balun) put every resonance below 80 GHz, so the chain transimpedance fell by 4 dB from 105 to 115 GHz and read only 46 dB ohm at 110 GHz. The gilbert input is a low impedance (its base capacitance at 4.5 mA is near 80 fF), so the diff_buffer output node is set mostly by that input and the load inductor had to drop to 50 pH. The balun moved to 80 pH primary and 25 pH secondary halves, which raises the impedance at the primary to about 100 ohm and the transimpedance to 56 dB ohm at tt. The gilbert output keeps 150 pH, which resonates its collector and wire capacitance near 110 GHz.
