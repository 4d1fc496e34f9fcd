tail headroom of hopsack_biquad at the input peak
* ==============================================================================
* headroom.sp  tail VSD of the three OTAs with the input at 0.5 V
* ==============================================================================

.include spice/hopsack_biquad.spice

* supply and sources, input held at its 0.5 V peak
vdd     vdd     0  {vdd}
vsig    sig     0  dc 0.5
rsig    sig     vin   1k
vref    cmref   0  dc 0.4
rcm     cmref   vcm   5k

* device under test and its load
xdut    vdd 0 vin vcm vout  hopsack_biquad
cload   vout    0  2p

.control
op
let vsd = vector(3)
let vsd[0] = v(vdd) - v(xdut.xgm1.cs)
let vsd[1] = v(vdd) - v(xdut.xgm2.cs)
let vsd[2] = v(vdd) - v(xdut.xgm3.cs)
let worst = 1000*vecmin(vsd)
echo "tail_vsd_mv = $&worst"
.endc

.end
