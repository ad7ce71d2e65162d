.subckt splitter in out0 out1 out2 out3 gnd
* two levels of lumped wilkinson dividers. every path from in to an output is the mirror image of
* the others. the plan's 102 pH and 20.5 fF less the leads put the isolation null at 122 ghz, so
* coils and mim were retuned together with the leads, the links and the kit's mim to centre it on 110 ghz
xfirst in mid0 mid1 gnd splitter_divider l_coil=84p side_in=5.16u side_out=4.52u ; 94 pH with its leads, 40.8 fF in and 31.4 fF out, which take up the link
xlink0 mid0 near0 gnd splitter_link
xlink1 mid1 near1 gnd splitter_link
xsecond0 near0 out0 out1 gnd splitter_divider l_coil=77.3p side_in=5.57u side_out=3.84u ; 87.3 pH with its leads, 47.4 fF in and 22.7 fF out
xsecond1 near1 out2 out3 gnd splitter_divider l_coil=77.3p side_in=5.57u side_out=3.84u
.ends splitter

.subckt splitter_divider in out_a out_b gnd l_coil=77.3p side_in=5.57u side_out=3.84u lead=10
* each arm is a clc pi: the input mim is shared by both arms, and each coil (q of 15) has a
* 10 um top-metal lead at each terminal, 5 um across the clearance and 5 um to the node in the
* divider's core, at 0.5 pH and 0.1 fF a micrometre with the capacitance on the node
xc_in in gnd cap_cmim w={side_in} l={side_in}

* arm a
l_lead_in_a in coil_in_a {0.5p*lead}
c_lead_in_a in gnd {0.1f*lead}
xl_a coil_in_a coil_out_a inductor l={l_coil}
l_lead_out_a coil_out_a out_a {0.5p*lead}
c_lead_out_a out_a gnd {0.1f*lead}
xc_out_a out_a gnd cap_cmim w={side_out} l={side_out}

* arm b
l_lead_in_b in coil_in_b {0.5p*lead}
c_lead_in_b in gnd {0.1f*lead}
xl_b coil_in_b coil_out_b inductor l={l_coil}
l_lead_out_b coil_out_b out_b {0.5p*lead}
c_lead_out_b out_b gnd {0.1f*lead}
xc_out_b out_b gnd cap_cmim w={side_out} l={side_out}

* isolation
xr_iso out_a out_b gnd rppd w=2u l=0.5u ; 100 ohm: 65 ohm of 260 ohm/sq and 35 ohm of heads
.ends splitter_divider

.subckt splitter_link a b gnd length=53
* top-metal wire from a first-level output round its coil to a second-level input,
* one 43 um footprint and two 5 um clearances long, split as a pi
c_a a gnd {0.05f*length}
l_link a b {0.5p*length}
c_b b gnd {0.05f*length}
.ends splitter_link
