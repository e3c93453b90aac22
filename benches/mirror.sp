mirror: rate filter mirror ratios and capacitor-node leakage, settled
* ============================================================================
* mirror.sp  Rate filter mirror ratios and capacitor-node leakage
* ============================================================================

* Supply and references
vdd  vdd 0 {vdd}
ib   0 ibias {ibias}

* Bias cell; the outputs that no block here uses sink into vdd
xbias vdd 0 ibias vdd vdd vdd ib_ota vdd vdd bias

* Input at the target level through the pulse string's impedance
vin  vs0 0 {vtarget}
rin  vs0 vpulse 360k

* Filter with an ammeter on each mirror terminal (rate_filter_probe, written
* by mirror.py)
xfilt vdd 0 vpulse ib_ota vrate rate_filter_probe

* Start from the held nodes without an operating point, which Newton does
* not find at slow_cold; 1 s is 50 time constants.
.ic v(xfilt.vc)={vtarget + 0.2} v(vrate)={vtarget}

* Take gmin down from 1e-12 S for this bench alone: at the default, each
* probe node carries about 1 pA to ground, as large as the leakage it reads.
.option gmin=1e-16

.control
set num_threads=1
tran 1m 1 0 1m uic
let n = length(time) - 1

* Path 1 division, path 2 division, turn
let div1_ratio = 20 * v.xfilt.vp_mp1c#branch[n] / v.xfilt.vp_m1#branch[n]
let div2_ratio = 20 * v.xfilt.vp_mp2c#branch[n] / v.xfilt.vp_m2#branch[n]
let turn_ratio = v.xfilt.vp_mn3c#branch[n] / v.xfilt.vp_mp2c#branch[n]
let turn_error_pa = 1e12 * (v.xfilt.vp_mn3c#branch[n] - v.xfilt.vp_mp2c#branch[n])
let turn_in_pa = 1e12 * v.xfilt.vp_mp2c#branch[n]

* Current into vc that does not pass a cascode channel
let leak_mfo_pa = 1e12 * v.xfilt.vp_mfo#branch[n]
let leak_mp1c_pa = 1e12 * (v.xfilt.vp_mp1c#branch[n] - v.xfilt.vs_mp1c#branch[n])
let leak_mn3c_pa = 1e12 * (v.xfilt.vp_mn3c#branch[n] - v.xfilt.vs_mn3c#branch[n])
let vc_leak_pa = abs(leak_mfo_pa) + abs(leak_mp1c_pa) + abs(leak_mn3c_pa)
let drift_uv = 1e6 * (v(vrate)[n] - v(vrate)[n - 50])
print div1_ratio div2_ratio turn_ratio turn_error_pa turn_in_pa
print leak_mfo_pa leak_mp1c_pa leak_mn3c_pa vc_leak_pa drift_uv
.endc
.end
