* a small netlist for the vce device script's generator, two HBTs
xdut a b c element
.subckt element a b c
xq1 a b c 0 npn13g2 nx=4
xq2 a b 0 0 npn13g2 nx=1
.ends
