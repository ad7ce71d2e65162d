.subckt feed_line a b gnd_a gnd_b length=1e-3
* the feed line of cells/feed_line.spice for transient benches, as twenty sections of the same
* per-metre r, l and c. ngspice's ltra holds a transient's steps under the line's 5.7 ps delay
* with a convolution over the whole history, and without that limit it stops on a breakpoint in
* the past; txl reads the line wrongly. at 110 ghz the sections read 0.003 dB and 0.37 degrees
* from ltra between 50 ohm ends, and the four lines alike
x1 a n1 gnd_a feed_section length={length/20}
x2 n1 n2 gnd_a feed_section length={length/20}
x3 n2 n3 gnd_a feed_section length={length/20}
x4 n3 n4 gnd_a feed_section length={length/20}
x5 n4 n5 gnd_a feed_section length={length/20}
x6 n5 n6 gnd_a feed_section length={length/20}
x7 n6 n7 gnd_a feed_section length={length/20}
x8 n7 n8 gnd_a feed_section length={length/20}
x9 n8 n9 gnd_a feed_section length={length/20}
x10 n9 n10 gnd_a feed_section length={length/20}
x11 n10 n11 gnd_b feed_section length={length/20}
x12 n11 n12 gnd_b feed_section length={length/20}
x13 n12 n13 gnd_b feed_section length={length/20}
x14 n13 n14 gnd_b feed_section length={length/20}
x15 n14 n15 gnd_b feed_section length={length/20}
x16 n15 n16 gnd_b feed_section length={length/20}
x17 n16 n17 gnd_b feed_section length={length/20}
x18 n17 n18 gnd_b feed_section length={length/20}
x19 n18 n19 gnd_b feed_section length={length/20}
x20 n19 b gnd_b feed_section length={length/20}
.ends feed_line

.subckt feed_section a b gnd length=50e-6
* r l c per metre as in the ltra model card, g zero
c_a a gnd {0.5*1.1511e-10*length}
l_s a mid {2.8489e-7*length}
r_s mid b {6023.1*length}
c_b b gnd {0.5*1.1511e-10*length}
.ends feed_section
