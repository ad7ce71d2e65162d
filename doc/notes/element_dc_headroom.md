# The element's DC headroom when disabled

## What was found

The channel's vce bench reads every HBT's DC collector-emitter voltage over the windows with no tone (in reset, enabled in state 0, and disabled after the enable-low write). Its first run with the driver (`signoff sim signoff/orastep_tile.toml channel_vce --corner tt`, 2.625 V and 85 C) gave 1.44 V DC at 0.85 times the references, 1.42 V at nominal and 1.41 V at 1.15 times, against the 1.3 V DC of the plan's budget for the channel. Every device over 1.3 V DC is the element's: the CE buffers (1.43 V), the differential buffer's input pair (1.43 V) and its cascode (1.35 V), and the Gilbert cell's quad (1.37 V), all with the element disabled or in reset. The driver's own devices stay under 1.3 V DC there.

## Cause

The plan's section on budgets asks every HBT of the element, on or off, enabled or not, to keep 1.3 V DC or less at 2.625 V and 85 C. The element's locked vce row holds only the 1.5 V peak, which it meets (1.434 V at tt in the same bench). With enable low the element's mirror currents stop, and the CE buffers' collectors return to their supply while their emitters fall to ground.

## What is done

Nothing in the element: its netlist changes only by the repairs that the plan lists. The channel's row channel_vce_dc holds the whole channel to the 1.3 V DC budget and stays pending with this cause; the row driver_vce_dc holds the driver's own devices to the same budget.
