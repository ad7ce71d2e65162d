# channel_pout, attempt 1: denser stages, a stronger pre-driver and a lower final load

## What was changed

From the first cut (five stages, sinks equal to the signal devices, the final stage straight into the 50 ohm feed behind a 200 ohm shunt):

- every stage's sink has more emitters than its signal devices (3 on 2, 4 on 3, 6 on 4, 12 on 8, and 9 on 6 in each of the two final stacks), which raises the current density of the early stages and the current of the pre-driver and the final stage;
- a low-pass match (19.3 pH series inductor with its lead, 25.4 fF shunt MIM) takes the feed down to about 30 ohm at the final collectors, so the final stage gives its power with less swing;
- the interstages were retuned at ss_hot, ff_cold and ff_hot together for gain at ss_hot under stability and match constraints;
- the divider is 10, 680 and 1800 ohm (note on the stack split).

## Bench and corner

`signoff sim signoff/orastep_tile.toml channel_power --corner ss_hot --samples 0`.

## Figures

pout_rated_dbm: -2.48 dBm before, 4.29 dBm after (worst state, state 0); psat_dbm 0.37 dBm before, 4.82 dBm after. The other corners on the circuit after: 7.32 dBm at ss_cold and 8.68 dBm at ff_hot (same bench).

## Why it fell short

At ss_hot the final stage now runs out of its own current: in a transient of the driver alone with the rated drive (-12.7 dBm differential at its input), the final collector swings 0.29 V with its devices far from saturation (0.56 V VCE at the lowest), and its fundamental current is about its 12.6 mA of DC. More output needs more current in the final stage or a higher collector load. The channel's supply is 297.1 mW at tt (channel_supply) against 300 mW, which leaves no room for the first, and the VCE row bounds the second (attempt 2).
