orastep driver amplifier alone, behind the channel's dc blocks and into the antenna load

* harness
.include $ROOT/benches/harness/supplies.inc
.include $ROOT/benches/harness/driver_reference.inc
.include $ROOT/benches/harness/static_control.inc
.include $ROOT/benches/harness/antenna_load.inc

* design under test, behind the channel's dc blocks; the channel's 40 um wire before them is left out
.include $ROOT/cells/driver.spice
.include $ROOT/cells/inductor.spice
xc_block_p src_p in_p cap_cmim w=40u l=40u
xc_block_n src_n in_n cap_cmim w=40u l=40u
xdut in_p in_n ant_p ant_n iref_drv enable_n vcc 0 driver

* ports: each input and each antenna side, 50 ohm
vport_ip src_p 0 dc 0 ac 1 portnum 1 z0 50
vport_in src_n 0 dc 0 ac 0 portnum 2 z0 50
vport_op ant_load_p 0 dc 0 ac 0 portnum 3 z0 50
vport_on ant_load_n 0 dc 0 ac 0 portnum 4 z0 50

.control
op
sp lin 399 1e9 200e9
wrdata driver_sp.txt S_1_1 S_2_2 S_3_1 S_4_2 S_3_3 S_1_3 S_4_1 S_3_2
let s11_db = db(S_1_1)
let s22_db = db(S_2_2)
let gain_db = db((S_3_1 - S_4_1 - S_3_2 + S_4_2) / 2)
meas sp s11_max_db max s11_db from=105e9 to=115e9
meas sp s22_max_db max s22_db from=105e9 to=115e9
meas sp driver_gain_db find gain_db at=110e9
echo "input_s11_max_db = $&s11_max_db"
echo "input_s22_max_db = $&s22_max_db"
echo "gain_db = $&driver_gain_db"
.endc
.end
