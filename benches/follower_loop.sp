follower_loop: pulse former reset follower loop gain at its feedback gate
* ============================================================================
* follower_loop.sp  Reset follower loop gain and phase margin
* ============================================================================

* Supply, references and bias; the outputs that no block here uses sink
* into vdd
vdd  vdd 0 {vdd}
vm   vmid 0 {vmid}
vr   vref 0 {vref}
ib   0 ibias {ibias}
xbias vdd 0 ibias vdd ib_pf ib_ramp vdd vdd vdd bias
vdet det 0 0

* Pulse former with the follower's feedback gate (MFM) on rsg, its output
* on rs, the ramp on a port and the switch gates on swb. follower_loop_post.py
* writes pulse_former_follower and sets ramp_level and switch_gate: the ramp
* held at a level with the switches off, as during a pulse, or the ramp left
* to the switches with them on, as between pulses.
xpf  vdd 0 vmid vref det ib_pf ib_ramp vpulse pulse ramp rs pulse_b rsg swb
+ pulse_former_follower
vinj rsg rs dc 0 ac 1
iinj 0 rsg dc 0 ac 0
vsw  swb 0 dc {switch_gate}
HOLD

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(rs) v(ramp) v(xpf.vrs)
save rs rsg i(vinj)

* Voltage injection
ac dec 40 1 1g
let tv = -v(rs) / v(rsg)

* Current injection
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1 1g
let ti = i(vinj) / (1 - i(vinj))

* Middlebrook's combination of the two ratios
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
wrdata follower_loop_gain.txt loop_db loop_deg
.endc
.end
