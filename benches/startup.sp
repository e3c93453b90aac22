startup: whole channel from a supply ramp, filter output settling
* ============================================================================
* startup.sp  Channel start-up from a supply ramp to a settled filter
* ============================================================================

.include $ROOT/spice/channel.spice
.include $ROOT/benches/include/logic_cosim.spice

* Supply and references ramp from 0 in 100 us. No node has an initial
* condition, since the start-up itself is under test.
vdd  vdd 0 pwl(0 0 100u {vdd})
vm   vm0 0 pwl(0 0 100u {vmid})
rm   vm0 vmid 1k
vr   vr0 0 pwl(0 0 100u {vref})
rr   vr0 vref 1k
vt   vt0 0 pwl(0 0 100u {vtarget})
rt   vt0 vtarget 1k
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

* Settling time: the last time vrate leaves a 0.5 mV band around its mean
* over 0.65 to 0.7 s. A record that ends outside the band prints nothing.
.control
set num_threads=1
save v(vrate)
tran 100u 0.7 0 1m
meas tran final_v avg v(vrate) from=0.65 to=0.7
let band = 0.5m
let dev = abs(v(vrate) - final_v)
meas tran settle_s when dev=0.5m fall=last
let end_dev = dev[length(dev) - 1]
if end_dev < band
  let settle_ms = settle_s * 1e3
  print settle_ms final_v
else
  echo error: vrate ends outside the 0.5 mV band
end
.endc
.end
