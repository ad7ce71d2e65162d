* each channel's antenna feed behind its dc blocks, 50 ohm a side from ant_load<c>_p and ant_load<c>_n
xc_ant0_p ant0_p ant_load0_p cap_cmim w=40u l=40u
xc_ant0_n ant0_n ant_load0_n cap_cmim w=40u l=40u
xc_ant1_p ant1_p ant_load1_p cap_cmim w=40u l=40u
xc_ant1_n ant1_n ant_load1_n cap_cmim w=40u l=40u
xc_ant2_p ant2_p ant_load2_p cap_cmim w=40u l=40u
xc_ant2_n ant2_n ant_load2_n cap_cmim w=40u l=40u
xc_ant3_p ant3_p ant_load3_p cap_cmim w=40u l=40u
xc_ant3_n ant3_n ant_load3_n cap_cmim w=40u l=40u
