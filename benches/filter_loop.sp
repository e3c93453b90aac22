filter_loop: rate filter loop gain by Middlebrook injection at the vrate gates
* ============================================================================
* filter_loop.sp  Rate filter loop gain and phase margin
* ============================================================================

* Copy of rate_filter whose vrate gates come out on port vfb, written into
* the run folder by filter_loop_post.py from the netlist under test
.include rate_filter_open.spice

* Supply and references
vdd  vdd 0 {vdd}
vt   vt0 0 {vtarget}
rt   vt0 vtarget 1k
ib   0 ibias {ibias}

* Bias cell; the outputs that no block here uses sink into vdd
xbias vdd 0 ibias vdd vdd vdd ib_ota vdd ib_rc bias

* Input held at the target level through the pulse string's impedance
vin  vs0 0 dc {vtarget} ac 0
rin  vs0 vpulse 360k

* Filter with its loop opened for AC at the gates, closed at DC
xfilt vdd 0 vpulse ib_ota vrate vfb rate_filter_open
vinj  vfb vrate dc 0 ac 1
iinj  0 vfb dc 0 ac 0
xrc   vdd 0 vrate vtarget ib_rc rate_hi rate_comparator

.control
set num_threads=1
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
meas ac crossover_hz when loop_db = 0
meas ac crossover_deg find loop_deg at = crossover_hz
meas ac dc_gain_db find loop_db at = 1m
let phase_margin_deg = 180 + crossover_deg
print crossover_hz dc_gain_db phase_margin_deg
.endc
.end
