orastep carrier splitter and feed lines, s-parameters

* design under test
.include $ROOT/cells/splitter.spice
.include $ROOT/cells/feed_line.spice
.include $ROOT/cells/inductor.spice
xdut tile_in near0 near1 near2 near3 0 splitter
xfeed0 near0 far0 0 0 feed_line length=1e-3
xfeed1 near1 far1 0 0 feed_line length=1e-3
xfeed2 near2 far2 0 0 feed_line length=1e-3
xfeed3 near3 far3 0 0 feed_line length=1e-3

* ports: the tile input, and the far end of each feed line
vport_in tile_in 0 dc 0 ac 1 portnum 1 z0 50
vport0 far0 0 dc 0 ac 0 portnum 2 z0 50
vport1 far1 0 dc 0 ac 0 portnum 3 z0 50
vport2 far2 0 dc 0 ac 0 portnum 4 z0 50
vport3 far3 0 dc 0 ac 0 portnum 5 z0 50

.control
sp lin 101 105e9 115e9
wrdata sp_splitter.txt S_1_1 S_1_2 S_1_3 S_1_4 S_1_5 S_2_1 S_2_2 S_2_3 S_2_4 S_2_5 S_3_1 S_3_2 S_3_3 S_3_4 S_3_5 S_4_1 S_4_2 S_4_3 S_4_4 S_4_5 S_5_1 S_5_2 S_5_3 S_5_4 S_5_5
.endc
.end
