* the driver's input behind its dc blocks, 50 ohm a side from load_p and load_n
xc_load_p out_p load_p cap_cmim w=40u l=40u
xc_load_n out_n load_n cap_cmim w=40u l=40u
