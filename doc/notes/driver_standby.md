# Driver: standby current too large

## What failed

Disabled (enable_n high) at ff_hot, the driver took 21.6 mA (an operating point of the driver alone). The stages ran at a third of their current.

## Cause

The share device that takes iref from the master when disabled was the element's Nx=8 copy with its 16 ohm emitter resistor and an Nx=4 switch. The resistor and the switch's 32 mV left it a much smaller share than its size.

## Fix

Two Nx=10 share devices straight on an Nx=8 switch, with no resistor. Disabled, the driver takes 11.5 mA at 2.625 V and 85 C (tt process) and 11.2 mA at tt: the stages at about a seventh of their current, the two dividers 2.2 mA and the reference 1 mA. The current sinks then read 1.06 V DC at 2.625 V and 85 C against 0.94 V enabled.
