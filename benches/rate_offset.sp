rate_offset: rate path trip point against vtarget, slow triangle input
* ============================================================================
* rate_offset.sp  Rate path input-referred offset from a slow triangle
* ============================================================================

* Centre of the triangle, an offset from vtarget, set by the coarse run
.param xc = 0

* Supply and references ramp up in 200 us
vdd  vdd 0 pwl(0 0 200u {vdd})
vt   vt0 0 pwl(0 0 200u {vtarget})
rt   vt0 vtarget 1k
ib   0 ibias pwl(0 0 200u {ibias})

* Bias cell; the outputs that no block here uses sink into vdd
xbias vdd 0 ibias vdd vdd vdd ib_ota ib_otr ib_rc bias

* Input through 360 kOhm, the pulse string's tap impedance: xc - 3 mV to
* 250 ms, up to xc + 3 mV at 400 ms, back down at 550 ms. At 40 mV/s the
* filter lags by about 0.8 mV; the lag changes sign with the slope, so the
* mean of the two trip inputs holds the offset alone.
vin  vs0 vt0 pwl(0 {xc - 3m} 250m {xc - 3m} 400m {xc + 3m} 550m {xc - 3m})
rin  vs0 vpulse 360k

* Rate path: filter, replica on vtarget, comparator
xfilt vdd 0 vpulse  ib_ota vrate rate_filter
xrepl vdd 0 vtarget ib_otr vtref rate_filter
xrc   vdd 0 vrate vtref ib_rc rate_hi rate_comparator

* Filter pre-charge: a bench servo drives each capacitor node until vrate
* sits on its input and vtref on vtarget, and lets go between 100 and
* 120 ms. The divided currents alone slew the 23 pF node at about 2 mV/ms,
* and the mirror gates take tens of milliseconds to settle from the supply
* ramp: a release at 20 ms kicked both outputs by 11 mV.
.ic v(xfilt.vc)={vtarget + 0.18} v(xrepl.vc)={vtarget + 0.18}
vhold hold 0 pwl(0 0 250u 0 300u 1 100m 1 120m 0)
bsf 0 xfilt.vc i = 1u * v(hold) * tanh((v(vs0) - v(vrate)) / 50m)
bsr 0 xrepl.vc i = 1u * v(hold) * tanh((v(vtarget) - v(vtref)) / 50m)

.control
set num_threads=1

* Vectors declared before the first run live in the const plot and outlive
* the run that sets them
let xcoarse = 0
let coarse_mv = 0

* Coarse run: both filters settle to 200 ms with the input 3 mV below
* vtarget; the triangle is then centred where vrate meets vtref, filter
* offsets included
alterparam xc = 0
reset
save v(vrate) v(vtref) v(vs0) v(vt0)
tran 1m 200m 0 1m
meas tran coarse avg v(vrate) from=190m to=200m
meas tran coarse_t avg v(vtref) from=190m to=200m
meas tran coarse_in avg v(vs0) from=190m to=200m
meas tran coarse_vt avg v(vt0) from=190m to=200m
let xcoarse = coarse_t - coarse + coarse_in - coarse_vt
alterparam xc = $&xcoarse

* Fine run: the comparator trips once on the way up and once down
reset
save v(vs0) v(vt0) v(rate_hi) v(vdd)
tran 100u 550m 0 100u
meas tran vsup avg v(vdd) from=200m to=250m
let half = vsup / 2
meas tran t_up when v(rate_hi) = half rise=1 from=250m
meas tran t_dn when v(rate_hi) = half fall=1 from=400m
meas tran x_up find v(vs0) at=t_up
meas tran x_dn find v(vs0) at=t_dn
meas tran vtg find v(vt0) at=t_up
let offset_mv = 1e3 * ((x_up + x_dn) / 2 - vtg)
let coarse_mv = 1e3 * xcoarse
print coarse_mv offset_mv
.endc
.end
