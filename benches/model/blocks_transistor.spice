* Blocks on transistors, wired as in the channel
ib   0 ibias pwl(0 0 200u {ibias})
xbias vdd 0 ibias ib_det ib_pf ib_ramp ib_ota ib_otr ib_rc bias
xdet  vdd 0 vin vth ib_det det detect_comparator
xpf   vdd 0 vmid vref det ib_pf ib_ramp vpulse pulse pulse_former
xfilt vdd 0 vpulse ib_ota vrate rate_filter
xrepl vdd 0 vtarget ib_otr vtref rate_filter
xrc   vdd 0 vrate vtref ib_rc rate_hi rate_comparator

* Wire loads as estimated for the channel
xcw1 vmid   0 cparasitic c=100f
xcw2 vref   0 cparasitic c=50f
xcw3 vin    0 cparasitic c=20f
xcw4 ib_ota 0 cparasitic c=10f
xcw5 ib_otr 0 cparasitic c=10f

* Filter pre-charge as in the linearity bench: the servo drives each
* capacitor node until vrate sits on the servo level and vtref on vtarget,
* and lets go between 80 and 100 ms
.ic v(xfilt.vc)={vmid + 0.18} v(xrepl.vc)={vtarget + 0.18} v(xpf.ramp)=0
vhold hold 0 pwl(0 0 250u 0 300u 1 80m 1 100m 0)
bsf 0 xfilt.vc i = 1u * v(hold) * tanh((v(servo) - v(vrate)) / 50m)
bsr 0 xrepl.vc i = 1u * v(hold) * tanh((v(vtarget) - v(vtref)) / 50m)
