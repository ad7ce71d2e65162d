# Back-end headroom

The cascode pair in the diff_buffer and the quad in the gilbert have their collectors at vcc through the load inductors and their bases at the switch on level (0.78 x vcc). Their VCE is therefore vcc less the on level plus one VBE, about 0.58 V + 0.81 V at 2.625 V and 85 C. The operating point at ff_hot gives 1.39 V on both, above the 1.3 V DC headroom target of the architecture and below the 1.5 V limit of the specification. The off quad devices share the emitter node and see the same VCE. Neither cell can lower it on its own, since the collector DC is set by the inductors outside the cell.

Raising the on level to about vcc - 0.45 V would bring both to about 1.28 V at ff_hot. At ss_cold the input pair under the cascode would then gain the same 0.1 V, which it needs, since it sits at 0.73 V there now. This is still open, because the on level is common to the selector, the quad and vcas.
