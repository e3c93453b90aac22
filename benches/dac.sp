dac: threshold DAC levels at all 64 codes, DC
* ============================================================================
* dac.sp  Threshold DAC levels at every code, for linearity
* ============================================================================

vdd  vdd 0 {vdd}
vm   vm0 0 {vmid}
* Each reference pin: the source's 1 kOhm and the pin's 1 pF. Without the
* capacitor, the extraction without end dummies stopped the channel on
* 'timestep too small' at vmid in the supply ramp (0.15 ms).
rm   vm0 vmid 1k
cm   vmid 0 1p

* Code bits, set per operating point below
vc5 code5 0 0
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0

xdac vdd 0 vmid code5 code4 code3 code2 code1 code0 vth threshold_dac

* Load: detection comparator, vin at rest; ideal 100 nA sink for ib_det
rin  vm0 vin 20k
xdet vdd 0 vin vth ib det detect_comparator
ib   ib 0 100n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Supply from a first operating point; const vectors outlive each op plot
op
setplot const
let vsup = op1.v(vdd)
let level = vector(64)
let k = 0
while k < 64
  let b0 = k - 2 * floor(k / 2)
  let b1 = floor(k / 2) - 2 * floor(k / 4)
  let b2 = floor(k / 4) - 2 * floor(k / 8)
  let b3 = floor(k / 8) - 2 * floor(k / 16)
  let b4 = floor(k / 16) - 2 * floor(k / 32)
  let b5 = floor(k / 32)
  alter vc0 dc = b0 * vsup
  alter vc1 dc = b1 * vsup
  alter vc2 dc = b2 * vsup
  alter vc3 dc = b3 * vsup
  alter vc4 dc = b4 * vsup
  alter vc5 dc = b5 * vsup
  op
  let level[k] = v(vth)
  let k = k + 1
end

* Levels into a plot of their own for wrdata
setplot new
let code = vector(64)
let vth = level
setscale code
wrdata dac_levels.txt vth
.endc
.end
