fit_filter: rate filter steps of 40 mV for the model
* ============================================================================
* fit_filter.sp  Rate filter levels and 40 mV step response
* ============================================================================

.include ${header}
.include ${netlist}

vdd  vdd 0 {vdd}
vt   vt0 0 {vtarget}
rt   vt0 vtarget 1k
ct   vtarget 0 1p
ib   0 ibias {ibias}
xbias vdd 0 ibias vdd vdd vdd ib_ota vdd ib_rc bias

* Input through 360 kOhm, the pulse string's tap impedance: vmid, then a
* pulse-sized step of 40 mV at ${step_time} s
vin  vs0 0 pwl(0 {vmid} ${step_time} {vmid} ${step_end} {vmid + 40m})
rin  vs0 vpulse 360k

* Filter under test, loaded by the rate comparator
xfilt vdd 0 vpulse ib_ota vrate rate_filter
xrc   vdd 0 vrate vtarget ib_rc rate_hi rate_comparator

* Pre-charge as in the filter_step bench: the servo holds vrate on its
* input and lets go between 100 and 120 ms
.ic v(vrate)={vmid} v(xfilt.vc)={vmid + 0.2}
vhold hold 0 pwl(0 0 250u 0 300u 1 100m 1 120m 0)
bsf 0 xfilt.vc i = 1u * v(hold) * tanh((v(vs0) - v(vrate)) / 50m)

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
save v(vrate) v(vpulse)
tran 50u ${stop} 0 100u
wrdata fit_filter.txt v(vrate) v(vpulse)
.endc
.end
