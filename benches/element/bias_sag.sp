orastep bias under a sagging supply, state 0, enabled

* harness; the bias cell's devices are listed from the cells by make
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

* saves
* each stage current is read as the voltage across its own emitter or feed resistor, and the
* two runs compare each with itself, so the resistors' values drop out
.save vcc_src#branch v(vcc) v(iref)
.save v(xdut.xsteer.xbuffer_i.e) v(xdut.xsteer.xbuffer_q.e)
.save v(xdut.vcc_front) v(xdut.xsteer.dump) v(xdut.xbalun_net.ret_feed) v(xdut.xbalun_net.balun_ret)
.save v(xdut.xdiff_stage.xdiff.tail) v(xdut.xgilbert_stage.xgilbert.tail_e)
.save v(xdut.xgilbert_stage.xgilbert.sink_a) v(xdut.xgilbert_stage.xgilbert.sink_b)
.save v(xdut.xbias.xdriver_sel.tail_e) v(xdut.xbias.xdriver_invert.tail_e)

* 40 ns for the bias and self-heating to settle, each run read over its last 2 ns
.options method=gear reltol=1e-4
.control
set sag_vcc = 2.30
set sag_iref = 1.15

* corner's own supply, nominal reference
tran 10p 40n 0 50p
rusage trantime
set run = nominal
source $ROOT/benches/element/bias_sag_read.ngs

* bias devices, collector-emitter voltage and collector current
source $ROOT/build/bias_sag/bias_hbts.ngs

* supply lowered to 2.30 V on the die, reference 15 % high
* the source is set from the first run's current through the bond, then trimmed once
meas tran supply_a avg vcc_src#branch from=38n to=40n
let source_v = $sag_vcc - 0.2 * supply_a * $sag_iref
let iref_sag = @iref[dc] * $sag_iref
set source_volts = $&source_v
alter iref dc = $&iref_sag
alter vcc_src dc = $source_volts
tran 10p 40n 0 50p
rusage trantime
meas tran die_v avg v(vcc) from=38n to=40n
let source_v = $source_volts + $sag_vcc - die_v
set source_volts = $&source_v
alter vcc_src dc = $source_volts
tran 10p 40n 0 50p
rusage trantime
set run = sag
source $ROOT/benches/element/bias_sag_read.ngs
meas tran die_v avg v(vcc) from=38n to=40n
meas tran pin_v avg v(iref) from=38n to=40n
let headroom = die_v - pin_v
echo "vcc_die_sag_v = $&die_v"
echo "iref_scale_sag = $sag_iref"
echo "iref_headroom_sag_v = $&headroom"
.endc
.end
