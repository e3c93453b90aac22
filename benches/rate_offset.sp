rate_offset: rate path trip point against vtarget, slow triangle input
* ============================================================================
* rate_offset.sp  Rate path input-referred offset from a slow triangle
* ============================================================================

* Centre of the triangle, an offset from vtarget, and its start: both set
* from the settled levels of the coarse run
.param xc = 0
.param ts = 0.36

* Supply and references ramp up in 200 us from zero, and the transient
* starts there without an operating point (uic), so that no node is left
* where ngspice's transient fallback puts it; the capacitor nodes take
* their .ic values.
vdd  vdd 0 pwl(0 0 200u {vdd})
vt   vt0 0 pwl(0 0 200u {vtarget})
rt   vt0 vtarget 1k
ib   0 ibias pwl(0 0 200u {ibias})

* Bias cell; the outputs that no block here uses sink into vdd
xbias vdd 0 ibias vdd vdd vdd ib_ota ib_otr ib_rc bias

* Input through 360 kOhm, the pulse string's tap impedance: xc - 3 mV to
* ts, up to xc + 3 mV over 150 ms, back down over 150 ms. At 40 mV/s the
* filter lags by about 0.8 mV; the lag changes sign with the slope, so the
* mean of the two trip inputs holds the offset alone.
vin  vs0 vt0 pwl(0 {xc - 3m} {ts} {xc - 3m} {ts + 0.15} {xc + 3m} {ts + 0.3} {xc - 3m})
rin  vs0 vpulse 360k

* Rate path: filter, replica on vtarget, comparator
xfilt vdd 0 vpulse  ib_ota vrate rate_filter
xrepl vdd 0 vtarget ib_otr vtref rate_filter
xrc   vdd 0 vrate vtref ib_rc rate_hi rate_comparator

* Filter pre-charge: a bench servo drives each capacitor node until vrate
* sits on its input and vtref on vtarget, and lets go between 150 and
* 160 ms. The divided currents alone slew the 23 pF node at about 2 mV/ms,
* and the mirror gates take tens of milliseconds to settle from the supply
* ramp: a release at 20 ms kicked both outputs by 11 mV. The capacitor
* nodes start at zero with every other node: started at vtarget + 0.18 V
* under a zero supply, the drawing without end dummies stopped 20 of 30
* samples on 'timestep too small' at their first time point.
vhold hold 0 pwl(0 0 250u 0 300u 1 150m 1 160m 0)
bsf 0 xfilt.vc i = 1u * v(hold) * tanh((v(vs0) - v(vrate)) / 50m)
bsr 0 xrepl.vc i = 1u * v(hold) * tanh((v(vtarget) - v(vtref)) / 50m)

* Drift check: a 100 ms window is settled where the means of its halves
* agree within 40 uV for vrate and for vtref alike. The first window starts
* 100 ms after the servo lets go, and each try steps it by 50 ms.
.control
set num_threads=1

* Vectors declared before the first run live in the const plot and outlive
* the run that sets them
let bound_uv = 40
let wstart = 0.26
let wmid = 0
let wend = 0
let tstart = 0
let tpeak = 0
let tstop = 0
let tries = 0
let measured = 0
let pass = 0
let xcoarse = 0
let coarse_mv = 0
let drift_rate_uv = 0
let drift_tref_uv = 0
let x_mean = 0
let vt_mean = 0

* Coarse run: the input sits 3 mV below vtarget; the first settled window
* of five gives the input at which vrate meets vtref, filter offsets
* included. Stop the run at the first window's end and run on to 0.56 s
* only when that window has not settled: it settled in every sample so far,
* and the 0.2 s beyond it were a sixth of the bench's time. Hold the
* triangle off past the run's end: at its default start of 0.36 s it
* drove every later window off by up to 2 mV.
alterparam xc = 0
alterparam ts = 0.6
let cstop = 0.36
repeat 2
  if tstart = 0
    reset
    save v(vrate) v(vtref) v(vs0) v(vt0)
    tran 1m $&cstop 0 1m uic
    let wstart = 0.26
    repeat 5
      if tstart = 0
        let wmid = wstart + 0.05
        let wend = wstart + 0.1
        if wend < cstop + 1e-6
          meas tran rate_a avg v(vrate) from=$&wstart to=$&wmid
          meas tran rate_b avg v(vrate) from=$&wmid to=$&wend
          meas tran tref_a avg v(vtref) from=$&wstart to=$&wmid
          meas tran tref_b avg v(vtref) from=$&wmid to=$&wend
          let drift_rate_uv = (rate_b - rate_a) * 1e6
          let drift_tref_uv = (tref_b - tref_a) * 1e6
          echo coarse window from $&wstart s: vrate drift $&drift_rate_uv uV, vtref drift $&drift_tref_uv uV
          if abs(drift_rate_uv) <= bound_uv
            if abs(drift_tref_uv) <= bound_uv
              meas tran coarse_in avg v(vs0) from=$&wstart to=$&wend
              meas tran coarse_vt avg v(vt0) from=$&wstart to=$&wend
              let xcoarse = (tref_a + tref_b) / 2 - (rate_a + rate_b) / 2 + coarse_in - coarse_vt
              let tstart = wend
            end
          end
        end
        let wstart = wstart + 0.05
      end
    end
    let cstop = 0.56
  end
end
let coarse_mv = 1e3 * xcoarse
print coarse_mv

* Fine runs: the same start about the coarse centre. The filters settle
* from another input here, so each try checks both again over the 100 ms
* before the triangle, and the next try starts the triangle 50 ms later;
* once both pass, the comparator trips once on the way up and once down.
* Three tries at most. The fine run keeps the coarse run's 1 ms maximum
* step, which halves the bench's time: against 100 us it moved eight
* samples at fast_hot by 38 uV at most, and 50 us moved three of them by
* up to 19 uV, so reltol sets that scatter more than the step does.
alterparam xc = $&xcoarse
repeat 3
  if tstart > 0
    if measured = 0
      let tries = tries + 1
      let wstart = tstart - 0.1
      let wmid = tstart - 0.05
      let tpeak = tstart + 0.15
      let tstop = tstart + 0.3
      alterparam ts = $&tstart
      reset
      save v(vrate) v(vtref) v(vs0) v(vt0) v(rate_hi) v(vdd)
      tran 1m $&tstop 0 1m uic
      meas tran rate_a avg v(vrate) from=$&wstart to=$&wmid
      meas tran rate_b avg v(vrate) from=$&wmid to=$&tstart
      meas tran tref_a avg v(vtref) from=$&wstart to=$&wmid
      meas tran tref_b avg v(vtref) from=$&wmid to=$&tstart
      let drift_rate_uv = (rate_b - rate_a) * 1e6
      let drift_tref_uv = (tref_b - tref_a) * 1e6
      echo fine try $&tries, triangle from $&tstart s: vrate drift $&drift_rate_uv uV, vtref drift $&drift_tref_uv uV
      let pass = 0
      if abs(drift_rate_uv) <= bound_uv
        if abs(drift_tref_uv) <= bound_uv
          let pass = 1
        end
      end
      if pass = 0
        let tstart = tstart + 0.05
      else
        let measured = 1
        meas tran vsup avg v(vdd) from=$&wstart to=$&tstart
        let half = vsup / 2
        meas tran hi_before max v(rate_hi) from=$&wstart to=$&tstart
        meas tran t_up when v(rate_hi) = half rise=1 from=$&tstart
        meas tran t_dn when v(rate_hi) = half fall=1 from=$&tpeak
        meas tran x_up find v(vs0) at=t_up
        meas tran x_dn find v(vs0) at=t_dn
        meas tran vtg find v(vt0) at=t_up
        let x_mean = (x_up + x_dn) / 2
        let vt_mean = vtg
        if hi_before > half
          let measured = 2
        end
      end
    end
  end
end
print drift_rate_uv
print drift_tref_uv
if measured = 1
  let triangle_s = tstart
  let offset_mv = 1e3 * (x_mean - vt_mean)
  print triangle_s
  print offset_mv
else
  if tstart = 0
    echo offset_mv not printed: no coarse window settled by 0.56 s
  else
    if measured = 2
      echo offset_mv not printed: rate_hi high before the triangle
    else
      echo offset_mv not printed: no fine try settled before its triangle
    end
  end
end
.endc
.end
