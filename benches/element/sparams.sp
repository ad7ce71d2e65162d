orastep s-parameters, four states

* harness
.include $ROOT/benches/harness/supplies.inc
.include $ROOT/benches/harness/static_control.inc
.include $ROOT/benches/harness/driver_load.inc

* design under test
.include $ROOT/cells/element.spice
.include $ROOT/benches/element/leaf_cells.inc
.include $ROOT/benches/element/nodeset.inc
xdut rf_in out_p out_n sel_q invert enable_n iref vcc vddd 0 element

* ports: rf input, and the driver input behind its dc blocks
vport_in rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport_p load_p 0 dc 0 ac 0 portnum 2 z0 50
vport_n load_n 0 dc 0 ac 0 portnum 3 z0 50

.control
let vddd_level = @vddd_src[dc]
foreach state 0 1 2 3
  let sel_level = vddd_level * ($state % 2)
  let inv_level = vddd_level * floor($state / 2)
  alter vsel dc = sel_level
  alter vinv dc = inv_level
  sp lin 399 1e9 200e9
  set file = sp_state{$state}.txt
  wrdata $file S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
end
.endc
.end
