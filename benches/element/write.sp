orastep whole-circuit write

* harness
.include $ROOT/benches/harness/supplies.inc
.include $ROOT/build/write/tone.inc
.include $ROOT/benches/harness/write_stimulus.inc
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

* klu, which only .noise cannot use, runs this transient faster than the default solver
.options method=gear reltol=1e-4 klu
.control
* all seventeen digits, because ngspice may place two time points within 1e-17 s of a breakpoint
set numdgt=17
save v(tone_emf) v(out_p) v(out_n) v(clk) v(xdut.sel_p) v(xdut.sel_n) v(xdut.sw_p) v(xdut.sw_n)
tran 0.3p 169n 0 100p
wrdata write_wave.txt v(tone_emf) v(out_p,out_n) v(clk) v(xdut.sel_p,xdut.sel_n) v(xdut.sw_p,xdut.sw_n)
rusage traniter trantime tranpoints
.endc
.end
