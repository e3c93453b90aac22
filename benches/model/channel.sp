model_channel: ${title}
* ============================================================================
* channel.sp  Detection to rate comparator at 100/s, filled in by model.py
* ============================================================================

.include ${header}
${netlist_line}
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

* Threshold from a bench reference at the code-12 tap, as in the linearity bench
vth0 vth0 0 pwl(0 0 200u {vmid - 0.048})
rth  vth0 vth 1meg

* Input through 20 kOhm: quiet, then the 100/s template from ${spikes_on} s
xrec vs0 vm0 spikes
rs   vs0 vin 20k

* Servo level of the filter output before the spikes
vsv  servo 0 pwl(0 0 200u ${servo_level})

${blocks}
.control
${osdi}set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
save v(vrate) v(pulse)
tran 100u ${stop} 0 ${max_step} uic
wrdata channel.txt v(vrate) v(pulse)
.endc
.end
