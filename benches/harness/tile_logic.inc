* tile control through d_cosim, bridges at 1 ps and 0.45/0.55 of vddd, 50 ps edges out
* the bench drives clk rst_n strobe addr3..addr0 data2..data0 broadcast update and straps tile_id1 tile_id0
abridge_tile_in [clk rst_n strobe addr3 addr2 addr1 addr0 data2 data1 data0 tile_id1 tile_id0
+ broadcast update]
+ [d_clk d_rst_n d_strobe d_addr3 d_addr2 d_addr1 d_addr0 d_data2 d_data1 d_data0
+ d_tile_id1 d_tile_id0 d_broadcast d_update] adc_tile
.model adc_tile adc_bridge(in_low={0.45*vddd} in_high={0.55*vddd} rise_delay=1p fall_delay=1p)
atile_control [d_clk d_rst_n d_strobe d_addr3 d_addr2 d_addr1 d_addr0 d_data2 d_data1 d_data0
+ d_tile_id1 d_tile_id0 d_broadcast d_update]
+ [d_invert0 d_sel_q0 d_enable0 d_invert1 d_sel_q1 d_enable1
+ d_invert2 d_sel_q2 d_enable2 d_invert3 d_sel_q3 d_enable3] tile_control
.model tile_control d_cosim(simulation="$ROOT/build/tile_cosim/tile_control_cosim.so" delay={tcq_ns*1e-9})
abridge_tile_out [d_invert0 d_sel_q0 d_enable0 d_invert1 d_sel_q1 d_enable1
+ d_invert2 d_sel_q2 d_enable2 d_invert3 d_sel_q3 d_enable3]
+ [reg_invert0 reg_sel_q0 reg_enable0 reg_invert1 reg_sel_q1 reg_enable1
+ reg_invert2 reg_sel_q2 reg_enable2 reg_invert3 reg_sel_q3 reg_enable3] dac_tile
.model dac_tile dac_bridge(out_low=0 out_high={vddd} t_rise=50p t_fall=50p)

* kit output cells, the enable ones inverting
xbuf_invert0 invert0 reg_invert0 vddd 0 sg13g2_buf_2
xbuf_sel_q0 sel_q0 reg_sel_q0 vddd 0 sg13g2_buf_2
xinv_enable0 enable_n0 reg_enable0 vddd 0 sg13g2_inv_2

xbuf_invert1 invert1 reg_invert1 vddd 0 sg13g2_buf_2
xbuf_sel_q1 sel_q1 reg_sel_q1 vddd 0 sg13g2_buf_2
xinv_enable1 enable_n1 reg_enable1 vddd 0 sg13g2_inv_2

xbuf_invert2 invert2 reg_invert2 vddd 0 sg13g2_buf_2
xbuf_sel_q2 sel_q2 reg_sel_q2 vddd 0 sg13g2_buf_2
xinv_enable2 enable_n2 reg_enable2 vddd 0 sg13g2_inv_2

xbuf_invert3 invert3 reg_invert3 vddd 0 sg13g2_buf_2
xbuf_sel_q3 sel_q3 reg_sel_q3 vddd 0 sg13g2_buf_2
xinv_enable3 enable_n3 reg_enable3 vddd 0 sg13g2_inv_2
