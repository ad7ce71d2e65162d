orastep supply power, enabled then disabled, state 0

* harness
.include $ROOT/benches/harness/supplies.inc
.include $ROOT/benches/harness/static_control.inc
.include $ROOT/benches/harness/driver_load.inc

* design under test
.include $ROOT/cells/element.spice
.include $ROOT/benches/element/nodeset.inc
xdut rf_in out_p out_n sel_q invert enable_n iref vcc vddd 0 element

* source and load, no tone
rsrc rf_in 0 50
rload_p load_p 0 50
rload_n load_n 0 50

* 40 ns for the bias and self-heating to settle
.options method=gear reltol=1e-4
.control
save vcc_src#branch vddd_src#branch v(vcc) v(iref)
tran 10p 40n 0 50p
let power = -(@vcc_src[dc] * vcc_src#branch + @vddd_src[dc] * vddd_src#branch)
meas tran supply_w avg power from=38n to=40n
let supply_mw = supply_w * 1000
echo "supply_mw = $&supply_mw"

* room left to a reference source tied to vcc
let headroom = v(vcc) - v(iref)
meas tran headroom_avg avg headroom from=38n to=40n
echo "iref_headroom_v = $&headroom_avg"

* disabled, for the datasheet's standby figure
alter ven dc = 0
tran 10p 40n 0 50p
let power = -(@vcc_src[dc] * vcc_src#branch + @vddd_src[dc] * vddd_src#branch)
meas tran standby_w avg power from=38n to=40n
let standby_mw = standby_w * 1000
echo "standby_mw = $&standby_mw"
.endc
.end
