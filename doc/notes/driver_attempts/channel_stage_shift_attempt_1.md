# channel_stage_shift, attempt 1: a divider that ends on a diode

## What was changed

Each half's divider ended on a diode-connected npn13G2 (Nx=1, in the bias cell) with 650 and 750 ohm above it, in place of 680 ohm and 1.8 kohm to ground, so that vbl is one VBE and about half of what is left of the supply, and a fall of vcc comes half out of the sinks' VCE and half out of the lower devices' (from 0.7 of it all out of the sinks' before).

## Bench and corner

`signoff sim signoff/orastep_tile.toml channel_supply --corner ff_cold --samples 0` and `signoff sim signoff/orastep_tile.toml channel_vce --corner ff_hot --samples 0 --at iref_scale=1.15`, on the driver with the floorplan's leads.

## Figures

stage_shift_max_pct at ff_cold: 5.439% before, 4.368% after; driver_vce_min_v at ff_cold 0.800 V. vce_max_v at ff_hot with the references 1.15 times: 1.4977 V before (the CI run of commit 717154a), 1.5018 V after, set by the element's differential buffer's cascode (xdut.xelement.xdiff_stage.xdiff.xq3) in the enable-low case; its state-0 peak is 1.468 V in the element's own vce bench and about 1.49 V in the channel.

## Why it fell short

The stage shift is met, and the channel's VCE row is missed by 1.8 mV instead. The element's cascode sees the driver through the Gilbert cell: its peak in the channel is about 21 mV over its peak in the element's bench, and moves by a few millivolts with the driver's bias. Not kept.
