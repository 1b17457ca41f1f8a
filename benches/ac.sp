* ac.sp  small-signal gain and bandwidth, row bus to cable output
* ============================================================================
.include $ROOT/benches/cells.inc
.include $ROOT/spice/rx_row.spice
.include $ROOT/benches/element.inc

.include $ROOT/benches/small_signal.inc

* ---------------------------------------------------------------- element and bus
vsrc src 0 dc 0 ac 1
xel  ROWBUS src pzt_element
cbus ROWBUS 0 4.5p

.control
set num_threads=1
save OUT ROWBUS xdut.lna_out xdut.inp xdut.drvin

* sweep from 10 kHz, the figures of record
ac dec 40 10k 1g
let g = vdb(OUT) - vdb(ROWBUS)
let glna = vdb(xdut.lna_out) - vdb(xdut.inp)
let gdrv = vdb(OUT) - vdb(xdut.drvin)
meas ac g75 find g at=7.5e6
meas ac glna75 find glna at=7.5e6
meas ac gdrv75 find gdrv at=7.5e6
meas ac g1m find g at=1e6
let gcut = g1m - 3
meas ac fcut when g=gcut fall=last
let bw_mhz = fcut / 1e6
echo "gain_db = $&g75"
echo "bw_mhz = $&bw_mhz"
echo "lna_gain_db = $&glna75"
echo "drv_gain_db = $&gdrv75"

* the same from 1 Hz, where the DC feeds resonate with the capacitors
ac dec 40 1 1g
let g = vdb(OUT) - vdb(ROWBUS)
meas ac g1m_low find g at=1e6
let gcut_low = g1m_low - 3
meas ac fcut_low when g=gcut_low fall=last
let bw_from_1hz_mhz = fcut_low / 1e6
echo "bw_from_1hz_mhz = $&bw_from_1hz_mhz"
.endc
.end
