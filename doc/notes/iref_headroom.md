# Reference input headroom

This note records the design as it stood at commit db4332e. Sizes and figures given here may have changed since; the netlists in cells/ are current.

The reference current enters the bias master's collector directly. The beta helper that drives bline takes its base from helper_base, which is fed from vcc through a 19.3 kohm rppd and sits one diode drop above the iref pin through a diode-connected npn13G2 (xq_shift) from helper_base down to the pin. The helper's VBE cancels the diode's, so the pin sits 0.11 to 0.21 V above bline when enabled and leaves a source tied to vcc about 1 V.

## Cause

The pin used to drive the helper's base directly, with the master's collector 500 ohm below it. The pin then sat one VBE above bline, 2.105 V at ss_cold, which left a source tied to vcc 0.26 V at the nominal 1.125 mA and 0.20 V at 1.15 times that. The master also had 1.33 V across it at ff_cold with the current 15 % low.

## Fix

The diode's feed, less the helper's base current, joins iref in the master. It is 12.6 uA at ss_cold, 24.6 uA at tt and 40.7 uA at ff_hot, because it follows vcc and the rppd corner. Two resistors were resized so that the stage currents stay where they were:

| Resistor | Before | After | Reason |
|---|---|---|---|
| xr_master, rsil w=1.25u | l=37.6u | l=36.3u (207 ohm) | the master carries the feed as well as iref |
| xr_share, rsil w=10u | l=30u | l=22u (16 ohm) | the share device takes the feed in standby |

The 500 ohm collector resistor is gone, because the master now has 0.78 to 1.12 V across it. A 0.15 pF cap_cmim across the diode keeps the loop damped. With the bare diode, its 3 kohm at 10 uA and the helper's input made bline ring for 1.3 ns after a 10 % step of iref in 20 ps at ss_hot. With the cap the overshoot is 17 mV against 37 mV for the previous cell, and bline is within 2 mV of its final value after 0.53 ns (0.66 ns before).

The feed sets a trade between the stage currents and the highest reference current. Every rise of the feed moves the stage currents by about 0.09 % per microamp, so the spread of the feed over the corners is what moves them. The helper's base current must still come through the rppd when iref is high, so a smaller feed lowers the current at which the bias collapses at ss_hot:

| Feed rppd, w=1u | Feed at tt | Spread of the stage current change over the corners | Collapse at ss_hot |
|---|---|---|---|
| l=128u | 14 uA | 2.2 % | 1.15 times iref |
| l=85u | 22 uA | 2.8 % | 1.24 times iref |
| l=75u | 25 uA | 3.0 % | 1.28 times iref |
| l=60u | 30 uA | 3.5 % | 1.30 times iref |

A common-emitter stage from the pin that pulls helper_base down, which would keep the feed out of the master, gives positive feedback around the loop and would need a differential stage instead.

## Results

The runs were made on the tree of commit e4248ac with this bias cell, with the differential buffer and the Gilbert cell extracted. Operating points come from a copy of the power bench with `op` in place of its transient and enable_n driven low or high, run at every corner through `signoff sim`. The same deck with the previous bias cell gives the before figures, and the step response above comes from a transient of that deck.

Stage currents at the nominal iref, enabled, before and after (mA):

| Stage | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| CE buffer, each | 4.555, 4.558 | 4.348, 4.304 | 4.058, 4.012 | 4.748, 4.814 | 4.823, 4.905 |
| Differential pair, each side | 4.568, 4.570 | 4.558, 4.508 | 4.572, 4.513 | 4.584, 4.648 | 4.563, 4.638 |
| Gilbert pair, each side | 4.546, 4.549 | 4.477, 4.430 | 4.367, 4.313 | 4.611, 4.674 | 4.638, 4.714 |
| Gilbert tail | 9.108, 9.113 | 8.976, 8.880 | 8.772, 8.662 | 9.233, 9.359 | 9.283, 9.434 |
| Gilbert sink, each | 4.054, 4.056 | 3.993, 3.950 | 3.904, 3.855 | 4.113, 4.169 | 4.134, 4.201 |
| Quad, total | 8.091, 8.095 | 7.960, 7.876 | 7.765, 7.669 | 8.212, 8.325 | 8.259, 8.394 |
| Largest change | +0.1 % | -1.1 % | -1.3 % | +1.4 % | +1.7 % |

With enable_n high every stage stays at its standby current within 1.3 % (0.90 mA a CE buffer at tt against 0.91 mA before). The bias devices' largest VCE at any corner, enabled or disabled and from 0.85 to 1.15 times iref, is 1.17 V (the helper, disabled at ff_hot), against 1.33 V before. At ff_hot and ss_hot the master has 0.79 to 1.07 V across it and the shift diode 0.66 to 0.71 V. The element's largest DC VCE, 1.42 V on a CE buffer disabled at ff_hot, is the same as before.

Pin voltage and the room left to the source (vcc minus the pin, on the die side of the bond wire), enabled:

| Corner | 0.85 times iref | 1 times iref | 1.15 times iref |
|---|---|---|---|
| tt | 1.210 V, 1.282 V | 1.267 V, 1.224 V | 1.323 V, 1.167 V |
| ss_cold | 1.270 V, 1.097 V | 1.335 V, 1.032 V | 1.402 V, 0.963 V |
| ss_hot | 1.304 V, 1.064 V | 1.387 V, 0.980 V | 1.477 V, 0.888 V |
| ff_hot | 1.151 V, 1.465 V | 1.207 V, 1.409 V | 1.261 V, 1.354 V |
| ff_cold | 1.147 V, 1.470 V | 1.191 V, 1.425 V | 1.234 V, 1.380 V |

Gain and phase at 110 GHz, from `signoff sim signoff/orastep.toml sparams --corner CORNER --at iref_scale=0.85,1,1.15 --samples 0`:

| Corner | gain_min_db at 0.85, 1, 1.15 | phase_rms_deg at 0.85, 1, 1.15 |
|---|---|---|
| tt | 14.48, 16.07, 17.26 | 1.05, 1.13, 1.16 |
| ss_cold | 8.03, 9.36, 10.27 | 1.06, 1.07, 1.05 |
| ss_hot | 0.15, 1.67, 2.44 | 0.19, 0.45, 0.64 |
| ff_hot | 16.44, 18.40, 19.90 | 0.62, 0.89, 1.04 |
| ff_cold | 23.16, 24.86, 26.19 | 1.03, 1.12, 1.19 |

The power bench (`signoff sim signoff/orastep.toml power --corner tt`) reads 110.63 mW, against 110.52 mW with the previous cell. The vce bench at ff_hot (`signoff sim signoff/orastep.toml vce --corner ff_hot`) reads 1.463 V on the differential buffer's cascode, against 1.460 V for the previous cell on the same tree.

## Reference current range

A DC sweep of iref on the operating-point copy gives the range over which every main stage current stays within 5 % of its nominal value scaled by iref:

| Corner | Lowest | Highest |
|---|---|---|
| tt | 0.57 times | above 1.78 times |
| ss_cold | 0.52 times | 1.32 times |
| ss_hot | 0.64 times | 1.28 times |
| ff_hot | 0.63 times | above 1.78 times |
| ff_cold | 0.60 times | above 1.78 times |

The low end is set by the feed, which is a fixed offset on iref. At ss_hot and ss_cold the high end is where the feed no longer carries the helper's base current, the diode turns off and the pin runs up to vcc. The datasheet figures follow from ss_hot with a margin at the top: iref from 0.73 mA to 1.41 mA (0.65 to 1.25 times nominal), with a source that keeps its current down to 0.8 V between vcc and the pin, the room left at ss_hot and 1.25 times nominal.
