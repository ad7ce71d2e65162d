orastep noise figure at 110 GHz, four states

* harness
.include $ROOT/benches/harness/supplies.inc
.include $ROOT/benches/harness/static_control.inc
.include $ROOT/benches/harness/driver_load.inc

* design under test
.include $ROOT/cells/element.spice
.include $ROOT/benches/element/nodeset.inc
xdut rf_in out_p out_n sel_q invert enable_n iref vcc vddd 0 element

* 50 ohm source and the driver's 50 ohm a side
vin src 0 dc 0 ac 1
rsrc src rf_in 50
rload_p load_p 0 50
rload_n load_n 0 50

.control
let vddd_level = @vddd_src[dc]
foreach state 0 1 2 3
  let sel_level = vddd_level * ($state % 2)
  let inv_level = vddd_level * floor($state / 2)
  alter vsel dc = sel_level
  alter vinv dc = inv_level
  noise v(load_p, load_n) vin lin 1 110e9 110e9 1
  set file = noise_state{$state}.txt
  print all > $file
end
.endc
.end
