fit_pulse: one detected spike through the pulse former and filter for the model
* ============================================================================
* fit_pulse.sp  One pulse and the filter's response to it
* ============================================================================

.include ${header}
.include ${netlist}
.include spikes.spice

* Supply and references ramp up in 200 us from zero, and the transient
* starts there without an operating point (uic), as in the linearity bench
vdd  vdd 0 pwl(0 0 200u {vdd})
vm   vm0 0 pwl(0 0 200u {vmid})
rm   vm0 vmid 1k
cm   vmid 0 1p
vr   vr0 0 pwl(0 0 200u {vref})
rr   vr0 vref 1k
cr   vref 0 1p
vt   vt0 0 pwl(0 0 200u {vtarget})
rt   vt0 vtarget 1k
ct   vtarget 0 1p
ib   0 ibias pwl(0 0 200u {ibias})

* Threshold at code 12 through 1 MOhm, as in the channel benches
vth0 vth0 0 pwl(0 0 200u {vmid - 0.048})
rth  vth0 vth 1meg

* Input: the one spike of the 100/s template at ${spike} s
xrec vs0 vm0 spikes
rs   vs0 vin 20k

* Blocks as in the channel
xbias vdd 0 ibias ib_det ib_pf ib_ramp ib_ota ib_otr ib_rc bias
xdet  vdd 0 vin vth ib_det det detect_comparator
xpf   vdd 0 vmid vref det ib_pf ib_ramp vpulse pulse pulse_former
xfilt vdd 0 vpulse ib_ota vrate rate_filter
xrepl vdd 0 vtarget ib_otr vtref rate_filter
xrc   vdd 0 vrate vtref ib_rc rate_hi rate_comparator

* Wire loads as estimated for the channel
xcw1 vmid   0 cparasitic c=100f
xcw2 vref   0 cparasitic c=50f
xcw3 vin    0 cparasitic c=20f
xcw4 ib_ota 0 cparasitic c=10f
xcw5 ib_otr 0 cparasitic c=10f

* Filter pre-charge as in the linearity bench, released between 80 and 100 ms
.ic v(xfilt.vc)={vmid + 0.18} v(xrepl.vc)={vtarget + 0.18} v(xpf.ramp)=0
vhold hold 0 pwl(0 0 250u 0 300u 1 80m 1 100m 0)
bsf 0 xfilt.vc i = 1u * v(hold) * tanh((v(vmid) - v(vrate)) / 50m)
bsr 0 xrepl.vc i = 1u * v(hold) * tanh((v(vtarget) - v(vtref)) / 50m)

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
save v(vpulse) v(vmid) v(pulse) v(det) v(vin) v(vth) v(vrate)
tran 100u ${stop} 0 1m uic
wrdata fit_pulse.txt v(vpulse) v(vmid) v(pulse) v(det) v(vin) v(vth) v(vrate)
.endc
.end
