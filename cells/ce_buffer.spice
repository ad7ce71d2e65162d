.subckt ce_buffer in out vb gnd
* four unit devices, so each buffer averages four mismatch draws; one nx=4 device
* takes a single draw, and the tuned base node turns it into the quadrature's phase error
xq1 out in e gnd npn13G2 Nx=1 ; 1.1 mA each, near peak ft
xq2 out in e gnd npn13G2 Nx=1
xq3 out in e gnd npn13G2 Nx=1
xq4 out in e gnd npn13G2 Nx=1
xre e gnd gnd rsil w=6u l=3u ; 5 ohm, 22 mV for the mirror and little gain lost
.ends ce_buffer
