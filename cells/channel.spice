.subckt channel rf_in ant_p ant_n sel_q invert enable_n iref iref_drv vcc vddd gnd
* the element, its output wires and dc blocks, and the driver amplifier into the antenna feed;
* the two share vcc, gnd and enable_n, and each has its own reference input
xelement rf_in el_p el_n sel_q invert enable_n iref vcc vddd gnd element
xwire_p el_p blk_p gnd channel_wire
xwire_n el_n blk_n gnd channel_wire
xc_block_p blk_p drv_p cap_cmim w=40u l=40u ; 2.4 pF, 0.6 ohm at 110 ghz; the gilbert collectors sit near vcc, the driver's bases near 0.9 V
xc_block_n blk_n drv_n cap_cmim w=40u l=40u
xdriver drv_p drv_n ant_p ant_n iref_drv enable_n vcc gnd driver
.ends channel

.subckt channel_wire a b gnd
* top-metal wire from the gilbert cell's output pin to the dc block, 40 um:
* 0.5 pH and 0.1 fF a micrometre, split as a pi
c_a a gnd 2f
l_wire a b 20p
c_b b gnd 2f
.ends channel_wire
