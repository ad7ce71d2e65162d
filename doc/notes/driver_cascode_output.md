# Driver: cascode output without damping

## What failed

The first cut of the driver (four cascode stages, loads of 60 pH and nothing across them) read in `signoff sim driver_sparams` at tt a gain of 32.7 dB and S11 of -19.4 dB, but the S-parameters of one half, taken from a four-port sp run of the same deck, showed S22 of +14.3 dB from 105 to 115 GHz and a Rollett factor down to -109 near 95 GHz. Each half was an amplifier with a negative output resistance, not a stable one.

## Cause

A common-base device whose base is bypassed to a capacitor presents a negative resistance at its collector above some tens of GHz. The loads were lumped inductors of Q 15 (about 400 ohm in parallel at 110 GHz) and nothing else damped the collectors.

## Fix

A 200 ohm rppd across every load (r_sh1 to r_sh4 and r_sh_out), as the differential buffer does with its 140 ohm output shunts. S22 of the half came back below 0 dB in the band; the next two notes cover the rest of the loop.
