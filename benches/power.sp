* power.sp  standby and active supply currents from one transient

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

* ---------------------------------------------------------------- quiet element
vsrc drive 0 dc 0
xel  ROWBUS drive pzt_element
cbus ROWBUS 0 4.5p

xdut VDDA 0 VDDD 0 ROWBUS OUT CLK RST_N RX_EN READY rx_row
cload OUT 0 300p

.control
set num_threads=1
tran 0.5n 5u 0 5n
* asleep: held by the precharge from 2 ns, judged 0.5 to 1.2 us
meas tran i_sleep avg i(vdda) from=0.5u to=1.2u
* awake and idle after READY, with the clock stopped
meas tran i_awake avg i(vdda) from=3u to=5u
meas tran t_ready when v(READY)=0.9 rise=1
let ready_ns = t_ready * 1e9
let standby_ua = -i_sleep * 1e6
let active_mw = -i_awake * 1e3 * v(vdda)[0]
let active_ma = -i_awake * 1e3
echo "standby_ua = $&standby_ua"
echo "active_mw = $&active_mw"
echo "active_ma = $&active_ma"
echo "ready_ns = $&ready_ns"
.endc
.end
