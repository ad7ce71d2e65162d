orastep bias under a sagging supply, state 0, enabled

* harness; the saves and the columns written after each run are listed from the cells by make
.include $ROOT/benches/harness/supplies.inc
.include $ROOT/benches/harness/static_control.inc
.include $ROOT/benches/harness/driver_load.inc
.include $ROOT/build/bias_sag/saves.inc

* design under test
.include $ROOT/cells/element.spice
.include $ROOT/benches/element/nodeset.inc
xdut rf_in out_p out_n sel_q invert enable_n iref vcc vddd 0 element

* source and load, no tone
rsrc rf_in 0 50
rload_p load_p 0 50
rload_n load_n 0 50

* 40 ns for the bias and self-heating to settle, each run read over its last 2 ns
.save vcc_src#branch
.options method=gear reltol=1e-4
.control
set numdgt=17

* corner's own supply, nominal reference
tran 10p 40n 0 50p
rusage trantime
set columns_file = bias_sag_nominal.txt
source $ROOT/build/bias_sag/write.ngs

* supply lowered to 2.30 V on the die, reference 15 % high
* the source makes up the first run's drop across the bond at 1.15 times its current. the
* circuit is reset before the second run, because a third run after alter once lost a saved
* vector in ngspice
meas tran supply_a avg vcc_src#branch from=38n to=40n
let source_v = 2.30 - 0.2 * supply_a * 1.15
let iref_sag = @iref[dc] * 1.15
set source_volts = $&source_v
set iref_amps = $&iref_sag
reset
alter iref dc = $iref_amps
alter vcc_src dc = $source_volts
tran 10p 40n 0 50p
rusage trantime
set columns_file = bias_sag_sag.txt
source $ROOT/build/bias_sag/write.ngs
.endc
.end
