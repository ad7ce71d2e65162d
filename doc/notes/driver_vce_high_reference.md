# Driver: final stage VCE with the reference 15% high

## What failed

A scratch transient of the first cut alone at ff_hot (2.625 V, 85 C) with -4 dBm differential at 110 GHz, gated as the vce bench gates its tone (0.1 ns rise, 0.03 ns fall), read a largest VCE of 1.499 V at nominal iref_drv, 1.431 V at 0.85 times and 1.550 V at 1.15 times, against 1.5 V. The device is the final stage's upper device, and the largest value comes as the tone rises, before the stage's emitter node has settled (1.41 V in the settled tone at nominal iref_drv). `signoff sim signoff/orastep_tile.toml channel_vce --corner ff_hot --samples 0 --at iref_scale=1.15` on the first cut stopped without a figure: its operating point failed ("timestep too small", singular matrix at the base of the final stage's upper device in xs5b).

## Cause

The final stage was current-limited into its 40 ohm load (50 ohm and its 200 ohm shunt), so its swing follows the reference current. 15% more current takes the collector about 50 mV higher. The upper device's DC VCE is one VBE and the divider's fixed drop (0.80 V at 2.625 V and 85 C). It cannot go lower while its base is fed from below vcc.

## Fix

The final collectors see about 30 ohm through a low-pass match (series inductor and shunt MIM) instead of the 50 ohm feed, and the divider's fixed drop is 10 mV instead of 30 mV (upper devices at 0.77 V DC at ff_hot). `signoff sim signoff/orastep_tile.toml channel_vce --corner ff_hot --samples 0` now reads vce_max_v = 1.4789 V at 0.85 times, 1.468 V at 1 and 1.4984 V at 1.15 times the references. Each of the three is set by the element's differential stage; the driver's final upper devices reach 1.447 V at 1.15 times (states 1 and 3). The margin to 1.5 V is 1.6 mV, and it belongs to the element.

The same run reads vce_dc_max_v = 1.4377 to 1.4644 V against the 1.3 V of channel_vce_dc, set by the element's differential stage (xdut.xelement.xdiff_stage.xdiff.xq1) at every reference scale. Operating points of the driver alone at ff_hot put its DC VCE at 0.75 to 1.03 V enabled and 0.73 to 1.15 V disabled, with the references at 0.85 and 1.15 times. This row is unmet and is not the driver's; its DC level does not depend on the driver, which is behind the channel's DC blocks.

At tt process (2.625 V, 85 C) the same bench reads vce_max_v = 1.4458, 1.4335 and 1.4259 V at 0.85, 1 and 1.15 times the references, set by the element's devices, and vce_dc_max_v = 1.4073 to 1.4407 V, set by the element's differential stage (xq2).
