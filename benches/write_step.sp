orastep write, step control against a fixed 0.3 ps step

.include $ROOT/cells/element.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/build/write/tone.inc
.include $ROOT/benches/write_stimulus.inc
.include $ROOT/benches/logic.inc

* the state-1 window of the write bench, run as the write bench runs it and with a fixed step
.options method=gear reltol=1e-4
.control
save v(tone_emf) v(out_p) v(out_n)
tran 0.3p 89n 0 100p
wrdata step_free.txt v(tone_emf) v(out_p,out_n)
tran 0.3p 89n 0 0.3p
wrdata step_fixed.txt v(tone_emf) v(out_p,out_n)
.endc
.end
