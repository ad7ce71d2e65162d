.subckt diff_buffer in_p in_n out_p out_n vcas vcc gnd

* degenerated input pair
xq1 col_p in_p emit_p gnd npn13G2 Nx=4 ; 4.5 mA, 1.1 mA an emitter
xq2 col_n in_n emit_n gnd npn13G2 Nx=4
xre_p emit_p tail gnd rsil w=4u l=3.6u ; 8.5 ohm, sets the gain against the spread of ft
xre_n emit_n tail gnd rsil w=4u l=3.6u
xrt tail gnd gnd rsil w=10u l=30u ; 22 ohm, 0.2 V at 9 mA, common mode only

* cascode
xq3 out_p vcas col_p gnd npn13G2 Nx=4
xq4 out_n vcas col_n gnd npn13G2 Nx=4
xcb vcas gnd cap_cmim w=16u l=16u ; base bypass, 0.4 pF

* output shunts
xrsh_p vcc out_p gnd rppd w=4u l=1.9u ; 140 ohm, sets the gain and damps the cascode's negative output conductance near 70 ghz
xrsh_n vcc out_n gnd rppd w=4u l=1.9u
.ends diff_buffer
