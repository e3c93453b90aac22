filter_loop: rate filter loop gain by Middlebrook injection at the vrate gates
* ============================================================================
* filter_loop.sp  Rate filter loop gain and phase margin
* ============================================================================

* Supply and references
vdd  vdd 0 {vdd}
vm   vm0 0 {vmid}
rm   vm0 vmid 1k
ib   0 ibias {ibias}

* Bias cell; the outputs that no block here uses sink into vdd
xbias vdd 0 ibias vdd vdd vdd ib_ota vdd ib_rc bias

* Input at the target level through the pulse string's impedance
vin  vs0 0 dc {vtarget} ac 0
rin  vs0 vpulse 360k

* Filter with its loop opened for AC at the gates, closed at DC
xfilt vdd 0 vpulse ib_ota vrate vfb rate_filter_open
vinj  vfb vrate dc 0 ac 1
iinj  0 vfb dc 0 ac 0
* Comparator reference at vmid, at least 4 mV below vrate, so that it rests
* decided: at its trip point its gain defeats the operating point solution
xrc   vdd 0 vrate vmid ib_rc rate_hi rate_comparator

* Pin for the operating point; the 1e15 H choke is 6e14 Ohm at 1 mHz
* beside the node's 1e10 Ohm, so the loop gain is read unloaded
vpin  pin 0 dc {vrate_settled}
lpin  pin vrate 1e15
vpinc pinc 0 dc {vc_settled}
lpinc pinc xfilt.vc 1e15

* Start of the settling run. filter_loop_post.py writes rate_filter_open,
* the filter with its vrate gates on port vfb, and sets vrate_settled.
.ic v(vrate)={vtarget} v(vfb)={vtarget} v(xfilt.vc)={vtarget + 0.2}

* Allow Newton 1000 iterations from the settled nodes: with the stacked
* tail at fast_hot the default 100 ran out, and gmin and source stepping
* then failed. Take gmin to 1e-15 S: on the drawing without end dummies the
* settling run at fast_hot stopped on 'timestep too small' at its first
* time point with the default 1e-12 S.
.option itl1=1000 gmin=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let pin_current = i(vpin)
print pin_current
save v(vrate) v(vfb) i(vinj)

* Voltage injection
ac dec 40 1m 100k
let tv = -v(vrate) / v(vfb)

* Current injection
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1m 100k
let ti = i(vinj) / (1 - i(vinj))

* Middlebrook's combination of the two ratios
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
* filter_loop_post.py reads the crossing, which must be the only one
wrdata filter_loop_gain.txt loop_db loop_deg
.endc
.end
