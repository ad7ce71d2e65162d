orastep tile s-parameters, channel 0 against the other three switched together

* harness
.include $ROOT/benches/harness/tile_supplies.inc
.include $ROOT/benches/harness/tile_static_control.inc
.include $ROOT/benches/harness/tile_antenna_load.inc

* design under test
.include $ROOT/cells/tile.spice
.include $ROOT/cells/splitter.spice
.include $ROOT/cells/feed_line.spice
.include $ROOT/cells/channel.spice
.include $ROOT/cells/element.spice
.include $ROOT/cells/driver.spice
.include $ROOT/benches/element/leaf_cells.inc
.include $ROOT/benches/tile/nodeset.inc
xdut tile_in ant0_p ant0_n ant1_p ant1_n ant2_p ant2_n ant3_p ant3_n
+ sel_q0 invert0 enable_n0 sel_q1 invert1 enable_n1 sel_q2 invert2 enable_n2 sel_q3 invert3 enable_n3
+ iref0 iref1 iref2 iref3 iref_drv0 iref_drv1 iref_drv2 iref_drv3 vcc vddd 0 tile

* ports: the tile input, and each side of each antenna feed behind its dc blocks
vport_in tile_in 0 dc 0 ac 1 portnum 1 z0 50
vport_0p ant_load0_p 0 dc 0 ac 0 portnum 2 z0 50
vport_0n ant_load0_n 0 dc 0 ac 0 portnum 3 z0 50
vport_1p ant_load1_p 0 dc 0 ac 0 portnum 4 z0 50
vport_1n ant_load1_n 0 dc 0 ac 0 portnum 5 z0 50
vport_2p ant_load2_p 0 dc 0 ac 0 portnum 6 z0 50
vport_2n ant_load2_n 0 dc 0 ac 0 portnum 7 z0 50
vport_3p ant_load3_p 0 dc 0 ac 0 portnum 8 z0 50
vport_3n ant_load3_n 0 dc 0 ac 0 portnum 9 z0 50

* only port 1 drives, so each ac run gives the first column of the nine-port's s-matrix, which
* holds every figure, and the voltages on each side of each element's input wire, whose current
* gives the element's own reflection; an sp run would add a second operating point a pattern
.options klu
.control
set numdgt=12
let vddd_level = @vddd_src[dc]
foreach victim 0 1 2 3
  foreach aggressor 0 1 2 3
    let sel_v = vddd_level * ($victim % 2)
    let inv_v = vddd_level * floor($victim / 2)
    let sel_a = vddd_level * ($aggressor % 2)
    let inv_a = vddd_level * floor($aggressor / 2)
    alter vsel0 dc = sel_v
    alter vinv0 dc = inv_v
    alter vsel1 dc = sel_a
    alter vinv1 dc = inv_a
    alter vsel2 dc = sel_a
    alter vinv2 dc = inv_a
    alter vsel3 dc = sel_a
    alter vinv3 dc = inv_a
    ac lin 11 105e9 115e9
    set file = ac_v{$victim}_a{$aggressor}.txt
    wrdata $file v(tile_in) v(ant_load0_p) v(ant_load0_n) v(ant_load1_p) v(ant_load1_n) v(ant_load2_p) v(ant_load2_n)
+ v(ant_load3_p) v(ant_load3_n) v(xdut.rf0) v(xdut.xch0.xelement.xsplit.rf_line) v(xdut.rf1) v(xdut.xch1.xelement.xsplit.rf_line)
+ v(xdut.rf2) v(xdut.xch2.xelement.xsplit.rf_line) v(xdut.rf3) v(xdut.xch3.xelement.xsplit.rf_line)
  end
end
rusage totcputime
.endc
.end
