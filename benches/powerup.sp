* powerup.sp  first wake-up after the supplies ramp from 0 V
* ============================================================================

.include $ROOT/benches/cells.inc
.include $ROOT/spice/rx_row.spice
.include $ROOT/spice/rx_logic.spice
.include $ROOT/benches/logic.inc
.include $ROOT/benches/element.inc

* ---------------------------------------------------------------- timing
*   0 to 10 us   VDDA and VDDD ramp together from 0 V, every node at 0 V
*   12 us        RST_N released
*   t_rx         RX_EN rises a wait after both supplies reach 1.62 V, and
*                is judged to 20 us after it
* With tone = 1 a 20 mVpp tone is on the bus from 310 ns before RX_EN.
* The clock runs through the reset hold and again from 100 ns before RX_EN
* to 1.2 us after it.
.param vddd   = {vdd}
.param tone   = 0
.param wait   = 10u
.param ramp   = 10u
.param t_up   = {ramp * 1.62 / min(vdd, vddd)}
.param t_rx   = {wait + t_up}
.param t_end  = {t_rx + 20.1u}
* A quiet run takes long steps through the sleep; the tone needs 2 ns.
.param t_step = {tone > 0 ? 2n : max(1u, wait / 1000)}

* ---------------------------------------------------------------- supplies
vdda VDDA 0 pwl(0 0 {ramp} {vdd})
vddd VDDD 0 pwl(0 0 {ramp} {vddd})

* ---------------------------------------------------------------- clock, reset, enable
* 50 ohm sources with 1 ns edges
vclk1 clk_src clk_mid pulse(0 {vddd} 11u 1n 1n 9n 20n 200)
vclk2 clk_mid 0       pulse(0 {vddd} {t_rx - 100n} 1n 1n 9n 20n 65)
rclk  clk_src CLK 50
vrst  rst_src 0 pwl(0 0 12u 0 12.001u {vddd})
rrst  rst_src RST_N 50
vrxen rxen_src 0 pwl(0 0 {t_rx} 0 {t_rx + 1n} {vddd})
rrxen rxen_src RX_EN 50

* ---------------------------------------------------------------- element
* 66 mVpp of acoustic drive gives about 20 mVpp on the bus
vtone drive 0 sin(0 {0.033 * tone} 7.5meg {t_rx - 310n})
xel   ROWBUS drive pzt_element
cbus  ROWBUS 0 4.5p

xdut VDDA 0 VDDD 0 ROWBUS OUT CLK RST_N RX_EN READY rx_row
cload OUT 0 300p

* every node starts at 0 V; the control block's tran would round t_end to six digits
.tran 1n {t_end} 0 {t_step} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* times near 1 s need twelve digits to resolve a nanosecond
option numdgt=12
save OUT ROWBUS RX_EN READY VDDA VDDD drive
run
wrdata powerup.dat v(OUT) v(ROWBUS) v(RX_EN) v(READY) v(VDDA) v(VDDD) v(drive)
.endc
.end
