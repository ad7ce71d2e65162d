orastep tile supply power and die supply, every channel enabled in state 0, no tone

* harness
.include $ROOT/benches/harness/tile_supplies.inc
.include $ROOT/benches/harness/tile_static_control.inc
.include $ROOT/benches/harness/tile_antenna_load.inc

* design under test
.include $ROOT/cells/tile.spice
.include $ROOT/cells/splitter.spice
.include $ROOT/cells/feed_line_transient.spice
.include $ROOT/cells/channel.spice
.include $ROOT/cells/element.spice
.include $ROOT/cells/driver.spice
.include $ROOT/benches/element/leaf_cells.inc
.include $ROOT/benches/tile/nodeset.inc
xdut tile_in ant0_p ant0_n ant1_p ant1_n ant2_p ant2_n ant3_p ant3_n
+ sel_q0 invert0 enable_n0 sel_q1 invert1 enable_n1 sel_q2 invert2 enable_n2 sel_q3 invert3 enable_n3
+ iref0 iref1 iref2 iref3 iref_drv0 iref_drv1 iref_drv2 iref_drv3 vcc vddd 0 tile

* source and antenna loads
rsrc tile_in 0 50
rload0_p ant_load0_p 0 50
rload0_n ant_load0_n 0 50
rload1_p ant_load1_p 0 50
rload1_n ant_load1_n 0 50
rload2_p ant_load2_p 0 50
rload2_n ant_load2_n 0 50
rload3_p ant_load3_p 0 50
rload3_n ant_load3_n 0 50

* 40 ns for the bias and self-heating to settle, read over the last 2 ns; the supply power
* counts every reference current, which the sources draw from the vcc pin; every cell's ground
* is the die's, node 0
.save vcc_src#branch vddd_src#branch v(xdut.vcc0) v(xdut.vcc1) v(xdut.vcc2) v(xdut.vcc3)
.options method=gear reltol=1e-4 klu
.control
set numdgt=17
tran 10p 40n 0 50p
rusage trantime
let power = -(@vcc_src[dc] * vcc_src#branch + @vddd_src[dc] * vddd_src#branch)
meas tran supply_w avg power from=38n to=40n
let supply_mw = supply_w * 1000
echo "supply_mw = $&supply_mw"
foreach channel 0 1 2 3
  let die = v(xdut.vcc{$channel})
  meas tran die_v avg die from=38n to=40n
  echo "vcc_die_{$channel}_v = $&die_v"
end
.endc
.end
