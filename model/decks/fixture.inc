* supplies through bond and grid, and the reference current, as the element benches
vcc_src vcc_pad 0 {vdd}
lbond_vcc vcc_pad vcc_bond 0.5n
rbond_vcc vcc_bond vcc 0.2
vddd_src vddd_pad 0 {vddd}
lbond_vddd vddd_pad vddd_bond 0.5n
rbond_vddd vddd_bond vddd 0.2
iref vcc iref 1.125m

* decoupling and stage branches, as in the element
xc_vcc vcc vcc_damp cap_cmim w=120u l=120u
xr_vcc_damp vcc_damp 0 0 rsil w=20u l=2u
xc_vddd vddd vddd_damp cap_cmim w=40u l=40u
xr_vddd_damp vddd_damp 0 0 rsil w=10u l=4u
l_grid_front vcc vcc_front 50p
xc_front vcc_front front_damp cap_cmim w=36u l=36u
xr_front_damp front_damp 0 0 rsil w=10u l=4u
l_grid_core vcc vcc_core 50p
xc_core vcc_core core_damp cap_cmim w=36u l=36u
xr_core_damp core_damp 0 0 rsil w=10u l=4u
l_grid_out vcc out_feed 50p
xr_out_feed out_feed vcc_out 0 rsil w=20u l=71u
xc_out vcc_out out_damp cap_cmim w=36u l=36u
xr_out_damp out_damp 0 0 rsil w=10u l=4u

* bias and switch drivers, control held static through the kit cells
xbias iref enable_n vcc 0 vb_front vb_balun vb_gilbert vb_switch vcas bias
c_wire_vb_front vb_front 0 20f
c_wire_vb_balun vb_balun 0 20f
c_wire_vb_gilbert vb_gilbert 0 20f
c_wire_vb_switch vb_switch 0 20f
c_wire_vcas vcas 0 10f
vsel sel_src 0 0
vinv inv_src 0 0
ven en_src 0 {vddd}
xbuf_sel_q sel_q sel_src vddd 0 sg13g2_buf_2
xbuf_invert invert inv_src vddd 0 sg13g2_buf_2
xinv_enable enable_n en_src vddd 0 sg13g2_inv_2
xdriver_sel sel_q vddd sel_p sel_n vb_switch vcc 0 switch_driver
xdriver_invert invert vddd sw_p sw_n vb_switch vcc 0 switch_driver
c_wire_sel_p sel_p 0 10f
c_wire_sel_n sel_n 0 10f
c_wire_sw_p sw_p 0 10f
c_wire_sw_n sw_n 0 10f
.nodeset v(iref)=1.8 v(xbias.master_c)=1.25 v(xbias.bline)=1.08
+ v(xbias.tap_gilbert)=1.03 v(xbias.tap_front)=0.91 v(vcas)=2.0

* the element's stages past the selector, with their loads and wires
.subckt balun_network sel_out bal_p bal_n vb_balun vcc_front gnd lp=35.5p
c_wire_sel_out sel_out gnd 4f
xbalun sel_out balun_ret bal_p bal_n vb_balun balun lp={lp}
xr_balun_damp sel_out balun_ret gnd rppd w=2u l=1.97u
l_wire_ret vcc_front ret_feed 10p
xr_ret ret_feed balun_ret gnd rsil w=10u l=42u
xc_ret balun_ret gnd cap_cmim w=26u l=26u
.ends balun_network

.subckt diff_stage in_p in_n out_p out_n vcas vcc_core gnd l_diff=35.5p
c_wire_bal_p in_p gnd 4f
c_wire_bal_n in_n gnd 4f
xdiff in_p in_n out_p out_n vcas vcc_core gnd diff_buffer
xl_diff_p vcc_core out_p inductor l={l_diff}
xl_diff_n vcc_core out_n inductor l={l_diff}
c_wire_diff_p out_p gnd 3f
c_wire_diff_n out_n gnd 3f
.ends diff_stage

.subckt gilbert_stage in_p in_n out_p out_n sw_p sw_n vb vcc_core vcc_out gnd l_gilbert=235p
xgilbert in_p in_n gil_p gil_n sw_p sw_n vb vcc_core gnd gilbert
xl_gilbert_p vcc_out gil_p inductor l={l_gilbert}
xl_gilbert_n vcc_out gil_n inductor l={l_gilbert}
l_wire_out_p gil_p out_p 50p
l_wire_out_n gil_n out_n 50p
c_wire_out_p out_p gnd 10f
c_wire_out_n out_n gnd 10f
.ends gilbert_stage

* the driver input behind its dc blocks
.subckt driver_load out_p out_n load_p load_n gnd
xc_load_p out_p load_p cap_cmim w=40u l=40u
xc_load_n out_n load_n cap_cmim w=40u l=40u
rload_p load_p gnd 50
rload_n load_n gnd 50
.ends driver_load
