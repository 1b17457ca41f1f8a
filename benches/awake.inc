* awake.inc  supplies, sequencer inputs and load for one wake-up at 1.31 us
* ============================================================================

* ---------------------------------------------------------------- supplies
* VDDD defaults to VDDA; the supply crossings set it apart
.param vddd = {vdd}
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* ---------------------------------------------------------------- clock, reset, enable
* 50 ohm sources with 1 ns edges. Power-up counts as a reset, so RX_EN rises
* after the hold, at 1.31 us; the clock stops 1.3 us after that, 0.7 us
* after READY.
vclk  clk_src 0 pulse(0 {vddd} 5n 1n 1n 9n 20n 130)
rclk  clk_src CLK 50
vrst  rst_src 0 pwl(0 0 100n 0 101n {vddd})
rrst  rst_src RST_N 50
vrxen rxen_src 0 pwl(0 0 1.31u 0 1.311u {vddd})
rrxen rxen_src RX_EN 50

xdut VDDA 0 VDDD 0 ROWBUS OUT CLK RST_N RX_EN READY rx_row
cload OUT 0 300p
