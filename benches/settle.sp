f0 settling after a supply ramp of hopsack_biquad
* ==============================================================================
* settle.sp  step response 30 us after the supply ramp and settled
* ==============================================================================

.include spice/hopsack_biquad.spice

* supply ramp and sources
* The op that follows the ramp takes the DC value of vdd. The second run holds
* vdd at its DC value.
vdd     vdd     0  dc {vdd} pwl(0 0 10u {vdd})
vsig    sig     0  dc 0.4 pwl(0 0.4 30u 0.4 30.1u 0.41)
rsig    sig     vin   1k
vref    cmref   0  dc 0.4
rcm     cmref   vcm   5k

* device under test and its load
xdut    vdd 0 vin vcm vout  hopsack_biquad
cload   vout    0  2p

.csparam vnominal = {vdd}

* running state, a guess for the op of the second run
.nodeset v(xdut.nbias)=0.6 v(xdut.pbias)={vdd-0.93}
.nodeset v(xdut.xref.pg)={vdd-1.08} v(xdut.xref.pc)={vdd-1.19}
.nodeset v(xdut.xref.n1)=0.55 v(xdut.xref.ns)=0.07

.control
* results live in the constant plot, so the second run sees them
setplot const
let early   = vector(4)
let settled = vector(4)
let delay   = vector(2)
let bias    = vector(2)
let valid   = 1
let residual = 0

save v(vout) v(xdut.nbias) v(xdut.pbias) v(xdut.xgm1.cs) v(xdut.xgm2.cs) v(xdut.xgm3.cs) v(xdut.xbias.csr) v(xdut.well1) v(xdut.well2) v(xdut.well3) v(xdut.wellr)

* ------------------------------------------------------------------------------
* Step 30 us after the ramp starts
* ------------------------------------------------------------------------------
tran 10n 45u 0 10n

let forward1 = v(xdut.xgm1.cs) - v(xdut.well1)
let forward2 = v(xdut.xgm2.cs) - v(xdut.well2)
let forward3 = v(xdut.xgm3.cs) - v(xdut.well3)
let forwardr = v(xdut.xbias.csr) - v(xdut.wellr)
meas tran fwd1 find forward1 at=30u
meas tran fwd2 find forward2 at=30u
meas tran fwd3 find forward3 at=30u
meas tran fwdr find forwardr at=30u
let const.early[0] = 1000*fwd1
let const.early[1] = 1000*fwd2
let const.early[2] = 1000*fwd3
let const.early[3] = 1000*fwdr
meas tran nbias_early find v(xdut.nbias) at=30u
meas tran pbias_early find v(xdut.pbias) at=30u
let const.bias[0] = nbias_early
let const.bias[1] = pbias_early

* Half of the step, read on the step alone. At ss_cold the bias chain runs
* only from about 18 us, and the filter is still settling from power-up at
* 30 us by about a millivolt, which would move the half crossing by a few
* percent. The same power-up without the step is run and subtracted.
linearize v(vout)
set stepplot = $curplot
alter @vsig[pwl] = [ 0 0.4 30u 0.4 30.1u 0.4 ]
tran 10n 45u 0 10n
linearize v(vout)
set flatplot = $curplot
let response = {$stepplot}.v(vout) - {$flatplot}.v(vout)

let vbefore = -1
let vafter  = -1
let tcross  = -1
meas tran vbefore avg response from=29u to=30u
meas tran vafter  avg response from=42u to=45u
let rise = vafter - vbefore
let half = (vbefore + vafter)/2
meas tran tcross when response=$&half rise=1 from=30u
if (rise < 0.008) | (rise > 0.012) | (tcross < 30u)
  let const.valid = 0
end

* power-up residual at 30 us, against the level at 45 us
let flat30 = -1
let flat45 = -1
meas tran flat30 find v(vout) at=30u
meas tran flat45 find v(vout) at=45u
let const.residual = 1000*(flat30 - flat45)
let const.delay[0] = tcross - 30u

* ------------------------------------------------------------------------------
* Same step from the settled operating point
* ------------------------------------------------------------------------------
* vdd is held, so the transient starts from the op, which the nodesets steer
* to the running state. The op is taken as settled only when its biases match
* the first run's at 30 us.
alter @vdd[pwl] = [ 0 $&vnominal 1 $&vnominal ]
alter @vsig[pwl] = [ 0 0.4 5u 0.4 5.1u 0.41 ]
tran 10n 20u 0 10n

let forward1 = v(xdut.xgm1.cs) - v(xdut.well1)
let forward2 = v(xdut.xgm2.cs) - v(xdut.well2)
let forward3 = v(xdut.xgm3.cs) - v(xdut.well3)
let forwardr = v(xdut.xbias.csr) - v(xdut.wellr)
let const.settled[0] = 1000*forward1[0]
let const.settled[1] = 1000*forward2[0]
let const.settled[2] = 1000*forward3[0]
let const.settled[3] = 1000*forwardr[0]
let nbias_op = v(xdut.nbias)[0]
let pbias_op = v(xdut.pbias)[0]
if (abs(nbias_op - const.bias[0]) > 0.01) | (abs(pbias_op - const.bias[1]) > 0.01)
  let const.valid = 0
end

let vbefore = -1
let vafter  = -1
let tcross  = -1
meas tran vbefore avg v(vout) from=4u to=5u
meas tran vafter  avg v(vout) from=17u to=20u
let rise = vafter - vbefore
let half = (vbefore + vafter)/2
meas tran tcross when v(vout)=$&half rise=1 from=5u
if (rise < 0.008) | (rise > 0.012) | (tcross < 5u)
  let const.valid = 0
end
let const.delay[1] = tcross - 5u

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* f0 scales as the inverse of the half-crossing delay, so the delay ratio
* gives f0 at 30 us against settled, negative when it is low.
setplot const
let early1   = early[0]
let early2   = early[1]
let early3   = early[2]
let earlyr   = early[3]
let settled1 = settled[0]
let settled2 = settled[1]
let settled3 = settled[2]
let settledr = settled[3]
echo "well1_early_mv = $&early1"
echo "well2_early_mv = $&early2"
echo "well3_early_mv = $&early3"
echo "wellr_early_mv = $&earlyr"
echo "well1_settled_mv = $&settled1"
echo "well2_settled_mv = $&settled2"
echo "well3_settled_mv = $&settled3"
echo "wellr_settled_mv = $&settledr"
if valid > 0
  let delayearly   = 1e9*delay[0]
  let delaysettled = 1e9*delay[1]
  let shift        = 100*(delay[1]/delay[0] - 1)
  echo "delay_early_ns = $&delayearly"
  echo "delay_settled_ns = $&delaysettled"
  echo "settle_f0_pct = $&shift"
end
echo "settle_residual_mv = $&residual"

.endc

.end
