* noise.sp  input-referred noise at the row bus, 7.5 MHz
* ============================================================================
.include $ROOT/benches/cells.inc
.include $ROOT/spice/rx_row.spice
.include $ROOT/benches/element.inc

.include $ROOT/benches/small_signal.inc

* ---------------------------------------------------------------- element and bus
* the transducer's own thermal noise is excluded
vsrc src 0 dc 0 ac 1
xel  ROWBUS src pzt_element_quiet
cbus ROWBUS 0 4.5p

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
