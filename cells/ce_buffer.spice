.subckt ce_buffer in out vb gnd
xq out in e gnd npn13G2 Nx=4 ; 4.5 mA, 1.1 mA an emitter near peak ft
xre e gnd gnd rsil w=6u l=3u ; 5 ohm, 22 mV for the mirror and little gain lost
.ends ce_buffer
