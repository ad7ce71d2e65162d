* supplies at the package pins; the tile carries its own bonds and grid
.param iref_scale = 1
vcc_src vcc 0 {vdd}
vddd_src vddd 0 {vddd}

* each channel's references, element and driver, scaled together
iref0 vcc iref0 {1.125m * iref_scale}
iref1 vcc iref1 {1.125m * iref_scale}
iref2 vcc iref2 {1.125m * iref_scale}
iref3 vcc iref3 {1.125m * iref_scale}
idrv0 vcc iref_drv0 {1m * iref_scale}
idrv1 vcc iref_drv1 {1m * iref_scale}
idrv2 vcc iref_drv2 {1m * iref_scale}
idrv3 vcc iref_drv3 {1m * iref_scale}
