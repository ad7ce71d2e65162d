* every leaf block as a schematic, for configurations that list only some of them;
* signoff drops the copies of the cells that a configuration lists
.include $ROOT/cells/rccr_quadrature.spice
.include $ROOT/cells/ce_buffer.spice
.include $ROOT/cells/quad_selector.spice
.include $ROOT/cells/balun.spice
.include $ROOT/cells/diff_buffer.spice
.include $ROOT/cells/gilbert.spice
.include $ROOT/cells/switch_driver.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/inductor.spice
