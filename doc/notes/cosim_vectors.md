# Co-simulation vectors

## Library name

ngspice's vlnggen script names the shared library after the first source whose name ends in .v. With .sv sources it found none and wrote a hidden file called .so. The Makefile links the sources under .v names in build/cosim, so the library is element_control_cosim.so.

## Bit order

d_cosim gives its first digital node to the most significant bit of the Verilog input vector, and the first bit of the output list comes from the most significant bit of the output vector. The first wrapper used the least significant bit for the clock, so the logic never saw a clock and its outputs stayed low in the first test deck. The wrapper now assigns the vectors by concatenation in the order that the decks list their nodes, clock first.
