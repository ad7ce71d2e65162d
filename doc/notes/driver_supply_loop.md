# Driver: loop through a shared stage supply

## What failed

With the collector shunts and the larger emitter bypass, the half's S22 still rose above 0 dB from 48 to 76 GHz (+3.6 dB at 64 GHz) and the Rollett factor was -18 at 61 GHz (four-port sp run of the driver alone at tt).

## Cause

All the loads of a half returned to one supply node, 2 pF damped by 3 ohm behind 50 pH of grid. Its few ohms near 60 GHz are common to the output stage and the first stages, so the output current fed back into the first stages' collectors, a loop with the chain's 25 dB and more around it.

## Fix

Each stage has its own supply branch (driver_feed: 20 pH of wire, 2 ohm of rsil and 1.35 pF of MIM). The 2 ohm drops 30 mV at the final stage's 14 mA, which is too little to matter when the current stops. After the fix and a retune, each half, the differential mode and the common mode have K > 1 and |delta| < 1 from 1 to 200 GHz at all five corners; the smallest K is 1.40, common mode at 1 GHz, ff_cold.
