* wake.sp  settling and gain after the least sleep, whole channel and sequencer
* ============================================================================

.include $ROOT/benches/cells.inc
.include $ROOT/spice/rx_row.spice
.include $ROOT/spice/rx_logic.spice
.include $ROOT/benches/logic.inc
.include $ROOT/benches/element.inc

* ---------------------------------------------------------------- timing
* One transient holds every wake-up, because a reset of the circuit loses the
* co-simulation. The last two follow an awake phase with a 1 Vpp echo on the
* bus and the least sleep (1 us, 50 clock edges).
*   0.1 us     reset released; power-up counts as a reset, so the hold runs
*   1.31 us    first wake-up, its held levels judged; echo 2.0 to 3.5 us,
*              RX_EN falls at 4.01 us
*   5.01 us    quiet wake-up, judged to 25.01 us
*   25.1 us    echo 25.1 to 26.6 us, RX_EN falls at 27.31 us
*   28.31 us   wake-up with a 20 mVpp tone on the bus from 28.0 us, judged to 48.31 us
* The clock runs in two trains, each to 1.3 us after a wake-up, so that a
* READY count of up to 60 cycles still completes.

* ---------------------------------------------------------------- supplies
* VDDD defaults to VDDA; the supply crossings set it apart
.param vddd = {vdd}
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}

* ---------------------------------------------------------------- clock, reset, enable
* 50 ohm sources with 1 ns edges
vclk1 clk_src clk_mid pulse(0 {vddd} 5n 1n 1n 9n 20n 316)
vclk2 clk_mid 0       pulse(0 {vddd} 25.005u 1n 1n 9n 20n 231)
rclk  clk_src CLK 50
vrst  rst_src 0 pwl(0 0 100n 0 101n {vddd})
rrst  rst_src RST_N 50
vrxen rxen_src 0 pwl(0 0 1.31u 0 1.311u {vddd} 4.01u {vddd} 4.011u 0 5.01u 0 5.011u {vddd}
+                    27.31u {vddd} 27.311u 0 28.31u 0 28.311u {vddd})
rrxen rxen_src RX_EN 50

* ---------------------------------------------------------------- element and echoes
* strong echoes: 3.3 Vpp of acoustic drive gives about 1 Vpp on the bus
vgate gate 0 pwl(0 0 2u 0 2.001u 1 3.5u 1 3.501u 0 25.1u 0 25.101u 1 26.6u 1 26.601u 0)
bburst drive tone v = 1.65 * v(gate) * sin(2 * pi * 7.5e6 * time)
* 66 mVpp of drive gives about 20 mVpp on the bus
vtone tone 0 sin(0 0.033 7.5meg 28.0u)
xel   ROWBUS drive pzt_element
cbus  ROWBUS 0 4.5p

xdut VDDA 0 VDDD 0 ROWBUS OUT CLK RST_N RX_EN READY rx_row
cload OUT 0 300p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save OUT ROWBUS RX_EN READY
+    xdut.en xdut.pre_lna xdut.pre_drv xdut.connect
+    xdut.xana.inp xdut.xana.fb xdut.xana.lna_out xdut.xana.drvin xdut.xana.plate
+    xdut.xana.vcmi xdut.xana.vmid xdut.xana.vdrv xdut.xana.vbus xdut.xana.vplate
tran 0.2n 48.4u 0 2n
wrdata wake.dat v(OUT) v(ROWBUS) v(RX_EN) v(READY)
+      v(xdut.en) v(xdut.pre_lna) v(xdut.pre_drv) v(xdut.connect)
+      v(xdut.xana.inp) v(xdut.xana.fb) v(xdut.xana.lna_out) v(xdut.xana.drvin) v(xdut.xana.plate)
+      v(xdut.xana.vcmi) v(xdut.xana.vmid) v(xdut.xana.vdrv) v(xdut.xana.vbus) v(xdut.xana.vplate)
.endc
.end
