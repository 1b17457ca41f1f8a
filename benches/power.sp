* power.sp  standby and active supply currents from one transient
* ============================================================================

.include $ROOT/benches/cells.inc
.include $ROOT/spice/rx_row.spice
.include $ROOT/spice/rx_logic.spice
.include $ROOT/benches/logic.inc
.include $ROOT/benches/element.inc

* ---------------------------------------------------------------- supplies, clock, reset, enable, load
.include $ROOT/benches/awake.inc

* ---------------------------------------------------------------- quiet element
vsrc drive 0 dc 0
xel  ROWBUS drive pzt_element
cbus ROWBUS 0 4.5p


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
