orastep channel supply power and bias under a sagging supply, state 0, enabled

* harness; the saves and the columns written after each run are listed from the cells by make
.include $ROOT/benches/harness/supplies.inc
.include $ROOT/benches/harness/driver_reference.inc
.include $ROOT/benches/harness/static_control.inc
.include $ROOT/benches/harness/antenna_load.inc
.include $ROOT/build/channel_supply/saves.inc

* design under test
.include $ROOT/cells/channel.spice
.include $ROOT/cells/element.spice
.include $ROOT/cells/driver.spice
.include $ROOT/benches/element/leaf_cells.inc
.include $ROOT/benches/channel/nodeset.inc
xdut rf_in ant_p ant_n sel_q invert enable_n iref iref_drv vcc vddd 0 channel

* source and antenna load, no tone
rsrc rf_in 0 50
rload_p ant_load_p 0 50
rload_n ant_load_n 0 50

* 40 ns for the bias and self-heating to settle, each run read over its last 2 ns
.save vcc_src#branch vddd_src#branch
.options method=gear reltol=1e-4
.control
set numdgt=17

* corner's own supply, nominal references; the supply power counts both reference currents through vcc
tran 10p 40n 0 50p
rusage trantime
set columns_file = channel_supply_nominal.txt
source $ROOT/build/channel_supply/write.ngs
let power = -(@vcc_src[dc] * vcc_src#branch + @vddd_src[dc] * vddd_src#branch)
meas tran supply_w avg power from=38n to=40n
let supply_mw = supply_w * 1000
echo "supply_mw = $&supply_mw"

* supply lowered to 2.30 V on the die, both references 15 % high; the source makes up the
* first run's drop across the bond at 1.15 times its current, and the circuit is reset first
meas tran supply_a avg vcc_src#branch from=38n to=40n
let source_v = 2.30 - 0.2 * supply_a * 1.15
let iref_sag = @iref[dc] * 1.15
let idrv_sag = @idrv[dc] * 1.15
set source_volts = $&source_v
set iref_amps = $&iref_sag
set idrv_amps = $&idrv_sag
reset
alter iref dc = $iref_amps
alter idrv dc = $idrv_amps
alter vcc_src dc = $source_volts
tran 10p 40n 0 50p
rusage trantime
set columns_file = channel_supply_sag.txt
source $ROOT/build/channel_supply/write.ngs
.endc
.end
