rate_offset: rate path trip point against vtarget, settled DC searches
* ============================================================================
* rate_offset.sp  Rate path input-referred offset from settled DC searches
* ============================================================================

* Supply and references
vdd  vdd 0 {vdd}
vt   vt0 0 {vtarget}
rt   vt0 vtarget 1k
ib   0 ibias {ibias}

* Bias cell; the outputs that no block here uses sink into vdd
xbias vdd 0 ibias vdd vdd vdd ib_ota ib_otr ib_rc bias

* Input at vtarget + dx through 360 kOhm, the pulse string's tap impedance
.param dx=0 da=0 db=0
vin  vs0 0 {vtarget + dx}
rin  vs0 vpulse 360k

* Rate path: filter, replica on vtarget, comparator
xfilt vdd 0 vpulse  ib_ota vrate rate_filter
xrepl vdd 0 vtarget ib_otr vtref rate_filter
xrc   vdd 0 vrate vtref ib_rc rate_hi rate_comparator

* Comparator input difference, for the stop condition
edd  dd 0 vrate vtref 1

* Hold vrate and vtref at vtarget + da and vtarget + db for the operating
* point; every other node starts at its DC value for the held pair.
.ic v(vrate)={vtarget + da} v(vtref)={vtarget + db}

* Neither a DC sweep nor a free transient serves. ngspice finds no operating
* point at reltol 1e-4 and falls back to an unsettled one. Near balance the
* filters settle with tails of up to a second, and the comparator's input
* gate current (about 3 pA) moves both filters' DC with its state: near the
* trip, vtref follows vrate by up to 0.5 mV per mV.
*
* So each run starts from the held operating point and lasts 20 ms, and a
* rate node is at DC where its drift g over the run is zero. The trip lies
* midway between two DC states of the whole path with the comparator input
* w either side of its trip. For each, a secant search on the held values
* finds the input and vtref together, a probe step measures the local
* slopes, and the Newton estimates of six runs are averaged, since near DC
* g is solver noise of a few microvolts. w is 0.5 mV: at 0.2 mV the first
* time step can fail to converge, and the comparator's input current bends
* the path between the two states, which moves the result by up to 0.15 mV
* at 0.5 mV and 0.3 mV at 1 mV.
.control
set num_threads=1

* Declare every vector before the first run: those of the first plot,
* const, outlive the destroy after each run. Parameters are offsets from
* vtarget, since $& passes six digits.
let dx = 0
let da = 0
let db = 0
let xa = 0
let xp = 0
let aa = 0
let ab = 0
let ga = 0
let gb = 0
let pxa = 0
let paa = 0
let pab = 0
let pga = 0
let pgb = 0
let sa = 1
let sb = -1
let s = 0
let stx = 0
let stb = 0
let n = 0
let k = 0
let stage = 0
let tail = 0
let sumx = 0
let sumb = 0
let held = 0
let tend = 0
let thr = 0
let vsup = 1
let up = 0
let lo = 0
let hi = 0
let tol = 50u
let f = 0.5
let vr = 0
let vc = 0
let w = 500u
let side = -1
let xlo = 0
let xhi = 0
let vrlo = 0
let vrhi = 0
let pass = 0
let found = 1
let wide = 0

while found and pass < 2

* Comparator trip on vrate by bisection on operating points, vtref held:
* to 50 uV at vtarget first, then to 5 uV at the replica's DC. A point
* whose held values did not hold is a false solution; probe elsewhere.
  let lo = vr + vc - 150m
  let hi = vr + vc + 150m
  let tol = 50u
  if pass > 0
    let lo = vr + vc - 60u
    let hi = vr + vc + 60u
    let tol = 5u
  end
  let k = 0
  while found and hi - lo > tol
    let da = lo + f * (hi - lo)
    if k = 0
      let da = lo
    end
    if k = 1
      let da = hi
    end
    alterparam dx = $&da
    alterparam da = $&da
    alterparam db = $&vr
    reset
    save v(vdd) v(vt0) v(vrate) v(vtref) v(rate_hi)
    tran 1m 1m 0 1m
    let held = 0
    if length(time) > 1
      let vsup = v(vdd)[0]
      let aa = v(vrate)[0] - v(vt0)[0]
      let ab = v(vtref)[0] - v(vt0)[0]
      let held = abs(aa - da) lt 1u and abs(ab - vr) lt 1u
      let up = v(rate_hi)[0] gt vsup / 2
    end
    destroy all
    if k < 2 and not held
      let found = 0
    end
    if k = 0 and up
      let wide = 1
    end
    if k = 1 and not up
      let wide = 1
    end
    if wide
      let found = 0
    end
    let f = 0.5
    if k > 1 and not held
      let f = 0.3
    end
    if k > 1 and held and up
      let hi = aa
    end
    if k > 1 and held and not up
      let lo = aa
    end
    let k = k + 1
    if k = 40
      let found = 0
    end
  end

* DC of the path with the comparator input w either side of the trip. A
* run that crosses the trip can end on 'timestep too small', so each run
* stops where the comparator input is halfway to it; ngspice reports the
* stop as 'Too many iterations without convergence'. Move the input with
* vtref, so that vrate keeps its distance from the trip.
  if pass = 0
    let vc = (lo + hi) / 2 - vr
    let db = vr
    let da = db + vc + side * w
    let dx = da
    while found and side < 2
      let k = 0
      let stage = 0
      let tail = 0
      let sumx = 0
      let sumb = 0
      while found and k < 40 and tail < 6
        alterparam dx = $&dx
        alterparam da = $&da
        alterparam db = $&db
        reset
        let thr = vc + side * w / 2
        delete all
        if side < 0
          stop when v(dd) gt $&thr
        else
          stop when v(dd) lt $&thr
        end
        save v(vt0) v(vs0) v(vpulse) v(vrate) v(vtref) v(dd)
        tran 1m 20m 0 1m
        let n = length(time) - 1
        let held = 0
        if n > 1
          let tend = time[n]
          let xa = v(vs0)[0] - v(vt0)[0]
          let xp = v(vpulse)[0] - v(vt0)[0]
          let aa = v(vrate)[0] - v(vt0)[0]
          let ab = v(vtref)[0] - v(vt0)[0]
          let ga = (v(vrate)[n] - v(vrate)[0]) * 20m / tend
          let gb = (v(vtref)[n] - v(vtref)[0]) * 20m / tend
          let held = abs(aa - da) lt 1u and abs(ab - db) lt 1u
        end
        destroy all
        let k = k + 1
        if not held
          let dx = dx + 2u
          let db = db + 2u
          let da = db + vc + side * w
        end
        if held and tend < 19m
          let stage = 0
        end

* Local slopes from the probe step
        if held and stage = 1
          let s = (ga - pga) / (xa - aa - pxa + paa)
          if s > 1m and s < 1.5
            let sa = s
          end
          let s = (gb - pgb) / (ab - pab)
          if s < -1m and s > -1.5
            let sb = s
          end
          let stage = 2
        end

* Secant slopes over steps that rise above the noise
        if held and stage ne 1 and k > 1
          if abs(xa - aa - pxa + paa) > 100u and abs(ga - pga) > 10u
            let s = (ga - pga) / (xa - aa - pxa + paa)
            if s > 1m and s < 1.5
              let sa = s
            end
          end
          if abs(ab - pab) > 100u and abs(gb - pgb) > 10u
            let s = (gb - pgb) / (ab - pab)
            if s < -1m and s > -1.5
              let sb = s
            end
          end
        end

* Newton step, damped while far from DC
        if held
          let stx = -ga / sa
          let stb = -gb / sb
          if stage = 2 and abs(stx) + abs(stb) > 1m
            let stage = 0
          end
          if stage = 2 and abs(stx) < 200u and abs(stb) < 200u
            let tail = tail + 1
            let sumx = sumx + xp + stx
            let sumb = sumb + ab + stb
          else
            let tail = 0
            let sumx = 0
            let sumb = 0
          end
          if stage = 0
            let stx = 0.7 * stx
            let stb = 0.7 * stb
          end
          if abs(stx) > 20m
            let stx = 20m * stx / abs(stx)
          end
          if abs(stb) > 20m
            let stb = 20m * stb / abs(stb)
          end
          let pxa = xa
          let paa = aa
          let pab = ab
          let pga = ga
          let pgb = gb
          let db = ab + stb
          let da = db + vc + side * w
          let dx = xa + stx + da - aa
          if abs(dx) > 300m
            let wide = 1
            let found = 0
          end

* Probe step of 300 uV outward, away from the trip, in vtref and in the
* input against vrate, once the secant has closed in
          if stage = 0 and tend > 19m and abs(stx) < 200u and abs(stb) < 200u
            let db = ab + side * 300u
            let da = db + vc + side * w
            let dx = xa + da - aa + side * 300u
            let stage = 1
          end
        end
      end
      if tail < 6
        let found = 0
      end
      if side < 0
        let xlo = sumx / 6
        let vrlo = sumb / 6
      else
        let xhi = sumx / 6
        let vrhi = sumb / 6
      end
      let side = side + 2
      let da = db + vc + side * w
      let dx = dx + 2 * w
    end
    let vr = (vrlo + vrhi) / 2
  end
  let pass = pass + 1
end

* Offset at the trip: midway between the two inputs, moved by the fine
* trip's change from the coarse one. Fail the run where a search did not
* close.
if found
  let gain = 2 * w / (xhi - xlo)
  let offset_mv = 1e3 * ((xlo + xhi) / 2 + ((lo + hi) / 2 - vr - vc) / gain)
  print offset_mv
else
  if wide
    echo "rate_offset: no trip within 150 mV at the comparator or 300 mV at the input"
  else
    echo "rate_offset: a search did not close"
  end
  quit 1
end
.endc
.end
