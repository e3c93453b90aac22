fit_rate_step: rate comparator delay for the model
* ============================================================================
* fit_rate_step.sp  Rate comparator response to a step through its trip
* ============================================================================

.include ${header}
.include ${netlist}

vdd  vdd 0 {vdd}
ib   0 ibias {ibias}
xbias vdd 0 ibias vdd vdd vdd vdd vdd ib_rc bias

* vtarget from its source; vrate steps from ${below} to ${above} V above
* it at ${step_time} s, through 1 kOhm
vt   vt0 0 {vtarget}
rt   vt0 vtarget 1k
vsw  vr0 vt0 pwl(0 ${below} ${step_time} ${below} ${step_end} ${above})
rr   vr0 vrate 1k
xrc  vdd 0 vrate vtarget ib_rc rate_hi rate_comparator

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
save v(rate_hi) v(vrate) v(vtarget)
tran 1u ${stop} 0 2u
wrdata fit_rate_step.txt v(rate_hi) v(vrate) v(vtarget)
.endc
.end
