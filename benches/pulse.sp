pulse: pulse former area from one detected spike
* ============================================================================
* pulse.sp  Pulse former area above mid-level for one spike
* ============================================================================

.include $ROOT/tests/cases/periodic_100.spice

* Supply and references ramp up in 200 us from zero, and the transient
* starts there without an operating point (uic), as the last-step deck does:
* no Newton or transient-fallback state, and the kit flip-flop decides while
* its supply rises. The first spike comes 4.8 ms after the ramp.
vdd  vdd 0 pwl(0 0 200u {vdd})
vm   vm0 0 pwl(0 0 200u {vmid})
* Each reference pin: the source's 1 kOhm and the pin's 1 pF. Without the
* capacitor, the extraction without end dummies stopped the channel on
* 'timestep too small' at vmid in the supply ramp (0.15 ms).
rm   vm0 vmid 1k
cm   vmid 0 1p
vr   vr0 0 pwl(0 0 200u {vref})
rr   vr0 vref 1k
cr   vref 0 1p
ib   0 ibias pwl(0 0 200u {ibias})

* Threshold at code 12 (vmid - 48 mV)
vt   vt0 vm0 -48m
rt   vt0 vth 1k

* Input: first spike of the 100/s recording at 5 ms, the next at 15 ms
xrec vs0 vm0 periodic_100
rs   vs0 vin 20k

* Bias; ib_otr and ib_rc end in the PMOS diodes of their user cells
xbias vdd 0 ibias ib_det ib_pf ib_ramp ib_ota ib_otr ib_rc bias
xotr ib_otr ib_otr vdd vdd sg13_lv_pmos w=10u l=20u ng=10 m=1
xrc  ib_rc  ib_rc  vdd vdd sg13_lv_pmos w=2u  l=10u ng=1  m=1

* Detector fires the pulse former; the rate filter loads vpulse
xdet vdd 0 vin vth ib_det det detect_comparator
xpf  vdd 0 vmid vref det ib_pf ib_ramp vpulse pulse pulse_former
xflt vdd 0 vpulse ib_ota vrate rate_filter

* No event-driven instance: the pulse must come out right on the analog
* solver alone, with the configuration's trtol of 1.

* Capacitor nodes: the ramp discharged, the filter output at mid-level and
* its capacitor node near the follower's gate voltage, about 0.18 V above
* its output at typical (0.29 V at slow_cold, 0.06 V at fast_hot); the
* filter settles the rest before the first reading.
.ic v(xpf.ramp)=0 v(vrate)=0.5 v(xflt.vc)=0.68

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Reset leakage: drain current of the T-switch device on the ramp
save v(vpulse) v(vmid) v(pulse) v(vdd) @n.xpf.xmrs0.nsg13_lv_nmos[ide]
tran 1u 8.5m uic
let leak = @n.xpf.xmrs0.nsg13_lv_nmos[ide]
wrdata pulse_wave.txt v(vpulse) v(vmid) v(pulse) v(vdd) leak
.endc
.end
