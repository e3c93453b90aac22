filter_step: rate filter step response, 8 mV into vpulse
* ============================================================================
* filter_step.sp  Rate filter time constant from an 8 mV step
* ============================================================================

* Supply and references
vdd  vdd 0 {vdd}
vt   vt0 0 {vtarget}
rt   vt0 vtarget 1k
* vtarget's pin capacitance: with only the comparator's gates on the node,
* its kickback at the trip stopped one mismatch sample on 'timestep too small'
ct   vtarget 0 1p
ib   0 ibias {ibias}

* Bias cell; the outputs that no block here uses sink into vdd
xbias vdd 0 ibias vdd vdd vdd ib_ota vdd ib_rc bias

* Step input through 360 kOhm, the pulse string's tap impedance, at 300 ms
vin  vs0 0 pwl(0 {vmid} 300m {vmid} 300.001m {vmid + 8m})
rin  vs0 vpulse 360k

* Filter under test, loaded by the rate comparator
xfilt vdd 0 vpulse ib_ota vrate rate_filter
xrc   vdd 0 vrate vtarget ib_rc rate_hi rate_comparator

* Hold vrate and the capacitor node for the operating point, which Newton
* does not find otherwise
.ic v(vrate)={vmid} v(xfilt.vc)={vmid + 0.2}

* Filter pre-charge: a bench servo drives the capacitor node until vrate
* sits on its input, and lets go between 100 and 120 ms, 130 ms before the
* pre-step window (250 to 300 ms). From the .ic alone a filter with a slow
* tail was still moving by millivolts at the step.
vhold hold 0 pwl(0 0 250u 0 300u 1 100m 1 120m 0)
bsf 0 xfilt.vc i = 1u * v(hold) * tanh((v(vs0) - v(vrate)) / 50m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vrate)
tran 50u 0.55 0 200u
wrdata filter_step.txt v(vrate)
.endc
.end
