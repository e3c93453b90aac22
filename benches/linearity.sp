linearity: filter mean against periodic spike rate, 20 to 200/s
* ============================================================================
* linearity.sp  Detection, pulse former and filter over five spike rates
* ============================================================================

.include $ROOT/tests/cases/linearity_20.spice
.include $ROOT/tests/cases/linearity_50.spice
.include $ROOT/tests/cases/linearity_100.spice
.include $ROOT/tests/cases/linearity_150.spice
.include $ROOT/tests/cases/linearity_200.spice

* Supply and references ramp up in 200 us from zero, and the transient
* starts there without an operating point (uic): with the supply on at time
* zero Newton's point fails on the pulse former's T-switch node, and the
* transient fallback can leave a latch undecided. With every source at zero,
* every node at zero is the consistent state, and the capacitor nodes take
* their .ic values.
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
vt   vt0 0 pwl(0 0 200u {vtarget})
rt   vt0 vtarget 1k
ct   vtarget 0 1p
ib   0 ibias pwl(0 0 200u {ibias})

* Threshold from a bench reference at the code-12 tap (vmid - 48 mV). The
* 1 MOhm source is above the DAC's tap impedance (about 0.45 MOhm), so the
* comparator's kick-back on vth is not understated.
vth0 vth0 0 pwl(0 0 200u {vmid - 0.048})
rth  vth0 vth 1meg

* Input through 20 kOhm: quiet to 0.3 s, then each template in turn, 20/s
* to 0.6 s and 50, 100, 150 and 200/s for 0.16 s each, the five in series.
* Each rate is read over its last 40 ms, 6.4 time constants at 18.8 ms
* after its first spike.
* One run carries the filter from rate to rate: a servo that set each
* rate's level left a slow tail in the filter's inner nodes (design notes,
* section 1.16).
xr20  r20  vm0  linearity_20
xr50  r50  r20  linearity_50
xr100 r100 r50  linearity_100
xr150 r150 r100 linearity_150
xr200 vs0  r150 linearity_200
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

* Filter pre-charge: a bench servo drives each capacitor node until vrate
* sits on vmid and vtref on vtarget, and lets go between 80 and 100 ms. The
* divided currents slew the 23 pF node at about 2 mV/ms, too slow to start
* from a guess at every corner.
.ic v(xfilt.vc)={vmid + 0.18} v(xrepl.vc)={vtarget + 0.18} v(xpf.ramp)=0
vhold hold 0 pwl(0 0 250u 0 300u 1 80m 1 100m 0)
bsf 0 xfilt.vc i = 1u * v(hold) * tanh((v(vmid) - v(vrate)) / 50m)
bsr 0 xrepl.vc i = 1u * v(hold) * tanh((v(vtarget) - v(vtref)) / 50m)

* The post script reads every level and its drift from linearity.txt
.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
save v(vrate) v(pulse)
tran 100u 1.24 0 1m uic
wrdata linearity.txt v(vrate) v(pulse)
.endc
.end
