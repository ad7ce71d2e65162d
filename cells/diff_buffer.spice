.subckt diff_buffer in_p in_n out_p out_n vcas vcc gnd

* input pair
xq1 col_p in_p tail gnd npn13G2 Nx=4 ; 4.5 mA, 1.1 mA an emitter
xq2 col_n in_n tail gnd npn13G2 Nx=4
xrt tail gnd gnd rsil w=10u l=30u ; 22 ohm, 0.2 V at 9 mA, common mode only

* cascode
xq3 out_p vcas col_p gnd npn13G2 Nx=4
xq4 out_n vcas col_n gnd npn13G2 Nx=4
xcb vcas gnd cap_cmim w=16u l=16u ; base bypass, 0.4 pF

* output shunts
xrsh_p vcc out_p gnd rppd w=4u l=1.25u ; 100 ohm, sets the gain and damps the cascode's negative output conductance near 70 ghz
xrsh_n vcc out_n gnd rppd w=4u l=1.25u

* wire
cw1 in_p gnd 3f ; wire
cw2 in_n gnd 3f ; wire
cw3 col_p gnd 1f ; wire
cw4 col_n gnd 1f ; wire
cw5 out_p gnd 3f ; wire
cw6 out_n gnd 3f ; wire
cw7 tail gnd 2f ; wire
.ends diff_buffer
