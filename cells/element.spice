.subckt element rf_in out_p out_n sel_q invert enable_n iref vcc vddd gnd
+ l_diff=15.5p l_gilbert=211.6p
xgrid vcc vddd vcc_front vcc_core vcc_out gnd element_grid
xbias iref enable_n sel_q invert vcc vddd vb_front vb_balun vb_gilbert vcas sel_p sel_n sw_p sw_n gnd
+ element_bias
xsplit rf_in quad_i quad_q vb_front gnd element_split
xsteer quad_i quad_q sel_out vb_front vcc_front sel_p sel_n gnd element_steer
xbalun_net sel_out bal_p bal_n vb_balun vcc_front gnd balun_network
xdiff_stage bal_p bal_n diff_p diff_n vcas vcc_core gnd diff_stage l_diff={l_diff}
xgilbert_stage diff_p diff_n out_p out_n sw_p sw_n vb_gilbert vcc_core vcc_out gnd gilbert_stage
+ l_gilbert={l_gilbert}
.ends element

* the element's parts, each instantiated once above and by the model's block decks

.subckt element_grid vcc vddd vcc_front vcc_core vcc_out gnd

* supply decoupling
* 22 pF of mim on the pad node, damped so the bond inductance cannot ring with it
xc_vcc vcc vcc_damp cap_cmim w=120u l=120u ; 21.6 pF
xr_vcc_damp vcc_damp gnd gnd rsil w=20u l=2u ; 1 ohm
xc_vddd vddd vddd_damp cap_cmim w=40u l=40u ; 2.4 pF
xr_vddd_damp vddd_damp gnd gnd rsil w=10u l=4u ; 3 ohm

* stage supply branches, 100 um of grid each, with their own decoupling
l_grid_front vcc vcc_front 50p
xc_front vcc_front front_damp cap_cmim w=36u l=36u ; 2 pF
xr_front_damp front_damp gnd gnd rsil w=10u l=4u
l_grid_core vcc vcc_core 50p
xc_core vcc_core core_damp cap_cmim w=36u l=36u
xr_core_damp core_damp gnd gnd rsil w=10u l=4u
* the output branch feeds the quad through 25 ohm, which takes 0.2 V of DC off the quad so
* that its off devices stay under 1.5 V with the rated tone in the crossed state
l_grid_out vcc out_feed 50p
xr_out_feed out_feed vcc_out gnd rsil w=20u l=71u ; 25 ohm at 8 mA
xc_out vcc_out out_damp cap_cmim w=36u l=36u
xr_out_damp out_damp gnd gnd rsil w=10u l=4u
.ends element_grid

.subckt element_bias iref enable_n sel_q invert vcc vddd vb_front vb_balun vb_gilbert vcas
+ sel_p sel_n sw_p sw_n gnd

* bias
xref iref enable_n vcc gnd vb_front vb_balun vb_gilbert vb_switch vcas bias
c_wire_vb_front vb_front gnd 20f ; wire, 200 um
c_wire_vb_balun vb_balun gnd 20f
c_wire_vb_gilbert vb_gilbert gnd 20f
c_wire_vb_switch vb_switch gnd 20f
c_wire_vcas vcas gnd 10f

* switch drivers
xdriver_sel sel_q vddd sel_p sel_n vb_switch vcc gnd switch_driver
xdriver_invert invert vddd sw_p sw_n vb_switch vcc gnd switch_driver
c_wire_sel_p sel_p gnd 10f ; wire, 100 um
c_wire_sel_n sel_n gnd 10f
c_wire_sw_p sw_p gnd 10f
c_wire_sw_n sw_n gnd 10f
.ends element_bias

.subckt element_split rf_in quad_i quad_q vb_front gnd

* input line, 80 um from the pad
l_wire_in rf_in rf_line 40p
c_wire_in rf_line gnd 8f

xquadrature rf_line quad_i quad_q vb_front gnd rccr_quadrature
.ends element_split

.subckt element_steer quad_i quad_q sel_out vb_front vcc_front sel_p sel_n gnd

* buffers
xbuffer_i quad_i col_i vb_front gnd ce_buffer
xbuffer_q quad_q col_q vb_front gnd ce_buffer
c_wire_col_i col_i gnd 2f
c_wire_col_q col_q gnd 2f

* selector
* the dump current returns through its own resistor and decoupling, away from the balun;
* both collector feeds drop 0.13 V, so the selector keeps room for the rated tone
xselector col_i col_q sel_out dump sel_p sel_n gnd quad_selector
xr_dump vcc_front dump gnd rsil w=10u l=42u ; 30 ohm at 4.5 mA
xc_dump dump gnd cap_cmim w=26u l=26u ; 1 pF
.ends element_steer

.subckt balun_network sel_out bal_p bal_n vb_balun vcc_front gnd lp=35p
c_wire_sel_out sel_out gnd 4f ; wire, 40 um
xbalun sel_out balun_ret bal_p bal_n vb_balun balun lp={lp} ; primary on 110 ghz with the selector's collectors
xr_balun_damp sel_out balun_ret gnd rppd w=2u l=4u ; 550 ohm, lowers the primary's q so the band holds over the corners
l_wire_ret vcc_front ret_feed 10p
xr_ret ret_feed balun_ret gnd rsil w=10u l=42u ; 30 ohm at 4.5 mA
xc_ret balun_ret gnd cap_cmim w=26u l=26u
.ends balun_network

.subckt diff_stage in_p in_n out_p out_n vcas vcc_core gnd l_diff=15.5p
c_wire_bal_p in_p gnd 4f
c_wire_bal_n in_n gnd 4f
xdiff in_p in_n out_p out_n vcas vcc_core gnd diff_buffer
c_wire_diff_p out_p gnd 0.12f ; drawn route, 1.22 um
c_wire_diff_n out_n gnd 0.12f

* loads beside the cells, 31 pH each with their leads
* each lead's capacitance is put on the cell's output, the worse end for bandwidth
xl_diff_p vcc_core load_p inductor l={l_diff}
xl_diff_n vcc_core load_n inductor l={l_diff}
l_lead_diff_p out_p load_p 15.5p ; lead, 30.95 um
l_lead_diff_n out_n load_n 15.5p
c_lead_diff_p out_p gnd 3.1f
c_lead_diff_n out_n gnd 3.1f
.ends diff_stage

.subckt gilbert_stage in_p in_n out_p out_n sw_p sw_n vb vcc_core vcc_out gnd l_gilbert=211.6p
xgilbert in_p in_n gil_p gil_n sw_p sw_n vb vcc_core gnd gilbert

* loads beside the gilbert cell, 235 pH each with their leads
xl_gilbert_p vcc_out load_p inductor l={l_gilbert}
xl_gilbert_n vcc_out load_n inductor l={l_gilbert}
l_lead_gilbert_p gil_p load_p 23.4p ; lead, 46.7 um
l_lead_gilbert_n gil_n load_n 23.4p
c_lead_gilbert_p gil_p gnd 4.7f
c_lead_gilbert_n gil_n gnd 4.7f

* output lines, 100 um to the pads
l_wire_out_p gil_p out_p 50p
l_wire_out_n gil_n out_n 50p
c_wire_out_p out_p gnd 10f
c_wire_out_n out_n gnd 10f
.ends gilbert_stage
