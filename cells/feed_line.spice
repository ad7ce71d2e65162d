.subckt feed_line a b gnd_a gnd_b length=1e-3
* topmetal2 microstrip 17.5 um wide over a metal1 ground plane, 49.75 ohm, from layout/feed_line.py.
* r is the skin-effect loss at 110 ghz, and g is zero because the kit's layer table gives no loss tangent.
* ltra, not txl: txl read 6.6 dB and 162 degrees off this line at 110 ghz, in .ac and transient alike
o_line a gnd_a b gnd_b line
* small-signal benches; the transient benches take the same line in sections
* (cells/feed_line_transient.spice)
.model line ltra r=6023.1 l=2.8489e-7 g=0 c=1.1511e-10 len={length}
.ends feed_line
