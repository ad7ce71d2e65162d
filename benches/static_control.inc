* control held static through the kit buffers
vsel sel_src 0 0
vinv inv_src 0 0
ven en_src 0 {vddd}
xbuf_sel_q sel_q sel_src vddd 0 sg13g2_buf_2
xbuf_invert invert inv_src vddd 0 sg13g2_buf_2
xinv_enable enable_n en_src vddd 0 sg13g2_inv_2

* driver input behind its dc blocks
xc_load_p out_p load_p cap_cmim w=40u l=40u
xc_load_n out_n load_n cap_cmim w=40u l=40u

* the element
xdut rf_in out_p out_n sel_q invert enable_n iref vcc vddd 0 element
