* the antenna feed behind its dc blocks, 50 ohm a side from ant_load_p and ant_load_n
xc_ant_p ant_p ant_load_p cap_cmim w=40u l=40u
xc_ant_n ant_n ant_load_n cap_cmim w=40u l=40u
