detect_offset: detection comparator input-referred offset, DC
* ============================================================================
* detect_offset.sp  Detection comparator offset from a DC sweep
* ============================================================================

vdd  vdd 0 {vdd}

* Threshold at code 12 through 1 MOhm, about the DAC's largest tap impedance
vt   vt0 0 {vmid - 0.048}
rt   vt0 vth 1meg

* Input: the threshold plus the swept difference, through 20 kOhm
vsw  vin0 vt0 0
rin  vin0 vin 20k

* Ideal 100 nA sink for ib_det, isolating the comparator
xdet vdd 0 vin vth ib det detect_comparator
ib   ib 0 100n

.control
set num_threads=1
save v(det) v(vdd)
dc vsw -30m 30m 20u
let half = v(vdd)[0] / 2
meas dc vin_trip when v(det)=$&half cross=1
let offset_mv = vin_trip * 1e3
print offset_mv
.endc
.end
