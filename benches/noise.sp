* noise.sp  input-referred noise at the row bus, 7.5 MHz
* ============================================================================
.include $ROOT/benches/cells.inc
.include $ROOT/spice/rx_row.spice
.include $ROOT/benches/element.inc

* ---------------------------------------------------------------- supply and controls
* awake: en high, both precharges released, bus connected
vdda VDDA 0 {vdd}
ven  en      0 {vdd}
vpl  pre_lna 0 0
vpd  pre_drv 0 0
vcon connect 0 {vdd}

* ---------------------------------------------------------------- element and bus
* the transducer's own thermal noise is excluded
vsrc src 0 dc 0 ac 1
xel  ROWBUS src pzt_element_quiet
cbus ROWBUS 0 4.5p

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

.control
set num_threads=1

* bus-to-output gain at the spot frequency
ac lin 1 7.5meg 7.5meg
let gain_lin = mag(v(OUT) / v(ROWBUS))
print gain_lin > noise_gain.txt

* output noise at 7.5 MHz, with the share of each generator
noise v(OUT) vsrc lin 1 7.5meg 7.5meg 1
setplot noise1
let vn_nv = onoise_spectrum / ac1.gain_lin * 1e9
echo "vn_nv = $&vn_nv"
print all > noise_by_device.txt
.endc
.end
