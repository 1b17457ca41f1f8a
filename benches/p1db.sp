* p1db.sp  input 1 dB compression at 7.5 MHz after a real wake-up

.include $ROOT/spice/rx_row.spice
.include $ROOT/spice/rx_logic.spice
.include $ROOT/benches/logic.inc
.include $ROOT/benches/element.inc

* ---------------------------------------------------------------- supplies
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}

* ---------------------------------------------------------------- clock, reset, enable
* 50 ohm sources with 1 ns edges. Power-up counts as a reset, so RX_EN rises
* after the hold, at 1.31 us; the clock stops 0.7 us after that.
vclk  clk_src 0 pulse(0 {vdd} 5n 1n 1n 9n 20n 100)
rclk  clk_src CLK 50
vrst  rst_src 0 pwl(0 0 100n 0 101n {vdd})
rrst  rst_src RST_N 50
vrxen rxen_src 0 pwl(0 0 1.31u 0 1.311u {vdd})
rrxen rxen_src RX_EN 50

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

xdut VDDA 0 VDDD 0 ROWBUS OUT CLK RST_N RX_EN READY rx_row
cload OUT 0 300p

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
