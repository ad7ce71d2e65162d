.subckt quad_selector in_i in_q out dump sel_p sel_n gnd
xq_out_i out sel_n in_i gnd npn13G2 Nx=4
xq_dump_i dump sel_p in_i gnd npn13G2 Nx=4
xq_out_q out sel_p in_q gnd npn13G2 Nx=4
xq_dump_q dump sel_n in_q gnd npn13G2 Nx=4

* base traps
* each select line is shorted at 110 ghz by a series-resonant trap, because the on dump device
* sharing the line would otherwise write its base current onto the on output device (about 29 db isolation
* with a plain 150 ff bypass). the rsil across the inductor keeps the trap lossy above the band for stability.
xc_sel_p sel_p trap_p cap_cmim w=9u l=9u ; 120 ff, 45 ps with the 375 ohm driver
xl_sel_p trap_p gnd inductor l=17p
xr_sel_p trap_p gnd gnd rsil w=1u l=8u ; 65 ohm
xc_sel_n sel_n trap_n cap_cmim w=9u l=9u
xl_sel_n trap_n gnd inductor l=17p
xr_sel_n trap_n gnd gnd rsil w=1u l=8u
.ends quad_selector
