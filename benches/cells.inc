* ============================================================================
* cells.inc  schematics of the leaf cells
* ============================================================================
* signoff drops the copy of every cell that a configuration lists, so a drawn
* cell comes from its extraction and the rest from these files.
.include $ROOT/spice/rx_switch.spice
.include $ROOT/spice/bias_gen.spice
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/lna_caps.spice
.include $ROOT/spice/precharge.spice
.include $ROOT/spice/cable_driver.spice
