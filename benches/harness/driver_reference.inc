* the driver's reference current, from a source tied to vcc like the element's,
* scaled with the element's by iref_scale
idrv vcc iref_drv {1m * iref_scale}
