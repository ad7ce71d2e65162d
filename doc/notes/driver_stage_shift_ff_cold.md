# Driver: stage currents at the sagging supply, ff_cold (unmet)

## What failed

`signoff sim signoff/orastep_tile.toml channel_supply --corner ff_cold --samples 0` reads stage_shift_max_pct = 5.439% against the 5% of channel_stage_shift, set by the pre-driver's upper device (xdriver.xhalf_p.xs4.xqb); every driver stage shifts by -4.7 to -5.4%. The first cut read 5.167% in the same run (-4.5 to -5.2% over its stages), so the row was unmet before this change too, and is 0.27% further off now. At tt, ss_cold, ss_hot and ff_hot the row is met: 3.153%, 1.947%, 2.415% and 4.783%.

## Cause

The current sinks' collector current depends on their VCE. The sink's VCE is vbl less one VBE, and vbl is a fixed fraction (0.7) of vcc, so when the die supply falls from 2.61 V to 2.30 V at 0 C the sinks go from 0.95 V to 0.71 V VCE while the master, a diode, stays at one VBE. Operating points of the driver alone at ff_cold split the two parts of the sag run: the supply alone moves the sinks by -3.9% (stage 1) to -4.75% (pre-driver), the reference 15% high alone by -0.8 to -0.9%. The stages with the most current per emitter have the largest VBE in their lower device, so their sinks sit lowest and shift most; that is what the larger pre-driver and final stage added. The divider's ratio alone moves the shift by less than 0.2% either way, and it cannot move far, since at ss_cold the lower device and the sink share about 1.43 V and each needs 0.7 V.

## Fix tried, not kept

Each half's divider ended on a diode-connected npn13G2 (Nx=1, placed in the bias cell so that its current, which follows vcc, is not read as a stage's), with 650 and 750 ohm above it: vbl is then one VBE plus about half of what is left of the supply, and a fall of vcc comes half out of the sinks' VCE and half out of the lower devices'. It kept vbl where it was at ss_cold. channel_supply then read stage_shift_max_pct = 4.368% at ff_cold (2.731% tt, 1.833% ss_cold, 2.327% ss_hot, 3.954% ff_hot, 296.7 mW at tt), and driver_sparams read 22.73 dB at ss_hot. But `signoff sim signoff/orastep_tile.toml channel_vce --corner ff_hot --samples 0` read vce_max_v = 1.5026 V at 1.15 times the references (against 1.4984 V without the diode), set by the element's differential stage (xdut.xelement.xdiff_stage.xdiff.xq3) in the enable-low case, and the driver's final upper devices rose from 1.447 to 1.461 V in states 1 and 3. The driver's input match when disabled was the same with and without the diode (S11 -15.6 against -15.8 dB at 105 GHz, ff_hot), so the cause of the element's 4 mV is not known. Not kept, because it trades the VCE row for this one.
