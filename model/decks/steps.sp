* steps.sp  release steps of one wake-up, up to a chosen step, for the model
* ============================================================================
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/rx_row.spice
.include $ROOT/benches/element.inc

* ---------------------------------------------------------------- step times
* A first wake-up from 0.2 us sets every level, the channel sleeps from 2.2
* us, and the measured wake-up starts at 3.3 us. The step offsets after RX_EN
* (d_*) come from the sequencer; a step that this run leaves out is at 1 s.
.include $STEP_PARAMS
.param first = 0.2u
.param sleep = 2.2u

* ---------------------------------------------------------------- supply and controls
* 1 ns edges through 200 ohm stand in for the sequencer's buffers
vdda VDDA 0 {vdd}
ven  en_src 0 pwl(0 0 {first + d_en} 0 {first + d_en + 1n} {vdd}
+                 {sleep} {vdd} {sleep + 1n} 0 {t_en} 0 {t_en + 1n} {vdd})
vpl  pl_src 0 pwl(0 {vdd} {first + d_pre_lna} {vdd} {first + d_pre_lna + 1n} 0
+                 {sleep} 0 {sleep + 1n} {vdd} {t_pre_lna} {vdd} {t_pre_lna + 1n} 0)
vpd  pd_src 0 pwl(0 {vdd} {first + d_pre_drv} {vdd} {first + d_pre_drv + 1n} 0
+                 {sleep} 0 {sleep + 1n} {vdd} {t_pre_drv} {vdd} {t_pre_drv + 1n} 0)
vcon cn_src 0 pwl(0 0 {first + d_connect} 0 {first + d_connect + 1n} {vdd}
+                 {sleep} {vdd} {sleep + 1n} 0 {t_connect} 0 {t_connect + 1n} {vdd})
ren  en_src en      200
rpl  pl_src pre_lna 200
rpd  pd_src pre_drv 200
rcon cn_src connect 200

xdut VDDA 0 ROWBUS OUT en pre_lna pre_drv connect rx_analog
cload OUT 0 300p

* ---------------------------------------------------------------- element and tone
* From tone, a 7.5 MHz tone steps up every 0.8 us, from 30 to 400 mVpp on the
* bus (the drive amplitude is 3.3 times the bus amplitude at resonance).
venv env 0 pwl(0 0 {tone} 0 {tone + 1n} 0.0495 {tone + 0.8u} 0.0495
+ {tone + 0.801u} 0.099  {tone + 1.6u} 0.099  {tone + 1.601u} 0.165  {tone + 2.4u} 0.165
+ {tone + 2.401u} 0.231  {tone + 3.2u} 0.231  {tone + 3.201u} 0.297  {tone + 4.0u} 0.297
+ {tone + 4.001u} 0.363  {tone + 4.8u} 0.363  {tone + 4.801u} 0.4455 {tone + 5.6u} 0.4455
+ {tone + 5.601u} 0.5445 {tone + 6.4u} 0.5445 {tone + 6.401u} 0.66   {tone + 7.2u} 0.66
+ {tone + 7.201u} 0)
btone drive 0 v = v(env) * sin(2 * pi * 7.5e6 * time)
xel   ROWBUS drive pzt_element
cbus  ROWBUS 0 4.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save OUT ROWBUS env en pre_lna pre_drv connect
tran 0.2n $STOP 0 2n
wrdata steps.dat v(OUT) v(ROWBUS) v(env) v(en) v(pre_lna) v(pre_drv) v(connect)
.endc
.end
