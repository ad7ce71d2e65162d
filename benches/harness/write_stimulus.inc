* control stimulus, 50 MHz with 50 ps edges through 50 ohm
* writes at 45 (state 0, enable), 85 (1), 105 (3), 125 (0), 145 (2), 165 (foreign address)
* the clock's rising edges carry a vertex just past the bridge's upper threshold (0.55 of vddd),
* so that a time point falls there and the register is clocked at the crossing itself; with
* the tone off across the loads the free step would otherwise detect it up to 8 ps late
vclk clk_src 0 pwl(0 0
+ 5n 0 5.0276n {0.552*vddd} 5.05n {vddd} 15n {vddd} 15.05n 0
+ 25n 0 25.0276n {0.552*vddd} 25.05n {vddd} 35n {vddd} 35.05n 0
+ 45n 0 45.0276n {0.552*vddd} 45.05n {vddd} 55n {vddd} 55.05n 0
+ 65n 0 65.0276n {0.552*vddd} 65.05n {vddd} 75n {vddd} 75.05n 0
+ 85n 0 85.0276n {0.552*vddd} 85.05n {vddd} 95n {vddd} 95.05n 0
+ 105n 0 105.0276n {0.552*vddd} 105.05n {vddd} 115n {vddd} 115.05n 0
+ 125n 0 125.0276n {0.552*vddd} 125.05n {vddd} 135n {vddd} 135.05n 0
+ 145n 0 145.0276n {0.552*vddd} 145.05n {vddd} 155n {vddd} 155.05n 0
+ 165n 0 165.0276n {0.552*vddd} 165.05n {vddd})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 2n 0 2.05n {vddd})
rrst rst_src rst_n 50
vstb stb_src 0 pwl(0 0 35n 0 35.05n {vddd} 55n {vddd} 55.05n 0
+ 75n 0 75.05n {vddd} 175n {vddd} 175.05n 0)
rstb stb_src strobe 50
va3 a3_src 0 pwl(0 0 155n 0 155.05n {vddd})
va2 a2_src 0 pwl(0 {vddd} 155n {vddd} 155.05n 0)
va1 a1_src 0 pwl(0 0 155n 0 155.05n {vddd})
va0 a0_src 0 pwl(0 {vddd} 155n {vddd} 155.05n 0)
ra3 a3_src addr3 50
ra2 a2_src addr2 50
ra1 a1_src addr1 50
ra0 a0_src addr0 50
vd2 d2_src 0 {vddd}
vd1 d1_src 0 pwl(0 0 95n 0 95.05n {vddd} 115n {vddd} 115.05n 0 135n 0 135.05n {vddd}
+ 155n {vddd} 155.05n 0)
vd0 d0_src 0 pwl(0 0 75n 0 75.05n {vddd} 115n {vddd} 115.05n 0 155n 0 155.05n {vddd})
rd2 d2_src data2 50
rd1 d1_src data1 50
rd0 d0_src data0 50
