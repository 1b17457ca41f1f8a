* echo.sp  echo bursts through the whole channel after a real wake-up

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

* ---------------------------------------------------------------- element and echoes
* Ten-cycle bursts: 20 mVpp on the bus at 3 us, 1 Vpp at 5 us, and 60 mVpp
* 2 us after the end of the strong one.
venv env 0 pwl(0 0 3.000u 0 3.001u 0.03333 4.333u 0.03333 4.334u 0 5.000u 0
+ 5.001u 1.66667 6.333u 1.66667 6.334u 0 8.333u 0 8.334u 0.1 9.667u 0.1 9.668u 0)
becho drive 0 v = v(env) * sin(2 * pi * 7.5e6 * time)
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
tran 0.2n 10.17u 0 1n
wrdata echo.dat v(OUT) v(ROWBUS) v(READY) v(env)
.endc
.end
