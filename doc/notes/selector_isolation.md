# Selector isolation and stability

This note records the design as it stood at commit 52134e5. Sizes and figures given here may have changed since; the netlists in cells/ are current.

## Shared base lines

A plain 150 fF cap_cmim on each select line gave a leak of -30.4 dB against -1.5 dB selected at tt, about 29 dB, which is at the aim before any corner. The on dump device shares its base line with the on output device, and its base current at 110 GHz is about a third of its collector current. Across the bypass reactance this moves the output device's base, which modulates the selected current with the dumped signal. A 15 pF bypass, too large for the 60 ps settling limit, took the leak to -41 dB and confirmed the path.

The fix is a series-resonant trap on each line, 120 fF with 17 pH, which is nearly a short from 105 to 115 GHz while keeping a time constant of 36 ps with the 300 ohm driver.

## Trap above the band

The trap is inductive above resonance, and an inductive base makes a common-base stage show negative resistance. At ff_cold in state 1, Rollett K of the front end fell to 0.04 near 200 GHz. A 65 ohm rsil across each trap inductor damps it. K is now above 6 at every corner, and the isolation is 33.6 dB or more from 105 to 115 GHz at every corner.
