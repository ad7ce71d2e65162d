# channel_pout, attempt 3: more current in the final stage

## What was changed

On the circuit of attempt 1, each of the final stage's two stacks has a sink of 10 emitters instead of 9 (about 17 mA a half at tt instead of 15), with the signal devices, the match and the interstages unchanged.

## Bench and corner

`signoff sim signoff/orastep_tile.toml channel_power --corner ss_hot --samples 0` and `signoff sim signoff/orastep_tile.toml channel_supply --corner tt --samples 0`.

## Figures

pout_rated_dbm at ss_hot: 4.29 dBm before, 4.54 dBm after; psat_dbm 4.82 dBm before, 5.22 dBm after. supply_mw at tt: 297.1 mW before, 304.0 mW after, against 300 mW.

## Why it fell short

The 11% more current of the final stage gives 0.25 dB at the rated carrier and 0.4 dB of saturated power, since the pre-driver, at the same current, then drives the larger stage less far; and the channel's supply passes 300 mW at tt. Moving current the other way within the budget loses more: a transient of the driver alone at ss_hot with -12.7 dBm differential in (the rated carrier after the element) read 3.62 dBm for the circuit of attempt 1, 3.19 dBm with the pre-driver's sink at 10 and the final stacks' at 10, and 2.12 to 2.68 dBm with two emitters taken from the sinks of stages 1 to 3 and given to the final stage (whose small-signal gain at ss_hot also fell to 19.8 to 20.8 dB). Within 300 mW at tt and 1.5 V of VCE at 2.625 V, 85 C and 1.15 times the reference, no split of the current among these five stages reached +6 dBm at ss_hot. Not kept.

What is left: the gap is about 1.7 dB at ss_hot. The current of every stage at ss_hot is 18 to 20% under tt because the sinks' base currents come out of the one reference; a mirror that supplies them from elsewhere would give ss_hot the current that tt has at no cost at tt, but a follower in the master raises the reference pin by a VBE, and channel_iref_headroom_sag (0.8 V at 2.30 V) reads 1.08 to 1.15 V now. A lower supply budget for the element, or a final stage that is not class A, are the other ways.
