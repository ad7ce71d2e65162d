* control held static through the kit buffers, state 0, enabled
vsel sel_src 0 0
vinv inv_src 0 0
ven en_src 0 {vddd}
xbuf_sel_q sel_q sel_src vddd 0 sg13g2_buf_2
xbuf_invert invert inv_src vddd 0 sg13g2_buf_2
xinv_enable enable_n en_src vddd 0 sg13g2_inv_2
