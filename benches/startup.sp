* startup.sp   bias start-up after a supply ramp
* ============================================================================
.include $ROOT/benches/cells.inc

.csparam ramp_end = {ramp}
.csparam run_end  = {ramp + 30u}

* ---------------------------------------------------------------- supply and cell
vdda VDDA 0 pwl(0 0 {ramp} {vdd})
xbias VDDA 0 vbn vbp vmid vcmi vdrv vbus vplate bias_gen

* gate load of the two mirror consumers
cload_vbn vbn 0 0.4p
cload_vbp vbp 0 0.2p

* ---------------------------------------------------------------- current probe
* Bench-side unit copy of the vbn diode. Its drain sits on a supply that is
* steady from t = 0, so the reading follows vbn alone.
vmeter_supply meter 0 dc {vdd/2}
vmeter        meter probe 0
xprobe probe vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save i(vmeter) i(vdda)

* An aborted run leaves these failing values in place.
let t_bias_us = 2e6 * run_end
let iref_ua   = -1
let idd_ua    = -1

* every node starts at 0 V
tran 10n $&run_end 0 20n uic

* ---------------------------------------------------------------- final values
let n        = length(time)
let t_end    = time[n - 1]
let t_from   = t_end - 1u
* A failed meas keeps these presets, which the checks below reject.
let iref     = -1e-6
let idd_avg  = 1e-6
meas tran iref    find i(vmeter) at=$&t_end
meas tran idd_avg avg  i(vdda)   from=$&t_from to=$&t_end

* ---------------------------------------------------------------- settling time
* The reading counts as settled after the first sample that follows the last
* one outside the 5% band. A current that never starts, or that leaves the
* band within 10 us of the end, is reported as twice the run length.
let index    = vector(n)
let outside  = abs(i(vmeter) - iref) gt 0.05 * abs(iref)
let last     = vecmax(outside * index)
let t_settle = time[last + 1] - ramp_end
if t_settle < 0
  let t_settle = 0
end
if iref < 1u
  let t_settle = 2 * t_end
end
if time[last + 1] > t_end - 10u
  let t_settle = 2 * t_end
end
if idd_avg > 0
  let t_settle = 2 * t_end
end

let t_bias_us = t_settle * 1e6
let iref_ua   = iref * 1e6
let idd_ua    = -idd_avg * 1e6
echo "t_bias_us = $&t_bias_us"
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"
.endc
