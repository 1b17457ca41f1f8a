* p1db.sp  input 1 dB compression at 7.5 MHz after a real wake-up
* ============================================================================

.include $ROOT/benches/cells.inc
.include $ROOT/spice/rx_row.spice
.include $ROOT/spice/rx_logic.spice
.include $ROOT/benches/logic.inc
.include $ROOT/benches/element.inc

* ---------------------------------------------------------------- supplies, clock, reset, enable, load
.include $ROOT/benches/awake.inc

* ---------------------------------------------------------------- element and tone
* From 3 us the tone steps up every 1.2 us, from about 10 to 300 mVpp on the bus
* (the drive amplitude is 3.3 times the bus amplitude at resonance).
venv env 0 pwl(0 0 3u 0 3.001u 0.01667 4.200u 0.01667 4.201u 0.03333 5.400u 0.03333
+ 5.401u 0.06667 6.600u 0.06667 6.601u 0.1 7.800u 0.1 7.801u 0.13333 9.000u 0.13333
+ 9.001u 0.16667 10.200u 0.16667 10.201u 0.2 11.400u 0.2 11.401u 0.25 12.600u 0.25
+ 12.601u 0.33333 13.800u 0.33333 13.801u 0.41667 15.000u 0.41667 15.001u 0.5 16.200u 0.5
+ 16.201u 0)
btone drive 0 v = v(env) * sin(2 * pi * 7.5e6 * time)
xel   ROWBUS drive pzt_element
cbus  ROWBUS 0 4.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save OUT ROWBUS READY env
tran 0.2n 16.30u 0 1n
wrdata p1db.dat v(OUT) v(ROWBUS) v(READY) v(env)
.endc
.end
