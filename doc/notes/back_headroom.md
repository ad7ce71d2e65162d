# Back-end headroom

This note records the design as it stood at commit 84c9291. Sizes and figures given here may have changed since; the netlists in cells/ are current.

The cascode pair in the diff_buffer and the quad in the gilbert have their collectors at vcc through the load inductors and their bases at the switch on level (0.78 x vcc). Their VCE is therefore vcc less the on level plus one VBE, about 0.58 V + 0.81 V at 2.625 V and 85 C. The operating point at ff_hot gives 1.39 V on both, above the 1.3 V DC headroom target of the architecture and below the 1.5 V limit of the specification. The off quad devices share the emitter node and see the same VCE. Neither cell can lower it on its own, since the collector DC is set by the inductors outside the cell.

The on level and vcas were raised to 0.81 x vcc in the element (see the note on switch levels). The element's operating point at 2.625 V and 85 C then gives 1.32 V on the cascode and the quad. The back-end bench's own fixtures still hold 0.78 x vcc.
