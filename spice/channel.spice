* ============================================================================
* channel.spice  One godrate channel: the six analog cells wired together
* ============================================================================

.subckt channel vdd vss vin vmid vref vtarget ibias code5 code4 code3 code2
+ code1 code0 rate_hi det pulse vpulse vrate vth vtref
xbias vdd vss ibias ib_det ib_pf ib_ramp ib_ota ib_otr ib_rc bias
xdac  vdd vss vmid code5 code4 code3 code2 code1 code0 vth threshold_dac
xdet  vdd vss vin vth ib_det det detect_comparator
xpf   vdd vss vmid vref det ib_pf ib_ramp vpulse pulse pulse_former

* Replica filter on vtarget: its output carries the same gate current and
* systematic OTA offset as vrate, so the rate comparator compares like with
* like. A 1000 um2 thin-oxide gate carries 10 to 100 pA at fast_hot.
xfilt vdd vss vpulse  ib_ota vrate rate_filter
xrepl vdd vss vtarget ib_otr vtref rate_filter
xrc   vdd vss vrate vtref ib_rc rate_hi rate_comparator

* Estimated wire loads of the routes between blocks
xcw1 vmid   vss cparasitic c=100f
xcw2 vref   vss cparasitic c=50f
xcw3 vin    vss cparasitic c=20f
xcw4 ib_ota vss cparasitic c=10f
xcw5 ib_otr vss cparasitic c=10f
xcw6 vpulse vss cparasitic c=20f
xcw7 vrate  vss cparasitic c=20f
xcw8 vtref  vss cparasitic c=20f
.ends
