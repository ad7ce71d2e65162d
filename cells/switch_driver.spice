.subckt switch_driver ctrl vddd out_p out_n ibias vcc gnd

* input level shift
* both bases sit at 0.62 vcc plus a quarter of the logic swing, which keeps the tail
* sink above 0.65 V at ss_cold and the pair out of saturation at 2.625 V
xr_in_top vcc in_a gnd rppd w=1u l=12.4u ; 3.2 kohm, weight 0.62 of vcc
xr_in_ctrl ctrl in_a gnd rppd w=1u l=30.8u ; 8 kohm, weight 0.25 of ctrl, a light load on the kit buffer
xc_in_speed ctrl in_a cap_cmim w=3u l=3u ; 14 ff across the 8 kohm, so the base follows the logic edge at once
xr_in_bot in_a gnd gnd rppd w=1u l=59.2u ; 15.4 kohm
xr_ref_top vcc in_r gnd rppd w=1u l=12.4u
xr_ref_vddd vddd in_r gnd rppd w=1u l=61.5u ; 16 kohm, weight 0.125 of vddd, mid-swing
xr_ref_bot in_r gnd gnd rppd w=1u l=30.2u ; 7.84 kohm
xc_ref in_r gnd cap_cmim w=8u l=8u ; quiet reference

* switching pair
xq_in out_n in_a tail gnd npn13G2 Nx=1
xq_ref out_p in_r tail gnd npn13G2 Nx=1
xq_tail tail ibias tail_e gnd npn13G2 Nx=1 ; 0.8 mA, 0.3 V across 375 ohm
xr_tail tail_e gnd gnd rsil w=2u l=20.3u ; 73 ohm

* output levels
* idle level 0.83 vcc from 375 ohm, the pulled side 0.3 V lower
* 0.83 vcc leaves the top device of each stack room for the rated tone at 2.625 V and 85 C
xr_p_top vcc out_p gnd rppd w=2u l=3.34u ; 451 ohm
xr_p_bot out_p gnd gnd rppd w=1u l=8.4u ; 2.2 kohm
xr_n_top vcc out_n gnd rppd w=2u l=3.34u
xr_n_bot out_n gnd gnd rppd w=1u l=8.4u

.ends switch_driver
