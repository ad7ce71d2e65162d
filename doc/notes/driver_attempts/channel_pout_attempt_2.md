# channel_pout, attempt 2: a higher collector load on the final stage

## What was changed

On the circuit of attempt 1, the output match's series inductor went from 19.3 to 17.5 pH and its shunt MIM from 25.4 to 18 fF, and the output shunt from 216 to 300 ohm. The final collectors then see about 38 ohm instead of about 30 (the collector-to-output voltage ratio at 110 GHz rose from 0.79 to 0.88 at ff_hot, small-signal). The driver alone stays stable (smallest K 1.79 at ff_cold, four-port sp run).

## Bench and corner

`signoff sim signoff/orastep_tile.toml channel_power --corner ss_hot --samples 0` and `signoff sim signoff/orastep_tile.toml channel_vce --corner ff_hot --samples 0 --at iref_scale=1.15`.

## Figures

pout_rated_dbm at ss_hot: 4.29 dBm before, 5.19 dBm after. vce_max_v at ff_hot with the references 1.15 times: 1.4984 V before (set by the element's differential stage; the driver's final upper device reached 1.447 V), 1.5279 V after, set by the rated tone in state 0, with the driver's final upper devices at 1.519 V in states 1 and 3.

## Why it fell short

The output power rose by 0.9 dB and is still 0.8 dB under the row, and the final stage's swing at 2.625 V, 85 C and 1.15 times the reference now passes the 1.5 V VCE row. The collector load that gives +6 dBm at ss_hot from the current there is about 1.5 times that of attempt 1, and the current at ff_hot with the reference 15% high is about 1.45 times that at ss_hot (the mirror loses more of its reference to base current at the slow, hot corner), so the swing at ff_hot would be far over the VCE row. Not kept.
