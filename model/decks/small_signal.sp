* small_signal.sp  channel response and input noise for the model
* ============================================================================
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/rx_row.spice
.include $ROOT/benches/element.inc
.include $ROOT/benches/small_signal.inc

* ---------------------------------------------------------------- element and bus
* the transducer's own thermal noise is excluded, as in the noise row
vsrc src 0 dc 0 ac 1
xel  ROWBUS src pzt_element_quiet
cbus ROWBUS 0 4.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* bus to OUT, on the grid of the noise run
ac dec 40 1k 1g
let h_re = real(v(OUT) / v(ROWBUS))
let h_im = imag(v(OUT) / v(ROWBUS))
wrdata response.dat h_re h_im

noise v(OUT) vsrc dec 40 1k 1g
setplot noise1
wrdata output_noise.dat onoise_spectrum
.endc
.end
