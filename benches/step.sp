small-step response of hopsack_biquad
* ==============================================================================
* step.sp  overshoot of the closed loop for a 10 mV input step
* ==============================================================================

.include spice/hopsack_biquad.spice

* supply and sources
vdd     vdd     0  {vdd}
vsig    sig     0  pwl(0 0.4 20u 0.4 20.1u 0.41)
rsig    sig     vin   1k
vref    cmref   0  dc 0.4
rcm     cmref   vcm   5k

* device under test and its load
xdut    vdd 0 vin vcm vout  hopsack_biquad
cload   vout    0  2p

.control
save v(vout)
tran 20n 60u

* levels before the step and once settled
meas tran vstart avg v(vout) from=18u to=20u
meas tran vfinal avg v(vout) from=55u to=60u
meas tran vpeak  max v(vout) from=20u to=60u
let rise      = vfinal - vstart
let stepmv    = 1000*rise
let overshoot = 100*(vpeak - vfinal)/rise
echo "step_mv = $&stepmv"
echo "overshoot_pct = $&overshoot"
.endc

.end
