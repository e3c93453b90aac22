fit_detect: detection comparator transfer for the model, DC
* ============================================================================
* fit_detect.sp  Detection comparator DC transfer around its trip
* ============================================================================

.include ${header}
.include ${netlist}

vdd  vdd 0 {vdd}
ib   0 ibias {ibias}
xbias vdd 0 ibias ib_det vdd vdd vdd vdd vdd bias

* Threshold at code 12 through 1 MOhm; input at the threshold plus the
* swept difference, through 20 kOhm
vt   vt0 0 {vmid - 0.048}
rt   vt0 vth 1meg
vsw  vin0 vt0 0
rin  vin0 vin 20k
xdet vdd 0 vin vth ib_det det detect_comparator

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
save v(det)
dc vsw ${start} ${stop} ${step}
wrdata fit_detect.txt v(det)
.endc
.end
