.subckt tile tile_in ant0_p ant0_n ant1_p ant1_n ant2_p ant2_n ant3_p ant3_n
+ sel_q0 invert0 enable_n0 sel_q1 invert1 enable_n1 sel_q2 invert2 enable_n2 sel_q3 invert3 enable_n3
+ iref0 iref1 iref2 iref3 iref_drv0 iref_drv1 iref_drv2 iref_drv3 vcc vddd gnd
* four channels of a 2 x 2 array at the 1.36 mm pitch, fed from a splitter at the centre;
* vcc and vddd are the package pins, and each channel takes its own branch of the grid

* supply
xgrid vcc vddd gnd vcc0 vcc1 vcc2 vcc3 vddd0 vddd1 vddd2 vddd3 tile_grid

* carrier
xsplitter tile_in split0 split1 split2 split3 gnd splitter
xfeed0 split0 rf0 gnd gnd feed_line
xfeed1 split1 rf1 gnd gnd feed_line
xfeed2 split2 rf2 gnd gnd feed_line
xfeed3 split3 rf3 gnd gnd feed_line

* channels, 0 top left, 1 top right, 2 bottom left, 3 bottom right
xch0 rf0 ant0_p ant0_n sel_q0 invert0 enable_n0 iref0 iref_drv0 vcc0 vddd0 gnd channel
xch1 rf1 ant1_p ant1_n sel_q1 invert1 enable_n1 iref1 iref_drv1 vcc1 vddd1 gnd channel
xch2 rf2 ant2_p ant2_n sel_q2 invert2 enable_n2 iref2 iref_drv2 vcc2 vddd2 gnd channel
xch3 rf3 ant3_p ant3_n sel_q3 invert3 enable_n3 iref3 iref_drv3 vcc3 vddd3 gnd channel
.ends tile

.subckt tile_grid vcc_pin vddd_pin gnd vcc0 vcc1 vcc2 vcc3 vddd0 vddd1 vddd2 vddd3
* gnd is the die's ground, the reference of the tile's rf ports, and ngspice ties every node
* named gnd to node 0, also inside a subcircuit. so the bonds of both vcc and gnd, and each
* channel's ground strap, are carried in the vcc path, which gives the same loop drop. the
* wiring's values are the floorplan's (layout/tile_floorplan.py)

* bonds
* eight vcc and eight gnd wires of 0.5 nH and 0.2 ohm, each net's in parallel
r_bond vcc_pin bond 50m
l_bond bond vcc_die 125p
r_bond_vddd vddd_pin bond_vddd 0.2
l_bond_vddd bond_vddd vddd_die 0.5n

* hub decoupling, a bank beside each pad group
* 294 pF, twice the channels' own 146 pF, damped by 0.8 ohm in all: seen by the four channels
* together the bonds' resonance peaks at 4.1 ohm near 1.2 GHz without the banks and 1.05 ohm with them.
* the kit's cmim cell stops at 8 pF, so each bank is ten 70 um units
xc_hub0 vcc_die hub_damp0 cap_cmim w=70u l=70u m=10 ; 73.6 pF
xr_hub_damp0 hub_damp0 gnd gnd rsil w=20u l=8u ; 3.25 ohm
xc_hub1 vcc_die hub_damp1 cap_cmim w=70u l=70u m=10
xr_hub_damp1 hub_damp1 gnd gnd rsil w=20u l=8u
xc_hub2 vcc_die hub_damp2 cap_cmim w=70u l=70u m=10
xr_hub_damp2 hub_damp2 gnd gnd rsil w=20u l=8u
xc_hub3 vcc_die hub_damp3 cap_cmim w=70u l=70u m=10
xr_hub_damp3 hub_damp3 gnd gnd rsil w=20u l=8u

* channel branches
* 330 um of 180 um TopMetal2 straight over a 380 um TopMetal1 ground strap, 20.2 and 15.6 mohm
l_vcc0 vcc_die strap0 6.06p
r_vcc0 strap0 vcc0 35.8m ; with the ground strap's 15.6 mohm
l_vcc1 vcc_die strap1 6.06p
r_vcc1 strap1 vcc1 35.8m ; with the ground strap's 15.6 mohm
l_vcc2 vcc_die strap2 6.06p
r_vcc2 strap2 vcc2 35.8m ; with the ground strap's 15.6 mohm
l_vcc3 vcc_die strap3 6.06p
r_vcc3 strap3 vcc3 35.8m ; with the ground strap's 15.6 mohm

* vddd branches, 10 um of Metal3 from the pad on the top edge
r_vddd0 vddd_die vddd0 14.5
r_vddd1 vddd_die vddd1 14.5
r_vddd2 vddd_die vddd2 31.8
r_vddd3 vddd_die vddd3 31.8
.ends tile_grid
