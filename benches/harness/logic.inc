* logic through d_cosim, bridges at 1 ps and 0.45/0.55 of vddd, 50 ps edges out
abridge_in [clk rst_n strobe addr3 addr2 addr1 addr0 id3 id2 id1 id0 data2 data1 data0]
+ [d_clk d_rst_n d_strobe d_addr3 d_addr2 d_addr1 d_addr0 d_id3 d_id2 d_id1 d_id0
+ d_data2 d_data1 d_data0] adc_vddd
.model adc_vddd adc_bridge(in_low={0.45*vddd} in_high={0.55*vddd} rise_delay=1p fall_delay=1p)
alogic [d_clk d_rst_n d_strobe d_addr3 d_addr2 d_addr1 d_addr0 d_id3 d_id2 d_id1 d_id0
+ d_data2 d_data1 d_data0] [d_phase1 d_phase0 d_enable] control
.model control d_cosim(simulation="$ROOT/build/cosim/element_control_cosim.so" delay={tcq_ns*1e-9})
abridge_out [d_phase1 d_phase0 d_enable] [reg_phase1 reg_phase0 reg_enable] dac_vddd
.model dac_vddd dac_bridge(out_low=0 out_high={vddd} t_rise=50p t_fall=50p)

* kit output cells, the enable one inverting
xbuf_invert invert reg_phase1 vddd 0 sg13g2_buf_2
xbuf_sel_q sel_q reg_phase0 vddd 0 sg13g2_buf_2
xinv_enable enable_n reg_enable vddd 0 sg13g2_inv_2

* strap address 5
rid3 id3 0 50
rid2 id2 vddd 50
rid1 id1 0 50
rid0 id0 vddd 50
