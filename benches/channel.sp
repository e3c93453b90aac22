channel: whole channel at its preset code, periodic 100/s spikes
* ============================================================================
* channel.sp  Whole channel on transistors with the logic at preset
* ============================================================================

.include $ROOT/spice/channel.spice
.include $ROOT/benches/include/logic_cosim.spice
.include $ROOT/tests/cases/channel_100.spice

* Supply and references ramp up in 200 us from zero, and the transient
* starts there without an operating point (uic): Newton's point of this
* deck fails, and ngspice's transient fallback can leave a latch undecided.
* With every source at zero, every node at zero is the consistent state, and
* the capacitor nodes take their .ic values.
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
ib   0 ibx pwl(0 0 200u {ibias})
vib  ibx ibias 0

* Input: quiet until 350 ms for the zero-rate level, then 100/s spikes
xrec vs0 vm0 channel_100
rs   vs0 vin 20k

* Logic holding preset 12 (vth = vmid - 48 mV)
vclk clk0 0 pulse(0 {vdd} 5m 1u 1u 5m 10m)
rclk clk0 clk 1k
vrst rstn 0 pwl(0 0 1m 0 1.001m {vdd})
vp5 p5 0 0
vp4 p4 0 0
vp3 p3 0 pwl(0 0 200u {vdd})
vp2 p2 0 pwl(0 0 200u {vdd})
vp1 p1 0 0
vp0 p0 0 0
xlogic vdd 0 clk rstn 0 0 0 p5 p4 p3 p2 p1 p0 rate_hi code5 code4 code3 code2
+ code1 code0 busy done logic_cosim

xch vdd 0 vin vmid vref vtarget ibias code5 code4 code3 code2 code1 code0
+ rate_hi det pulse vpulse vrate vth vtref channel

* Start each capacitor node near the follower's gate voltage at typical;
* the servo below takes it to the right level at every corner.
.ic v(vrate)=0.505 v(vtref)=0.509 v(xch.xfilt.vc)=0.685 v(xch.xrepl.vc)=0.689
+ v(xch.xpf.ramp)=0

* Filter pre-charge: a bench servo drives each capacitor node until vrate
* sits on vmid and vtref on vtarget, and lets go at 100 ms. The mirror gates
* take tens of milliseconds to settle from the supply ramp: let go at 40 ms,
* the servo kicked vrate by 12.7 mV at slow_cold and the zero-rate level read
* 0.85 mV high.
vhold hold 0 pwl(0 0 250u 0 300u 1 99m 1 100m 0)
bsf 0 xch.xfilt.vc i = 1u * v(hold) * tanh((v(vmid) - v(vrate)) / 50m)
bsr 0 xch.xrepl.vc i = 1u * v(hold) * tanh((v(vtarget) - v(vtref)) / 50m)

* Levels: zero rate over 0.25 to 0.35 s, 100/s over 0.5 to 0.6 s. Each half
* of a window holds whole spike periods, and the two halves must agree
* within 40 uV (1/s), or the rate is not printed.
.control
set num_threads=1
save v(vrate) v(vth) i(vdd) i(vm) i(vr) i(vt) i(vib)
tran 100u 0.6 0 1m uic
meas tran zero_a avg v(vrate) from=0.25 to=0.30
meas tran zero_b avg v(vrate) from=0.30 to=0.35
meas tran mean_a avg v(vrate) from=0.5 to=0.55
meas tran mean_b avg v(vrate) from=0.55 to=0.6
meas tran vth_v avg v(vth) from=0.5 to=0.6
meas tran idd avg i(vdd) from=0.5 to=0.6
meas tran imid avg i(vm) from=0.5 to=0.6
meas tran iref avg i(vr) from=0.5 to=0.6
meas tran itgt avg i(vt) from=0.5 to=0.6
meas tran ibias_a avg i(vib) from=0.5 to=0.6
let zero_v = (zero_a + zero_b) / 2
let mean_v = (mean_a + mean_b) / 2
let zero_drift_uv = (zero_b - zero_a) * 1e6
let mean_drift_uv = (mean_b - mean_a) * 1e6
let supply_ua = (-idd - imid - iref - itgt + ibias_a) * 1e6
let vmid_na = -imid * 1e9
print zero_drift_uv mean_drift_uv supply_ua vmid_na
if abs(zero_drift_uv) <= 40
  if abs(mean_drift_uv) <= 40
    let rate_hz = (mean_v - zero_v) / 40e-6
    print rate_hz zero_v mean_v
  else
    echo rate_hz not printed: the 100/s level drifts beyond 40 uV
  end
else
  echo rate_hz not printed: the zero-rate level drifts beyond 40 uV
end
.endc
.end
