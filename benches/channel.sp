channel: whole channel at its preset code, periodic 100/s spikes
* ============================================================================
* channel.sp  Whole channel on transistors with the logic at preset
* ============================================================================

.include $ROOT/spice/channel.spice
.include $ROOT/benches/include/logic_cosim.spice
.include $ROOT/tests/cases/periodic_100.spice

* Supply and references ramp up in 200 us; the slow nodes start near their
* settled values, since the channel's operating point does not converge.
vdd  vdd 0 pwl(0 0 200u {vdd})
vm   vm0 0 pwl(0 0 200u {vmid})
rm   vm0 vmid 1k
vr   vr0 0 pwl(0 0 200u {vref})
rr   vr0 vref 1k
vt   vt0 0 pwl(0 0 200u {vtarget})
rt   vt0 vtarget 1k
ib   0 ibx pwl(0 0 200u {ibias})
vib  ibx ibias 0

* Input: quiet until 150 ms for the zero-rate level, then 100/s spikes
xrec rec vm0 periodic_100
vgate gate 0 pwl(0 0 149.9m 0 150m 1)
bspk vs0 vm0 v = v(rec, vm0) * v(gate)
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
* sits on vmid and vtref on vtarget, then lets go at 40 ms. Without it the
* divided currents slew the 23 pF node at about 2 mV/ms, and a start a few
* tenths of a volt off at one corner is not settled by the zero-rate reading.
vhold hold 0 pwl(0 0 250u 0 300u 1 40m 1 41m 0)
bsf 0 xch.xfilt.vc i = 1u * v(hold) * tanh((v(vmid) - v(vrate)) / 50m)
bsr 0 xch.xrepl.vc i = 1u * v(hold) * tanh((v(vtarget) - v(vtref)) / 50m)

.control
set num_threads=1
save v(vrate) v(vth) i(vdd) i(vm) i(vr) i(vt) i(vib)
tran 100u 0.5 0 1m
meas tran zero_v avg v(vrate) from=0.13 to=0.15
meas tran mean_v avg v(vrate) from=0.3 to=0.5
meas tran vth_v avg v(vth) from=0.3 to=0.5
meas tran idd avg i(vdd) from=0.3 to=0.5
meas tran imid avg i(vm) from=0.3 to=0.5
meas tran iref avg i(vr) from=0.3 to=0.5
meas tran itgt avg i(vt) from=0.3 to=0.5
meas tran ibias_a avg i(vib) from=0.3 to=0.5
let rate_hz = (mean_v - zero_v) / 40e-6
let supply_ua = (-idd - imid - iref - itgt + ibias_a) * 1e6
let vmid_na = -imid * 1e9
print rate_hz supply_ua vmid_na zero_v
.endc
.end
