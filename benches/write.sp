orastep whole-circuit write

.include $ROOT/cells/element.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/nodeset.inc
.include $ROOT/build/write/tone.inc
.include $ROOT/benches/write_stimulus.inc
.include $ROOT/benches/logic.inc

.options method=gear reltol=3e-5
.control
save v(tone_emf) v(out_p) v(out_n) v(clk) v(xdut.sel_p) v(xdut.sel_n) v(xdut.sw_p) v(xdut.sw_n)
tran 0.3p 169n 0 100p
wrdata write_wave.txt v(tone_emf) v(out_p,out_n) v(clk) v(xdut.sel_p,xdut.sel_n) v(xdut.sw_p,xdut.sw_n)
rusage traniter trantime
.endc
.end
