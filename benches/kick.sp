* kick.sp  follower ring-down into the cable as a lossless line
* ============================================================================
.include $ROOT/benches/cells.inc
.include $ROOT/spice/rx_row.spice
.include $ROOT/benches/element.inc

* ---------------------------------------------------------------- supply and controls
* awake: en high, both precharges released, bus connected
vdda VDDA 0 {vdd}
ven  en      0 {vdd}
vpl  pre_lna 0 0
vpd  pre_drv 0 0
vcon connect 0 {vdd}

xdut VDDA 0 ROWBUS OUT en pre_lna pre_drv connect rx_analog

* ---------------------------------------------------------------- quiet element
vsrc src 0 dc 0
xel  ROWBUS src pzt_element
cbus ROWBUS 0 4.5p

* ---------------------------------------------------------------- DC feeds
* Bench only: they hold the released nodes at their levels for the operating
* point. They are 1 nS conductances, not the 1 GH of the small-signal benches,
* because an inductor that large, or a controlled source in series, stalls the
* transient where the line's returns arrive; over the 740 ns run they move no
* node by more than a microvolt.
rinp xdut.inp   xdut.vcmi 1g
rdrv xdut.drvin xdut.vdrv 1g
bfb  xdut.fb 0  i = 1n * (v(xdut.fb) - v(xdut.lna_out) + v(xdut.vmid) - v(xdut.vcmi))
rfeedp xdut.xdrv.vp xdut.xdrv.p 1g

* ---------------------------------------------------------------- cable
* 75 ohm, 375 nH/m and 66.7 pF/m over 4.5 m: 300 pF in total and 22.5 ns of
* delay, without loss and open at the far end. rel and abs at 10 thin out the
* line's breakpoints; at their defaults of 1 the step falls to 1e-23 s where
* the kick returns.
tcable OUT 0 far 0 z0=75 td=22.5n rel=10 abs=10

* ---------------------------------------------------------------- kick
* 2 pC into OUT at 40 ns, a 2 mA pulse of 1 ns with 0.2 ns edges, whose
* spectrum reaches past 1 GHz, where the follower's output turned negative
ikick 0 OUT pulse(0 2m 40n 0.2n 0.2n 0.8n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save OUT far
tran 10p 740n 0 20p
wrdata kick.dat v(OUT) v(far)
.endc
.end
