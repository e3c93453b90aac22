linearity: filter mean against periodic spike rate, 20 to 200/s
* ============================================================================
* linearity.sp  Detection, pulse former and filter over five spike rates
* ============================================================================

.include $ROOT/tests/cases/periodic_20.spice
.include $ROOT/tests/cases/periodic_50.spice
.include $ROOT/tests/cases/periodic_100.spice
.include $ROOT/tests/cases/periodic_150.spice
.include $ROOT/tests/cases/periodic_200.spice

* Run selector (0 quiet, 1 to 5 the templates below) and the starting
* levels of vrate and vtref, set from the runs before
.param sel    = 0
.param rate   = 0
.param vz     = {vmid + 0.010}
.param vzt    = {vtarget + 0.010}
.param area   = 40e-6

* Supply and references ramp up in 200 us. With the supply on at time zero
* the operating point fails on the pulse former's T-switch node.
vdd  vdd 0 pwl(0 0 200u {vdd})
vm   vm0 0 pwl(0 0 200u {vmid})
rm   vm0 vmid 1k
vr   vr0 0 pwl(0 0 200u {vref})
rr   vr0 vref 1k
vt   vt0 0 pwl(0 0 200u {vtarget})
rt   vt0 vtarget 1k
ib   0 ibias pwl(0 0 200u {ibias})

* Threshold from a bench reference at the code-12 tap (vmid - 48 mV). The
* 1 MOhm source is above the DAC's tap impedance (about 0.45 MOhm), so the
* comparator's kick-back on vth is not understated.
vth0 vth0 0 pwl(0 0 200u {vmid - 0.048})
rth  vth0 vth 1meg

* Input through 20 kOhm: mid-level alone, or one periodic template gated
* on at 40 ms, while the servo below still holds the filter
.if (sel == 1)
xrec rec vm0 periodic_20
.elseif (sel == 2)
xrec rec vm0 periodic_50
.elseif (sel == 3)
xrec rec vm0 periodic_100
.elseif (sel == 4)
xrec rec vm0 periodic_150
.elseif (sel == 5)
xrec rec vm0 periodic_200
.else
vq   rec vm0 0
.endif
vgate gate 0 pwl(0 0 39.9m 0 40m 1)
bspk vs0 vm0 v = v(rec, vm0) * v(gate)
rs   vs0 vin 20k

* Blocks under test, wired as in the channel
xbias vdd 0 ibias ib_det ib_pf ib_ramp ib_ota ib_otr ib_rc bias
xdet  vdd 0 vin vth ib_det det detect_comparator
xpf   vdd 0 vmid vref det ib_pf ib_ramp vpulse pulse pulse_former
xfilt vdd 0 vpulse ib_ota vrate rate_filter

* Filter load: the rate comparator against the replica filter, since the
* comparator's gate current into vrate depends on its state
xrepl vdd 0 vtarget ib_otr vtref rate_filter
xrc   vdd 0 vrate vtref ib_rc rate_hi rate_comparator

* Wire loads as estimated for the channel
xcw1 vmid   0 cparasitic c=100f
xcw2 vref   0 cparasitic c=50f
xcw3 vin    0 cparasitic c=20f
xcw4 ib_ota 0 cparasitic c=10f
xcw5 ib_otr 0 cparasitic c=10f

* Start every run with the ramp above its trip point, so the pulse former's
* own clear holds the flip-flop reset through the supply ramp and no pulse
* fires before the first spike. A bench servo then drives each capacitor
* node until vrate follows vpulse through a 10 ms low-pass and vtref sits
* on vtarget, and lets go between 80 and 100 ms: the divided currents slew
* the 23 pF node at about 2 mV/ms, too slow to start from a guess at every
* corner, and the mirror gates need tens of milliseconds to settle from the
* supply ramp (released at 40 ms, the output came back 4.5 mV high at
* slow_cold). The servo follows the pulse train's own mean, because a servo
* held off the filter's balance leaves a slow tail: held 10 mV high, the
* zero-rate level read 1.8 mV low 0.3 s later. The spikes start at 40 ms,
* so that the inner nodes settle with the pulse train on. Each run stops
* 100 ms after the release (0.2 s at 20/s) on a whole number of periods,
* because every detected spike costs thousands of time steps.
.ic v(xfilt.vc)={vz + area * rate + 0.18} v(xrepl.vc)={vzt + 0.18}
+ v(xpf.ramp)={vref} v(vlp)={vmid}
evp  vpb 0 vpulse 0 1
rlp  vpb vlp 1meg
clp  vlp 0 10n
vhold hold 0 pwl(0 0 250u 0 300u 1 80m 1 100m 0)
bsf 0 xfilt.vc i = 1u * v(hold) * tanh((v(vlp) - v(vrate)) / 50m)
bsr 0 xrepl.vc i = 1u * v(hold) * tanh((v(vtarget) - v(vtref)) / 50m)

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
save v(vrate) v(vtref) v(pulse)

* Zero-rate level
tran 100u 0.401 0 100u
meas tran zero_v avg v(vrate) from=0.3 to=0.4
meas tran zero_t avg v(vtref) from=0.3 to=0.4
wrdata linearity_0.txt v(vrate)
set zero_level = $&zero_v
alterparam vz = $&zero_v
alterparam vzt = $&zero_t

* Pulse area from the slowest rate, for the starting levels of the others
alterparam sel = 1
alterparam rate = 20
reset
tran 100u 0.301 0 100u
meas tran mean_20 avg v(vrate) from=0.2 to=0.3
wrdata linearity_20.txt v(vrate) v(pulse)
let area_vs = (mean_20 - $zero_level) / 20
alterparam area = $&area_vs

alterparam sel = 2
alterparam rate = 50
reset
tran 100u 0.201 0 100u
wrdata linearity_50.txt v(vrate) v(pulse)

alterparam sel = 3
alterparam rate = 100
reset
tran 100u 0.201 0 100u
wrdata linearity_100.txt v(vrate) v(pulse)

alterparam sel = 4
alterparam rate = 150
reset
tran 100u 0.201 0 100u
wrdata linearity_150.txt v(vrate) v(pulse)

alterparam sel = 5
alterparam rate = 200
reset
tran 100u 0.201 0 100u
wrdata linearity_200.txt v(vrate) v(pulse)
.endc
.end
