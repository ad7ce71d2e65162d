orastep collector-emitter voltage, every state and mode change

* harness; the rated tone is on over each case's window of measure/vce.py only
.include $ROOT/benches/harness/supplies.inc
.include $ROOT/build/vce/tone.inc
.include $ROOT/build/vce/saves.inc
.include $ROOT/benches/harness/logic.inc
.include $ROOT/benches/harness/driver_load.inc

* design under test
.include $ROOT/cells/element.spice
.include $ROOT/benches/element/nodeset.inc
xdut rf_in out_p out_n sel_q invert enable_n iref vcc vddd 0 element

* source and load
rsrc tone_emf rf_in 50
rload_p load_p 0 50
rload_n load_n 0 50

* control stimulus, 50 MHz with 50 ps edges through 50 ohm
* rst_n held low to 12 ns, then writes at 65 (state 0, enable), 85 (1), 105 (3), 125 (2),
* 145 (0), 165 (enable low) and 185 (enable high); the reset synchroniser takes two edges
vclk clk_src 0 pulse(0 {vddd} 5n 50p 50p 9.95n 20n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 12n 0 12.05n {vddd})
rrst rst_src rst_n 50
vstb stb_src 0 pwl(0 0 55n 0 55.05n {vddd})
rstb stb_src strobe 50
vd2 d2_src 0 pwl(0 {vddd} 155n {vddd} 155.05n 0 175n 0 175.05n {vddd})
vd1 d1_src 0 pwl(0 0 95n 0 95.05n {vddd} 135n {vddd} 135.05n 0)
vd0 d0_src 0 pwl(0 0 75n 0 75.05n {vddd} 115n {vddd} 115.05n 0)
rd2 d2_src data2 50
rd1 d1_src data1 50
rd0 d0_src data0 50
* address equal to the strap
raddr3 addr3 0 50
raddr2 addr2 vddd 50
raddr1 addr1 0 50
raddr0 addr0 vddd 50

* reltol 3e-4 reads every case's peak within 0.5 mV of reltol 1e-4 in two thirds of the time
* klu, which only .noise cannot use, runs this transient faster than the default solver
.options method=gear reltol=3e-4 klu
.control
tran 0.3p 186n 0 100p
rusage trantime tranpoints
source $ROOT/build/vce/vce_max.ngs
.endc
.end
