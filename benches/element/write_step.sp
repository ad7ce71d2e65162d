orastep write step control, free step against a fixed 0.1 ps step

* harness
.include $ROOT/benches/harness/supplies.inc
.include $ROOT/build/write/step_tone.inc
.include $ROOT/benches/harness/driver_load.inc

* design under test
.include $ROOT/cells/element.spice
.include $ROOT/benches/element/nodeset.inc
xdut rf_in out_p out_n sel_q invert enable_n iref vcc vddd 0 element

* source and load
rsrc tone_emf rf_in 50
rload_p load_p 0 50
rload_n load_n 0 50

* enabled from the start, state 0 to state 1 at 0.35 ns, through the kit buffers
vsel sel_src 0 pwl(0 0 0.35n 0 0.4n {vddd})
vinv inv_src 0 0
ven en_src 0 {vddd}
xbuf_sel_q sel_q sel_src vddd 0 sg13g2_buf_2
xbuf_invert invert inv_src vddd 0 sg13g2_buf_2
xinv_enable enable_n en_src vddd 0 sg13g2_inv_2

* trtol=1 as in the write bench, where ngspice sets it for the xspice bridges
* klu, which only .noise cannot use, runs this transient faster than the default solver
.options method=gear reltol=1e-4 trtol=1 klu
.control
* all seventeen digits, because ngspice may place two time points within 1e-17 s of a breakpoint
set numdgt=17
save v(tone_emf) v(out_p) v(out_n)
tran 0.3p 3.43n 0 100p
wrdata step_free.txt v(tone_emf) v(out_p,out_n)
rusage trantime
reset
tran 0.1p 3.43n 0 0.1p
wrdata step_fixed.txt v(tone_emf) v(out_p,out_n)
rusage trantime
.endc
.end
