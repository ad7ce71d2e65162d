.subckt rccr_quadrature rf_in out_i out_q vb_in gnd
xc_block rf_in match cap_cmim w=20u l=20u ; 0.6 pf
xl_match match split inductor l=21.5p

* rc arm lags, cr arm leads
* the arms are mirror images, so each output sees the same shunt load and the split stays at 90 degrees
xr_i split out_i gnd rppd w=4u l=1u ; 82 ohm, omega r c = 1 at 110 ghz
xc_i out_i gnd cap_cmim w=3.4u l=3.4u ; 17 ff
xc_q split out_q cap_cmim w=3.4u l=3.4u
xr_q out_q feed_q gnd rppd w=4u l=1u

* buffer input tuning and bias
xl_i out_i feed_i inductor l=45.5p
xl_q out_q feed_q inductor l=45.5p
xc_feed_i feed_i gnd cap_cmim w=40u l=40u
xc_feed_q feed_q gnd cap_cmim w=40u l=40u
xr_bias_i vb_in feed_i gnd rppd w=1u l=2u
xr_bias_q vb_in feed_q gnd rppd w=1u l=2u
xc_vb vb_in gnd cap_cmim w=20u l=20u
.ends rccr_quadrature
