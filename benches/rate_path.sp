rate_path: rate path input-referred offset, filters and comparator at DC
* ============================================================================
* rate_path.sp  Rate path offset from one DC sweep
* ============================================================================

* rate_path.py runs this deck with the schematic filter in place of the
* extraction (the specification holds this offset from schematic
* mismatch).

* Supply and references. One source k steps the sweep: from 150 down to 0
* it takes the filters' bias reference from 32 times ibias down to ibias,
* since Newton finds no operating point of the filter at ibias from scratch
* (mirror bench); from 0 down to -50 it holds ibias and takes the filter's
* input from -2 mV to +2 mV about vtarget in 80 uV steps.
vdd  vdd 0 {vdd}
vk   k 0 0
bib  0 ibias i={ibias} * pow(10, max(v(k), 0) / 100)
vt   vt0 0 {vtarget}
rt   vt0 vtarget 1k

* Bias cell of the filters; the outputs that no block here uses sink into vdd
xbias vdd 0 ibias vdd vdd vdd ib_ota ib_otr vdd bias

* Filter input through 360 kOhm, the pulse string's tap impedance
bsw  vs0 vt0 v = -2m - 80u * min(v(k), 0)
rin  vs0 vpulse 360k

* Filter and replica on vtarget
xfilt vdd 0 vpulse  ib_ota vrate rate_filter
xrepl vdd 0 vtarget ib_otr vtref rate_filter

* Rate comparator held at its trip (rate_hi = vdd/2) by the bench through
* its input vd = vdd/2 - rate_hi, a loop gain of thousands, with inputs and
* a bias cell of its own at ibias. Swept through its trip on the filters'
* outputs, Newton failed at most points and fell back to transient
* operating points of seconds each. The filters' outputs sit inside their
* loop, whose DC gain of about 50 dB divides the comparator's gate current
* into them, so the two readings add as the path does.
bd   ca vt0 v = v(vdd) / 2 - v(rate_hi)
xrc  vdd 0 ca vt0 ib_rc rate_hi rate_comparator
ibc  0 ibias_rc {ibias}
xbias_rc vdd 0 ibias_rc vdd vdd vdd vdd vdd ib_rc bias

* Take abstol to 1e-12 A and gmin to 1e-16 S for this bench. At 1e-14 A
* the comparator stopped the sweep in 6 of 30 samples at fast_hot; the
* filters' fitted reading at nominal devices moved by 1.3 uV between the
* two. At the default gmin each node carries about 1 pA to ground at these
* levels (mirror bench). itl2 200: at 100 one sample in 1300 failed a
* sweep point and ran over 9 minutes in ngspice's transient fallback; at
* 500 the operating point's gmin stepping took 2000 more iterations.
.option abstol=1e-12 gmin=1e-16 itl2=200

.control
set num_threads=1
let bound_mv = 10

* Filters: d = vrate - vtref against the input x = vs0 - vt0. Newton's
* voltage tolerance (reltol times 0.5 V) scatters each point by tens of
* microvolts, so a line fitted over the 51 points gives the input at which
* vrate meets vtref, and the gain from x to d.
save v(k) v(vs0) v(vt0) v(vpulse) v(vrate) v(vtref) v(vtarget) v(ca) v(rate_hi) v(vdd)
dc vk 150 -50 -1
let n0 = 150
let n1 = length(v(k)) - 1
let x = v(vs0)[n0,n1] - v(vt0)[n0,n1]
let d = v(vrate)[n0,n1] - v(vtref)[n0,n1]
let xm = mean(x)
let dm = mean(d)
let gain = mean((x - xm) * (d - dm)) / mean((x - xm) * (x - xm))
let resid_uv = 1e6 * sqrt(mean((d - dm - gain * (x - xm)) ^ 2))
let follow_mv = 1e3 * vecmax(abs(v(vrate)[n0,n1] - v(vpulse)[n0,n1]))
let follow_ref_mv = 1e3 * vecmax(abs(v(vtref)[n0,n1] - v(vtarget)[n0,n1]))

* Comparator: its held trip over the same points
let c = v(ca)[n0,n1] - v(vt0)[n0,n1]
let hold_mv = 1e3 * vecmax(abs(v(rate_hi)[n0,n1] - v(vdd)[n0,n1] / 2))
let comparator_spread_uv = 1e6 * (vecmax(c) - vecmin(c))

* Path: the input at which d meets the comparator's trip
let filters_mv = 1e3 * (xm - dm / gain)
let comparator_mv = 1e3 * mean(c) / gain
print gain resid_uv follow_mv follow_ref_mv hold_mv comparator_spread_uv
print filters_mv comparator_mv
if follow_mv < bound_mv
  if follow_ref_mv < bound_mv
    if hold_mv < 1
      let offset_mv = filters_mv + comparator_mv
      print offset_mv
    else
      echo offset_mv not printed: the comparator was not held at its trip
    end
  else
    echo offset_mv not printed: vtref off vtarget by $&follow_ref_mv mV
  end
else
  echo offset_mv not printed: vrate off vpulse by $&follow_mv mV
end
.endc
.end
