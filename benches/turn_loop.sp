turn_loop: turn gate buffer loop gain by Middlebrook injection at g3
* ============================================================================
* turn_loop.sp  Rate filter turn buffer loop gain and phase margin
* ============================================================================

* Supply and references
vdd  vdd 0 {vdd}
vm   vm0 0 {vmid}
* Each reference pin: the source's 1 kOhm and the pin's 1 pF. Without the
* capacitor, the extraction without end dummies stopped the channel on
* 'timestep too small' at vmid in the supply ramp (0.15 ms).
rm   vm0 vmid 1k
cm   vmid 0 1p
ib   0 ibias {ibias}

* Bias cell; the outputs that no block here uses sink into vdd
xbias vdd 0 ibias vdd vdd vdd ib_ota vdd ib_rc bias

* Input at the target level through the pulse string's impedance
vin  vs0 0 dc {vtarget} ac 0
rin  vs0 vpulse 360k

* Filter closed as in use; the turn's gates (MN3D, MN3O) sit on g3g, the
* buffer's output on g3, and the injection joins them
xfilt vdd 0 vpulse ib_ota vrate g3 g3g rate_filter_g3
vinj  g3g g3 dc 0 ac 1
iinj  0 g3g dc 0 ac 0
* Comparator reference at vmid, so that it rests decided
xrc   vdd 0 vrate vmid ib_rc rate_hi rate_comparator

* Pin for the operating point, as in filter_loop.sp
vpin  pin 0 dc {vrate_settled}
lpin  pin vrate 1e15
vpinc pinc 0 dc {vc_settled}
lpinc pinc xfilt.vc 1e15

* Start of the settling run. turn_loop_post.py writes rate_filter_g3 and
* sets vrate_settled and vc_settled.
.ic v(vrate)={vtarget} v(xfilt.vc)={vtarget + 0.2}

* Allow Newton 1000 iterations from the settled nodes: with the stacked
* tail at fast_hot the default 100 ran out, and gmin and source stepping
* then failed
.option itl1=1000

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let pin_current = i(vpin)
print pin_current
save g3 g3g i(vinj)

* Voltage injection
ac dec 40 1m 10meg
let tv = -v(g3) / v(g3g)

* Current injection
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1m 10meg
let ti = i(vinj) / (1 - i(vinj))

* Middlebrook's combination of the two ratios
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
wrdata turn_loop_gain.txt loop_db loop_deg
.endc
.end
