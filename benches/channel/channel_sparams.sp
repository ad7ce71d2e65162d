orastep channel s-parameters, four states

* harness
.include $ROOT/benches/harness/supplies.inc
.include $ROOT/benches/harness/driver_reference.inc
.include $ROOT/benches/harness/static_control.inc
.include $ROOT/benches/harness/antenna_load.inc

* design under test
.include $ROOT/cells/channel.spice
.include $ROOT/cells/element.spice
.include $ROOT/cells/driver.spice
.include $ROOT/benches/element/leaf_cells.inc
.include $ROOT/benches/channel/nodeset.inc
xdut rf_in ant_p ant_n sel_q invert enable_n iref iref_drv vcc vddd 0 channel

* ports: rf input, and each side of the antenna feed behind its dc blocks
vport_in rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport_p ant_load_p 0 dc 0 ac 0 portnum 2 z0 50
vport_n ant_load_n 0 dc 0 ac 0 portnum 3 z0 50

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
  * the element's gain with the driver as its load: the power that its differential output
  * voltage would give 100 ohm, against the 50 ohm source's available power (1 V emf)
  ac lin 1 110e9 110e9
  let element_gain = db(v(xdut.el_p) - v(xdut.el_n)) + 10 * log10(2)
  echo "element_gain_s{$state}_db = $&element_gain"
end
.endc
.end
