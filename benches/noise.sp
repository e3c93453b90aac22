noise: rate filter output noise from .noise, 0.1 to 100 Hz
* ============================================================================
* noise.sp  Rate filter output noise, 0.1 to 100 Hz
* ============================================================================

* Supply and references
vdd  vdd 0 {vdd}
vm   vm0 0 {vmid}
rm   vm0 vmid 1k
ib   0 ibias {ibias}

* Bias cell; the outputs that no block here uses sink into vdd
xbias vdd 0 ibias vdd vdd vdd ib_ota vdd ib_rc bias

* Input at the target level through the pulse string's impedance
vin  vs0 0 dc {vtarget} ac 1
rin  vs0 vpulse 360k

* Filter under test, loaded by the rate comparator
xfilt vdd 0 vpulse ib_ota vrate rate_filter
* Comparator reference at vmid, at least 4 mV below vrate, so that it rests
* decided: at its trip point its gain defeats the operating point solution
xrc   vdd 0 vrate vmid ib_rc rate_hi rate_comparator

* Pin for the operating point; the 1e15 H choke is 6e14 Ohm at 0.1 Hz
vpin  pin 0 dc {vrate_settled}
lpin  pin vrate 1e15
vpinc pinc 0 dc {vc_settled}
lpinc pinc xfilt.vc 1e15

* Start of the settling run in noise_post.py, which sets vrate_settled
.ic v(vrate)={vtarget} v(xfilt.vc)={vtarget + 0.2}

.control
set num_threads=1
op
let pin_current = i(vpin)
print pin_current
noise v(vrate) vin dec 50 0.1 100 1
print onoise_total
let output_uv = onoise_total * 1e6
print output_uv

* Integrated contribution of every device
setplot noise2
set wr_vecnames
wrdata noise_totals.txt all
.endc
.end
