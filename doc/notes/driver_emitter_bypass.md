# Driver: emitter bypass too small

## What failed

With the collector shunts in place, the half's gain peaked at 35 dB at 37.5 GHz, far below the band, and the Rollett factor fell to -23 at 34 GHz (four-port sp run of the driver alone at tt).

## Cause

Each stage's lower device has its emitter on a node held by a current sink and bypassed by a MIM. A capacitive emitter impedance appears at the base as a negative resistance of about -gm / (w^2 C_pi C_e): with 1.35 pF, a 7 mA stage, near 35 GHz, that is about -40 ohm, and the series MIM and shunt inductor of the interstage make an inductive source for it there.

## Fix

The bypass is 5.4 pF (cap_cmim 60 x 60 um) in every stage, which moves the negative resistance to a quarter and below what the base network damps. The 37.5 GHz peak went away in the same run.
