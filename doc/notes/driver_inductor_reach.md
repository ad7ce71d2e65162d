# Driver bench: inductor not in the run

## What failed

The first `signoff sim signoff/orastep_tile.toml driver_sparams --corner tt --samples 0` stopped with "unknown subckt: ... inductor".

## Cause

The configuration listed the driver in [library] as a leaf block, though its schematic uses the lumped inductor, another listed cell. signoff drops a deck's own copies of the listed cells and puts back only those that the deck reaches from its top level; it does not look inside a listed cell, and the driver was the only user of the inductor in that deck. The channel's benches were not affected, because the element, which is not listed, uses the inductor too.

## Fix

The driver is a level above its leaf, as the element is: signoff/orastep_tile.toml no longer lists it, and each deck includes cells/driver.spice itself. A first workaround, an inductor instance shorted on itself in the deck, was dropped.
