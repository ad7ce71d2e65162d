orastep tile write: single writes, a broadcast and updates through the tile control

* harness
.include $ROOT/benches/harness/tile_supplies.inc
.include $ROOT/build/tile_write/stimulus.inc
.include $ROOT/benches/harness/tile_logic.inc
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
rsrc tone_emf tile_in 50
rload0_p ant_load0_p 0 50
rload0_n ant_load0_n 0 50
rload1_p ant_load1_p 0 50
rload1_n ant_load1_n 0 50
rload2_p ant_load2_p 0 50
rload2_n ant_load2_n 0 50
rload3_p ant_load3_p 0 50
rload3_n ant_load3_n 0 50

* the tone comes in short bursts at the reads that measure/tile.py times, each at least 4 ns
* after the last: a saturated channel read 0.9 ns after a burst is up to 6 degrees off its
* phase after a long rest, and 4 ns after it within 0.3 degrees
.options method=gear reltol=1e-3 klu
.control
set numdgt=17
save v(tone_emf) v(clk) v(ant_load0_p) v(ant_load0_n) v(ant_load1_p) v(ant_load1_n) v(ant_load2_p) v(ant_load2_n) v(ant_load3_p) v(ant_load3_n)
tran 0.5p 231.2n 0 100p
wrdata tile_write_wave.txt v(tone_emf) v(clk) v(ant_load0_p,ant_load0_n) v(ant_load1_p,ant_load1_n) v(ant_load2_p,ant_load2_n) v(ant_load3_p,ant_load3_n)
rusage trantime tranpoints
.endc
.end
