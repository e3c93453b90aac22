* Blocks as the Verilog-A model, wired as in the channel
ndet  vdd 0 vin vth det detect_comparator_va
npf   vdd 0 vmid det vpulse pulse pulse_former_va
nfilt vmid vpulse vrate rate_filter_va
nrepl vmid vtarget vtref rate_filter_va
nrc   vdd 0 vrate vtref rate_hi rate_comparator_va
.include cards.spice

* The model's filter nodes start on their servo levels
.ic v(vrate)=${servo_level} v(vtref)={vtarget}
