* supplies through bond and grid, and the reference current
.param iref_scale = 1
vcc_src vcc_pad 0 {vdd}
lbond_vcc vcc_pad vcc_bond 0.5n
rbond_vcc vcc_bond vcc 0.2
vddd_src vddd_pad 0 {vddd}
lbond_vddd vddd_pad vddd_bond 0.5n
rbond_vddd vddd_bond vddd 0.2
iref vcc iref {1.125m * iref_scale}
