# Element and bias ports against the architecture

The element's enable pin is active low (enable_n), and the logic drives it through the kit's sg13g2_inv_2. The register and its port stay as the architecture gives them (enable high turns the element on). The inversion sits in the kit cell because every npn inverter tried in the bias block ran in hard saturation, which stopped the transient benches (see the note on the bias disable).

The bias block has no vddd pin, since nothing in it runs from the logic supply any more. Its outputs are vb_front (buffer bases through rccr_quadrature), vb_balun (differential buffer bases through the balun centre tap), vb_gilbert (Gilbert tail and quad sinks), vb_switch (switch driver tails) and vcas (cascode base, 0.81 of vcc, not switched by enable).

The ce_buffer keeps its vb pin, with no connection inside. Its base is biased through the shunt inductor of rccr_quadrature, and the element ties vb to the same net as vb_in.

The reference current is 1.125 mA rather than a round number. The bias master is one emitter of the differential buffer's pair, and 1.125 mA is that pair's 9 mA shared by its eight emitters, so the master is an exact copy of a pair device.
