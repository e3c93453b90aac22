rate_offset: rate path trip point against vtarget, coarse then fine ramps
* ============================================================================
* rate_offset.sp  Rate path input-referred offset from two ramp pairs
* ============================================================================

* Supply and references
vdd  vdd 0 {vdd}
vt   vt0 0 {vtarget}
rt   vt0 vtarget 1k
ib   0 ibias {ibias}

* Bias cell; the outputs that no block here uses sink into vdd
xbias vdd 0 ibias vdd vdd vdd ib_ota ib_otr ib_rc bias

* Input ramps up and back by span around center after settling. The filter
* lags a ramp by its rate times tau each way, so the trip is the mean of the
* two edges. A DC sweep is not used, since ngspice finds no operating point
* for this circuit at reltol 1e-4 and falls back to an unsettled one.
.param center={vtarget} span=50m settle=0.2 sweep=0.4
vin  vs0 0 pwl(0 {center - span} {settle} {center - span}
+ {settle + sweep} {center + span} {settle + 2 * sweep} {center - span})
rin  vs0 vpulse 360k

* Rate path: filter, replica on vtarget, comparator
xfilt vdd 0 vpulse  ib_ota vrate rate_filter
xrepl vdd 0 vtarget ib_otr vtref rate_filter
xrc   vdd 0 vrate vtref ib_rc rate_hi rate_comparator

.ic v(vrate)={center} v(vtref)={vtarget}

.control
set num_threads=1
save v(vpulse) v(rate_hi) v(vdd) v(vt0)

* Coarse pair, 250 mV/s over 100 mV
tran 100u 1.0 0 500u
let level = v(rate_hi) / v(vdd)
meas tran coarse_rise find v(vpulse) when level = 0.5 rise = 1 td = 0.2
meas tran coarse_fall find v(vpulse) when level = 0.5 fall = 1 td = 0.6
let coarse = (coarse_rise + coarse_fall) / 2

* Fine pair, 10 mV/s over 3 mV around the coarse trip
alterparam center = $&coarse
alterparam span = 1.5m
alterparam settle = 0.15
alterparam sweep = 0.3
reset
tran 100u 0.75 0 500u
let level = v(rate_hi) / v(vdd)
meas tran fine_rise find v(vpulse) when level = 0.5 rise = 1 td = 0.15
meas tran fine_fall find v(vpulse) when level = 0.5 fall = 1 td = 0.45
let offset_mv = 1e3 * ((fine_rise + fine_fall) / 2 - v(vt0)[0])
let hysteresis_uv = 1e6 * (fine_rise - fine_fall)
print offset_mv hysteresis_uv
.endc
.end
