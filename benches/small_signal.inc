* ============================================================================
* small_signal.inc  awake controls and DC feeds for .ac and .noise
* ============================================================================

* ---------------------------------------------------------------- supply and controls
* awake: en high, both precharges released, bus connected
vdda VDDA 0 {vdd}
ven  en      0 {vdd}
vpl  pre_lna 0 0
vpd  pre_drv 0 0
vcon connect 0 {vdd}

xdut VDDA 0 ROWBUS OUT en pre_lna pre_drv connect rx_analog
cload OUT 0 300p

* ---------------------------------------------------------------- DC feeds
* Bench only: they stand in for the charge that the precharge leaves on the
* floating nodes, and are open above about 100 Hz.
linp xdut.inp   xdut.vcmi 1g
ldrv xdut.drvin xdut.vdrv 1g
lfb  xdut.lna_out   fbfeed    1g
efb  fbfeed xdut.fb xdut.vmid xdut.vcmi 1
* the pull-up gate of the follower, held by a switch after its wake-up sample
lfeedp xdut.xdrv.vp xdut.xdrv.p 1g
