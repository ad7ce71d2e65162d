# channel_stage_shift, attempt 2: the diode-ended divider with another supply network

## What was changed

On the circuit of attempt 1, one change at a time to the driver's supply network, to find what lifts the element's cascode in the channel: each stage's decoupling 2.65 pF instead of 1.35 pF; 0.66 pF instead; each stage's feed resistor 4 ohm instead of 2; the pad decoupling's damping 3 ohm instead of 1. And, without the diode, the stages' decoupling at 2.65 pF alone.

## Bench and corner

`signoff sim signoff/orastep_tile.toml channel_vce --corner ff_hot --samples 0 --at iref_scale=1.15` (the stage shift at ff_cold does not depend on these parts: 4.368% for attempt 1).

## Figures

vce_max_v at ff_hot with the references 1.15 times, against 1.5018 V for attempt 1: 1.5358 V with 2.65 pF, 1.5021 V with 0.66 pF, 1.5005 V with 4 ohm feeds, 1.5017 V with the pad's damping at 3 ohm; 1.5178 V with 2.65 pF and no diode (1.4977 V without either). Each is set by the element's differential buffer's cascode.

## Why it fell short

None brings the element's cascode under 1.5 V with the diode-ended divider, and the larger decoupling makes it worse, so the coupling is not a simple supply ripple. The cause in the element's cascode is not found; the stage shift stays unmet at ff_cold (5.44%) with the channel's VCE row met by 2.3 mV.
