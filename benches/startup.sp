startup: whole channel from a supply ramp, filter output settling
* ============================================================================
* startup.sp  Channel start-up from a supply ramp to a settled filter
* ============================================================================

.include $ROOT/spice/channel.spice
.include $ROOT/benches/include/logic_cosim.spice

* Supply and references ramp from 0 in 100 us, and the transient starts
* there without an operating point (uic): every node starts at zero with
* the sources, and none has an initial condition, since the start-up itself
* is under test.
vdd  vdd 0 pwl(0 0 100u {vdd})
vm   vm0 0 pwl(0 0 100u {vmid})
* Each reference pin: the source's 1 kOhm and the pin's 1 pF. Without the
* capacitor, the extraction without end dummies stopped the channel on
* 'timestep too small' at vmid in the supply ramp (0.15 ms).
rm   vm0 vmid 1k
cm   vmid 0 1p
vr   vr0 0 pwl(0 0 100u {vref})
rr   vr0 vref 1k
cr   vref 0 1p
vt   vt0 0 pwl(0 0 100u {vtarget})
rt   vt0 vtarget 1k
ct   vtarget 0 1p
ib   0 ibias pwl(0 0 100u {ibias})

* Input quiet at mid-level
rs   vm0 vin 20k

* Logic in reset for 1 ms, then holding preset 12 (vth = vmid - 48 mV)
vclk clk0 0 pulse(0 {vdd} 5m 1u 1u 5m 10m)
rclk clk0 clk 1k
vrst rstn 0 pwl(0 0 1m 0 1.001m {vdd})
vp5 p5 0 0
vp4 p4 0 0
vp3 p3 0 pwl(0 0 100u {vdd})
vp2 p2 0 pwl(0 0 100u {vdd})
vp1 p1 0 0
vp0 p0 0 0
xlogic vdd 0 clk rstn 0 0 0 p5 p4 p3 p2 p1 p0 rate_hi code5 code4 code3 code2
+ code1 code0 busy done logic_cosim

xch vdd 0 vin vmid vref vtarget ibias code5 code4 code3 code2 code1 code0
+ rate_hi det pulse vpulse vrate vth vtref channel

* Settling time: the last time vrate - vtref, the rate comparator's input,
* leaves a 0.5 mV band around its final value, the mean over 0.8 to 1.0 s,
* three times the slowest corner's settling time.
* The two halves of that window must agree within 40 uV, and the record must
* end inside the band, or nothing is printed.
.control
set num_threads=1
save v(vrate) v(vtref)
tran 100u 1.0 0 1m uic
let diff = v(vrate) - v(vtref)
meas tran final_a avg diff from=0.8 to=0.9
meas tran final_b avg diff from=0.9 to=1.0
let final_v = (final_a + final_b) / 2
let drift_uv = (final_b - final_a) * 1e6
print drift_uv
let band = 0.5m
let dev = abs(diff - final_v)
meas tran settle_s when dev=0.5m fall=last
let end_dev = dev[length(dev) - 1]
if abs(drift_uv) > 40
  echo settle_ms not printed: the final value drifts beyond 40 uV
else
  if end_dev < band
    let settle_ms = settle_s * 1e3
    print settle_ms final_v
  else
    echo settle_ms not printed: vrate - vtref ends outside the 0.5 mV band
  end
end
.endc
.end
