* each channel's control held static through the kit cells, state 0, enabled
vsel0 sel_src0 0 0
vinv0 inv_src0 0 0
ven0 en_src0 0 {vddd}
xbuf_sel_q0 sel_q0 sel_src0 vddd 0 sg13g2_buf_2
xbuf_invert0 invert0 inv_src0 vddd 0 sg13g2_buf_2
xinv_enable0 enable_n0 en_src0 vddd 0 sg13g2_inv_2

vsel1 sel_src1 0 0
vinv1 inv_src1 0 0
ven1 en_src1 0 {vddd}
xbuf_sel_q1 sel_q1 sel_src1 vddd 0 sg13g2_buf_2
xbuf_invert1 invert1 inv_src1 vddd 0 sg13g2_buf_2
xinv_enable1 enable_n1 en_src1 vddd 0 sg13g2_inv_2

vsel2 sel_src2 0 0
vinv2 inv_src2 0 0
ven2 en_src2 0 {vddd}
xbuf_sel_q2 sel_q2 sel_src2 vddd 0 sg13g2_buf_2
xbuf_invert2 invert2 inv_src2 vddd 0 sg13g2_buf_2
xinv_enable2 enable_n2 en_src2 vddd 0 sg13g2_inv_2

vsel3 sel_src3 0 0
vinv3 inv_src3 0 0
ven3 en_src3 0 {vddd}
xbuf_sel_q3 sel_q3 sel_src3 vddd 0 sg13g2_buf_2
xbuf_invert3 invert3 inv_src3 vddd 0 sg13g2_buf_2
xinv_enable3 enable_n3 en_src3 vddd 0 sg13g2_inv_2
