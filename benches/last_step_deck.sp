last_step: one refinement step on transistors from preset ${preset}
* ============================================================================
* last_step_deck.sp  One transistor search step, filled in by last_step.py
* ============================================================================

.include ${header}
.include ${netlist}
.include ${root}/spice/channel.spice
.include logic_cosim.spice
.include spikes.spice

* Supply and references ramp up in 200 us from zero, and the transient
* starts there without an operating point (uic): at slow_cold from preset 28
* Newton's operating point failed and its transient fallback stopped on
* 'timestep too small' at 0.15 ms. The slow nodes start near their settled
* values.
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

* Input: the template's spikes from ${spikes_on} s, quiet before
xrec vs0 vm0 spikes
rs   vs0 vin 20k

* Clock edges at 5 ms + k x 10 ms. Reset is released at 1 ms, so the
* lockout spans the edges to 635 ms, resume is taken at 645 ms and its step
* samples rate_hi from 755 ms to 1385 ms, where it puts out the end code.
vclk clk0 0 pulse(0 {vdd} 5m 1u 1u 5m 10m)
rclk clk0 clk 1k
vrst rstn 0 pwl(0 0 1m 0 1.001m {vdd})
vres resume 0 pwl(0 0 640m 0 640.001m {vdd} 700m {vdd} 700.001m 0)

* Preset ${preset}
vp5 p5 0 pwl(0 0 200u {${p5} * vdd})
vp4 p4 0 pwl(0 0 200u {${p4} * vdd})
vp3 p3 0 pwl(0 0 200u {${p3} * vdd})
vp2 p2 0 pwl(0 0 200u {${p2} * vdd})
vp1 p1 0 pwl(0 0 200u {${p1} * vdd})
vp0 p0 0 pwl(0 0 200u {${p0} * vdd})

xlogic vdd 0 clk rstn 0 resume 0 p5 p4 p3 p2 p1 p0 rate_hi code5 code4 code3
+ code2 code1 code0 busy done logic_cosim

xch vdd 0 vin vmid vref vtarget ibias code5 code4 code3 code2 code1 code0
+ rate_hi det pulse vpulse vrate vth vtref channel

* Start each capacitor node near the follower's gate voltage at typical;
* the servo below takes it to the right level at every corner.
.ic v(vrate)=0.505 v(vtref)=0.509 v(xch.xfilt.vc)=0.685 v(xch.xrepl.vc)=0.689
+ v(xch.xpf.ramp)=0

* Filter pre-charge: a bench servo drives each capacitor node until vrate
* sits on vmid and vtref on vtarget, and lets go at 100 ms. Without it the
* divided currents slew the 23 pF node at about 2 mV/ms, and a start a few
* tenths of a volt off at one corner is not settled by the first reading.
* The mirror gates take tens of milliseconds to settle from the supply ramp,
* so a release at 40 ms kicked vrate by 12.7 mV at slow_cold.
vhold hold 0 pwl(0 0 250u 0 300u 1 99m 1 100m 0)
bsf 0 xch.xfilt.vc i = 1u * v(hold) * tanh((v(vmid) - v(vrate)) / 50m)
bsr 0 xch.xrepl.vc i = 1u * v(hold) * tanh((v(vtarget) - v(vtref)) / 50m)

* Quiet levels over ${quiet_from} to ${quiet_to} s, before the first spike:
* the drift of each filter between the window's halves, and the code bits
* just before and just after the step decides
.control
set num_threads=1
save v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(busy) v(done)
save v(vrate) v(vtref)
tran 100u ${stop} 0 1m uic
meas tran rate_a avg v(vrate) from=${quiet_from} to=${quiet_mid}
meas tran rate_b avg v(vrate) from=${quiet_mid} to=${quiet_to}
meas tran tref_a avg v(vtref) from=${quiet_from} to=${quiet_mid}
meas tran tref_b avg v(vtref) from=${quiet_mid} to=${quiet_to}
let drift_rate_uv = (rate_b - rate_a) * 1e6
let drift_tref_uv = (tref_b - tref_a) * 1e6
print drift_rate_uv drift_tref_uv
meas tran before5 find v(code5) at=${before}
meas tran before4 find v(code4) at=${before}
meas tran before3 find v(code3) at=${before}
meas tran before2 find v(code2) at=${before}
meas tran before1 find v(code1) at=${before}
meas tran before0 find v(code0) at=${before}
meas tran busy_before find v(busy) at=${before}
meas tran after5 find v(code5) at=${after}
meas tran after4 find v(code4) at=${after}
meas tran after3 find v(code3) at=${after}
meas tran after2 find v(code2) at=${after}
meas tran after1 find v(code1) at=${after}
meas tran after0 find v(code0) at=${after}
meas tran done_after find v(done) at=${after}
.endc
.end
