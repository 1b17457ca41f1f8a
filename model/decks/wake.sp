* wake.sp  the transistors' quiet wake-up after the least sleep, for the model
* ============================================================================
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/rx_row.spice
.include $ROOT/spice/rx_logic.spice
.include $ROOT/benches/element.inc

* the sequencer's compiled design, as in the benches
.model rx_seq_cosim d_cosim simulation="ivlng"
+      sim_args=["$COSIM"]

* ---------------------------------------------------------------- timing
* The first half of the wake bench: an awake phase with a 1 Vpp echo from 2.0
* to 3.5 us, RX_EN low from 4.01 to 5.01 us (the least sleep), and the quiet
* wake-up judged to 25.01 us. The clock stops 1.4 us after RX_EN, so that a
* READY as late as 50 cycles still rises with the clock running.

* ---------------------------------------------------------------- supplies, clock, reset, enable
.param vddd = {vdd}
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vclk  clk_src 0 pulse(0 {vddd} 5n 1n 1n 9n 20n 320)
rclk  clk_src CLK 50
vrst  rst_src 0 pwl(0 0 100n 0 101n {vddd})
rrst  rst_src RST_N 50
vrxen rxen_src 0 pwl(0 0 1.31u 0 1.311u {vddd} 4.01u {vddd} 4.011u 0 5.01u 0 5.011u {vddd})
rrxen rxen_src RX_EN 50

* ---------------------------------------------------------------- element and echo
vgate gate 0 pwl(0 0 2u 0 2.001u 1 3.5u 1 3.501u 0)
bburst drive 0 v = 1.65 * v(gate) * sin(2 * pi * 7.5e6 * time)
xel   ROWBUS drive pzt_element
cbus  ROWBUS 0 4.5p

xdut VDDA 0 VDDD 0 ROWBUS OUT CLK RST_N RX_EN READY rx_row
cload OUT 0 300p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save OUT RX_EN READY
tran 0.2n 25.1u 0 2n
wrdata wake.dat v(OUT) v(RX_EN) v(READY)
.endc
.end
