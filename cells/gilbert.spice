.subckt gilbert in_p in_n out_p out_n sw_p sw_n vb vcc gnd

* input dc blocks and base bias
xcin_p in_p base_p cap_cmim w=16u l=16u ; 0.38 pF
xcin_n in_n base_n cap_cmim w=16u l=16u
xrbt_p vcc base_p gnd rppd w=1u l=9.35u ; 2.5 k
xrbb_p base_p gnd gnd rppd w=1u l=38.2u ; 10 k
xrbt_n vcc base_n gnd rppd w=1u l=9.35u
xrbb_n base_n gnd gnd rppd w=1u l=38.2u

* degenerated input pair
xq1 col_p base_p emit_p gnd npn13G2 Nx=4 ; 4.5 mA
xq2 col_n base_n emit_n gnd npn13G2 Nx=4
xre_p emit_p tail gnd rsil w=4u l=1u ; 4 ohm
xre_n emit_n tail gnd rsil w=4u l=1u
xq5 tail vb tail_e gnd npn13G2 Nx=9 ; 9 mA at 1 mA an emitter, as the quad sinks
xrt tail_e gnd gnd rsil w=10u l=22.6u ; 0.15 V at 9 mA
xrsn tail snub gnd rsil w=4u l=10u ; 20 ohm
xcsn snub gnd cap_cmim w=18u l=18u ; 0.5 pF, keeps the common-mode input resistance positive above 10 ghz

* pair loads
xrl_p vcc col_p gnd rsil w=3u l=41.6u ; 100 ohm
xrl_n vcc col_n gnd rsil w=3u l=41.6u

* coupling into the quad
xcc_p col_p quad_a cap_cmim w=18u l=18u ; 0.5 pF
xcc_n col_n quad_b cap_cmim w=18u l=18u

* quad sinks
xq6 quad_a vb sink_a gnd npn13G2 Nx=4 ; 4 mA, so the rated tone does not cut the quad off
xq7 quad_b vb sink_b gnd npn13G2 Nx=4
xrs_a sink_a gnd gnd rsil w=5.33u l=27.3u ; 37.5 ohm, 0.15 V
xrs_b sink_b gnd gnd rsil w=5.33u l=27.3u

* switching quad
xq8 out_p sw_n quad_a gnd npn13G2 Nx=2 ; 4 mA when on
xq9 out_n sw_p quad_a gnd npn13G2 Nx=2
xq10 out_n sw_n quad_b gnd npn13G2 Nx=2
xq11 out_p sw_p quad_b gnd npn13G2 Nx=2
xrsh_p vcc out_p gnd rppd w=1u l=7.42u ; 2 k, keeps the output resistance positive below 6 ghz
xrsh_n vcc out_n gnd rppd w=1u l=7.42u
xcsw_p sw_p gnd cap_cmim w=10u l=10u ; 0.15 pF, 56 ps with the 375 ohm driver
xcsw_n sw_n gnd cap_cmim w=10u l=10u

.ends gilbert
