ptat_ref testbench
* ==============================================================================
* ref.sp  PTAT reference alone, over temperature and at power-up
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------

vsup   sup    0      pwl(0 0 10u {vdd})
rsup   sup    vdd    10
vidd   vdd    vref   0
xdut   vref   0      nbias  ptat_ref

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------
* Four nbias gates of bias_mirror, drains fed through a PMOS diode

xl1    dl     nbias  0      0      sky130_fd_pr__nfet_01v8  w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
xl2    dl     nbias  0      0      sky130_fd_pr__nfet_01v8  w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
xl3    dl     nbias  0      0      sky130_fd_pr__nfet_01v8  w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
xl4    dl     nbias  0      0      sky130_fd_pr__nfet_01v8  w=8    l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58
xld    dl     dl     vdd    vdd    sky130_fd_pr__pfet_01v8  w=16   l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58
cw_dl  dl     0      10f

* Tight tolerances, because the TC is taken from differences of a few percent
.options reltol=1e-5 abstol=1e-14 vntol=1e-8

.save @m.xdut.xnb.msky130_fd_pr__nfet_01v8[id] @m.xdut.xinj.msky130_fd_pr__nfet_01v8[id] v(xdut.ns) i(vidd)

.control

* ------------------------------------------------------------------------------
* Limits
* ------------------------------------------------------------------------------
* The running state holds n * phi_t * ln 8 across the source resistor. The
* kit's nfet gives n = 1.3 to 1.4 there (its body factor is below its slope
* factor). A state within 30% of n = 1.3 is taken as running, and the current
* must also hold to 0.01% over the last 50 us.

setplot const
let kboltz_q  = 8.617333e-5
let n_slope   = 1.3
let ratio_lo  = 0.7 * n_slope
let ratio_hi  = 1.3 * n_slope
let drift_max = 1e-4
let ok        = 1
let running   = 1
let itab      = vector(9)
let kt        = 0
let settle    = -1
let inj_na    = -1
let idd_ua    = -1

* ------------------------------------------------------------------------------
* Power-up at the corner temperature
* ------------------------------------------------------------------------------
* Runs before any temperature is set, so the deck's own .temp applies.

tran 0.1u 200u
let iref = @m.xdut.xnb.msky130_fd_pr__nfet_01v8[id]
let iinj = @m.xdut.xinj.msky130_fd_pr__nfet_01v8[id]
let idd  = i(vidd)
let last = length(time) - 1
let k30  = floor(mean(time lt 30u) * length(time))
let k150 = floor(mean(time lt 150u) * length(time))
if time[last] < 199.99u
  let const.ok = 0
  echo "power-up transient stopped early"
end
if time[k30] > 30.5u
  let const.ok = 0
end
if time[k150] > 150.5u
  let const.ok = 0
end
let i30          = iref[k30]
let i150         = iref[k150]
let i200         = iref[last]
let const.settle = 100 * abs(i30 / i200 - 1)
let const.inj_na = 1e9 * abs(iinj[last])
let const.idd_ua = 1e6 * idd[last]
if abs(i150 / i200 - 1) > const.drift_max
  let const.running = 0
end

* ------------------------------------------------------------------------------
* Temperature sweep
* ------------------------------------------------------------------------------
* Each point is its own power-up, so no point can rest on an .op that found the
* zero-current state.

foreach t -40 -20 0 27 42.5 65 85 105 125
  option temp=$t
  tran 0.2u 200u
  let iref = @m.xdut.xnb.msky130_fd_pr__nfet_01v8[id]
  let vr   = v(xdut.ns)
  let last = length(time) - 1
  let k150 = floor(mean(time lt 150u) * length(time))
  if time[last] < 199.99u
    let const.ok = 0
    echo "transient at $t C stopped early"
  end
  if time[k150] > 150.5u
    let const.ok = 0
  end
  let i150  = iref[k150]
  let iend  = iref[last]
  let ratio = vr[last] / (const.kboltz_q * ($t + 273.15) * ln(8))
  if ratio < const.ratio_lo
    let const.running = 0
  end
  if ratio > const.ratio_hi
    let const.running = 0
  end
  if abs(i150 / iend - 1) > const.drift_max
    let const.running = 0
  end
  let const.itab[const.kt] = iend
  let const.kt             = const.kt + 1
  echo "at $t C the reference carries $&iend A, V(R) over phi_t ln 8 is $&ratio"
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* tc_ref_ppm is the local slope at 42.5 C, (I(65) - I(27)) / (I(42.5) x 38 K).
* tc_ref_span_ppm is (max - min) / (I(27) x 165 K).
* iref_bend_ppm is the bend about 42.5 C, midway between the ends, given as the
* quadratic coefficient that would make it: ((I(-40) + I(125)) / 2 - I(42.5))
* / (I(42.5) x 82.5 K x 82.5 K), in ppm/K^2. It is negative for a current that
* bends down at both ends.

setplot const
if ok > 0
  let tc_ref  = 1e6 * (itab[5] - itab[3]) / (itab[4] * 38)
  let tc_span  = 1e6 * (vecmax(itab) - vecmin(itab)) / (itab[3] * 165)
  let bend     = 1e6 * ((itab[0] + itab[8]) / 2 - itab[4]) / (itab[4] * 82.5 * 82.5)
  let k = 0
  while k < 9
    let iua = 1e6 * itab[k]
    echo "iref_ua = $&iua"
    let k = k + 1
  end
  echo "tc_ref_ppm = $&tc_ref"
  echo "tc_ref_span_ppm = $&tc_span"
  echo "iref_bend_ppm = $&bend"
  echo "startup_na = $&inj_na"
  echo "settle_pct = $&settle"
  echo "ref_idd_ua = $&idd_ua"
  echo "ref_running = $&running"
else
  echo "a transient or a measure failed, so no figure is printed"
end

.endc

.end
