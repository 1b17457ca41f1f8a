* echo.sp  echo bursts through the whole channel after a real wake-up
* ============================================================================

.include $ROOT/benches/cells.inc
.include $ROOT/spice/rx_row.spice
.include $ROOT/spice/rx_logic.spice
.include $ROOT/benches/logic.inc
.include $ROOT/benches/element.inc

* ---------------------------------------------------------------- supplies, clock, reset, enable, load
.include $ROOT/benches/awake.inc

* ---------------------------------------------------------------- element and echoes
* Ten-cycle bursts: 20 mVpp on the bus at 3 us, 1 Vpp at 5 us, and 60 mVpp
* 2 us after the end of the strong one.
venv env 0 pwl(0 0 3.000u 0 3.001u 0.03333 4.333u 0.03333 4.334u 0 5.000u 0
+ 5.001u 1.66667 6.333u 1.66667 6.334u 0 8.333u 0 8.334u 0.1 9.667u 0.1 9.668u 0)
becho drive 0 v = v(env) * sin(2 * pi * 7.5e6 * time)
xel   ROWBUS drive pzt_element
cbus  ROWBUS 0 4.5p

* The level after the strong burst hangs on the charge of the floating nodes,
* which the default reltol of 1e-3 leaves up to 12 mV off at OUT; at 1e-5 it
* agrees within 0.6 mV with 1e-6 and a 0.25 ns step.
.option reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save OUT ROWBUS READY env
* terminals of every device on a signal node, for the stress figures
save VDDA xdut.connect xdut.pre_drv xdut.pre_lna xdut.xana.plate xdut.xana.inp
+ xdut.xana.fb xdut.xana.lna_out xdut.xana.drvin xdut.xana.vbus xdut.xana.vcmi
+ xdut.xana.vmid xdut.xana.vdrv xdut.xana.vplate xdut.xana.xsw.connect_b
+ xdut.xana.xlna.tail xdut.xana.xlna.fold_l xdut.xana.xlna.fold_r xdut.xana.xlna.src_r
+ xdut.xana.xlna.vcn_r xdut.xana.xlna.vcp_r xdut.xana.xpre.pre_drv_b
+ xdut.xana.xpre.pre_lna_b xdut.xana.xdrv.a xdut.xana.xdrv.kd
tran 0.2n 10.17u 0 1n
wrdata echo.dat v(OUT) v(ROWBUS) v(READY) v(env)
wrdata stress.dat all
.endc
.end
