# Driver: gain and output power at ss_hot

## What failed

`signoff sim signoff/orastep_tile.toml driver_sparams --samples 0` on the first five-stage driver read a gain of 12.9 dB at ss_hot against the specification's 20 dB or more (32.9 dB at tt, 25.2 dB at ss_cold, 37.0 dB at ff_hot, 46.0 dB at ff_cold). A first cut with four stages read 13.8 to 15.6 dB across 105 to 115 GHz at ss_hot.

`signoff sim signoff/orastep_tile.toml channel_power --corner ss_hot --samples 0` on that driver read pout_rated_dbm = -2.48 dBm and psat_dbm = 0.37 dBm, against the specification's +6 dBm.

## Cause

The kit's device loses about 4 dB of available gain from tt to ss_hot at 110 GHz (7.2 to 8.5 dB against 10.7 to 12 dB at 1 to 1.5 mA an emitter, from S-parameters of one Nx=4 device), and the mirror runs the stages about 18% lower at ss_hot (0.72 against 0.87 mA an emitter): the sinks' base currents come out of the one reference current, and the slow, hot device has the least current gain. The stages ran at one master's current an emitter, low on the device's gain curve at 110 GHz.

One step of sink emitters at a time, on the first cut's interstages (driver_sparams at ss_hot): two more in stage 1 gave 2.2 dB, three more in stage 2 gave 2.0 dB, four more in stage 3 gave 1.95 dB, four more in stage 4 gave 0.6 dB. Current density in the small early stages buys gain for little supply; in the pre-driver it does not.

## Fix

Each stage's sink is a copy of the master with its own emitter count (ns) larger than its signal devices' (nx): 3 on 2, 4 on 3, 6 on 4, 12 on 8, and 9 on 6 in each of the final stage's two stacks. The interstages were retuned at ss_hot, ff_cold and ff_hot together (see the note on stability at ff_cold). driver_sparams reads gain_db = 22.55 dB at ss_hot (42.84 tt, 34.55 ss_cold, 47.09 ff_hot, 54.62 ff_cold), and input S11 of -17.9 to -21.0 dB. The channel's supply reads 297.1 mW at tt (channel_supply), against 300 mW.

The output power at ss_hot rose to 4.29 dBm (channel_power, ss_hot), and is still under the +6 dBm row: see the note on the pre-driver's current and the records in driver_attempts.

These figures are of the driver with 30 um leads. With the floorplan's 8.5 um leads and the loads retuned, driver_sparams reads 21.6 dB at ss_hot and channel_power 3.5 dBm there: see the note on the driver's leads from the floorplan.
