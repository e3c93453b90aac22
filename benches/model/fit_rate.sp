fit_rate: rate comparator transfer for the model, DC
* ============================================================================
* fit_rate.sp  Rate comparator DC transfer around its trip
* ============================================================================

.include ${header}
.include ${netlist}

vdd  vdd 0 {vdd}
ib   0 ibias {ibias}
xbias vdd 0 ibias vdd vdd vdd vdd vdd ib_rc bias

* Both inputs from sources through 1 kOhm: vtarget, and vtarget plus the
* swept difference
vt   vt0 0 {vtarget}
rt   vt0 vtarget 1k
vsw  vr0 vt0 0
rr   vr0 vrate 1k
xrc  vdd 0 vrate vtarget ib_rc rate_hi rate_comparator

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
save v(rate_hi)
dc vsw ${start} ${stop} ${step}
wrdata fit_rate.txt v(rate_hi)
.endc
.end
