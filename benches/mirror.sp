mirror: rate filter mirror ratios and capacitor-node leakage, settled
* ============================================================================
* mirror.sp  Rate filter mirror ratios and capacitor-node leakage
* ============================================================================

* Supply and references. The bias reference is swept down from 32 times
* ibias: at abstol 1e-14 Newton finds no operating point at ibias from
* scratch at slow_cold or fast_hot, and ngspice's transient fallback leaves
* vc unsettled; at 32 times the bias it converges, and each sweep point
* starts from the last, 0.005 decade on, with up to 500 Newton iterations.
* From ten times, 4 of 30 mismatch samples at slow_cold fell back to a
* transient operating point at the start; at the default limit of 50, 1 or 2
* of 30 at fast_hot fell back near ibias.
vdd  vdd 0 {vdd}
vk   k 0 0
bib  0 ibias i={ibias} * pow(10, v(k) / 100)

* Bias cell; the outputs that no block here uses sink into vdd
xbias vdd 0 ibias vdd vdd vdd ib_ota vdd vdd bias

* Input at the target level through the pulse string's impedance
vin  vs0 0 {vtarget}
rin  vs0 vpulse 360k

* Schematic filter with an ammeter on each mirror terminal
* (rate_filter_probe, which mirror.py writes from the schematic netlist
* build/netlist/rate_filter.spice)
xfilt vdd 0 vpulse ib_ota vrate rate_filter_probe

* Take gmin down from 1e-12 S for this bench alone: at the default, each
* probe node carries about 1 pA to ground, as large as the leakage it reads.
.option gmin=1e-16 itl2=500

.control
set num_threads=1
dc vk 150 0 -0.5
let n = length(v(k)) - 1
let bias_k = v(k)[n]

* Path 1 division, path 2 division, turn: ratio (20 x output over input for
* a division) and error (output less the ideal share of the input)
let div1_ratio = 20 * v.xfilt.vp_mp1c#branch[n] / v.xfilt.vp_m1#branch[n]
let div2_ratio = 20 * v.xfilt.vp_mp2c#branch[n] / v.xfilt.vp_m2#branch[n]
let div1_error_pa = 1e12 * (v.xfilt.vp_mp1c#branch[n] - v.xfilt.vp_m1#branch[n] / 20)
let div2_error_pa = 1e12 * (v.xfilt.vp_mp2c#branch[n] - v.xfilt.vp_m2#branch[n] / 20)
let turn_ratio = v.xfilt.vp_mn3c#branch[n] / v.xfilt.vp_mp2c#branch[n]
let turn_error_pa = 1e12 * (v.xfilt.vp_mn3c#branch[n] - v.xfilt.vp_mp2c#branch[n])
let turn_in_pa = 1e12 * v.xfilt.vp_mp2c#branch[n]

* Current into vc that does not pass a cascode channel
let leak_mfo_pa = 1e12 * v.xfilt.vp_mfo#branch[n]
let leak_mp1c_pa = 1e12 * (v.xfilt.vp_mp1c#branch[n] - v.xfilt.vs_mp1c#branch[n])
let leak_mn3c_pa = 1e12 * (v.xfilt.vp_mn3c#branch[n] - v.xfilt.vs_mn3c#branch[n])
let vc_leak_pa = abs(leak_mfo_pa) + abs(leak_mp1c_pa) + abs(leak_mn3c_pa)

* The point read: the loop's static offset (a settled filter follows its
* input within millivolts; an unsettled fallback state does not) and vc
let offset_mv = 1e3 * (v(vrate)[n] - v(vpulse)[n])
let vc_v = v(xfilt.vc)[n]
print bias_k div1_ratio div2_ratio div1_error_pa div2_error_pa
print turn_ratio turn_error_pa turn_in_pa
print leak_mfo_pa leak_mp1c_pa leak_mn3c_pa vc_leak_pa offset_mv vc_v

* Tail current (top device of the MTL stack), and the drain voltages of the
* division outputs and cascode, the nt sinks and the turn
let tail_na = 1e9 * v.xfilt.vp_mtl#branch[n]
let vds_mp1o_mv = 1e3 * (v(vdd)[n] - v(xfilt.x1)[n])
let vds_mp2o_mv = 1e3 * (v(vdd)[n] - v(xfilt.x2)[n])
let vds_mp1c_mv = 1e3 * (v(xfilt.x1)[n] - v(xfilt.vc)[n])
let vds_mtl_mv = 1e3 * v(xfilt.cs)[n]
let vds_ms3_mv = 1e3 * v(xfilt.g3)[n]
let vds_mss_mv = 1e3 * v(xfilt.sn)[n]
let vds_mn3d_mv = 1e3 * (v(xfilt.t2)[n] - v(xfilt.sn)[n])
let vds_mn3o_mv = 1e3 * (v(xfilt.y3)[n] - v(xfilt.sn)[n])
let nt_mv = 1e3 * v(xfilt.nt)[n]
print tail_na vds_mp1o_mv vds_mp2o_mv vds_mp1c_mv nt_mv
print vds_mtl_mv vds_ms3_mv vds_mss_mv vds_mn3d_mv vds_mn3o_mv
.endc
.end
