f0, Q, tail current and step of hopsack_biquad at held input levels
* ==============================================================================
* levels.sp  response with vin held at 0.3, 0.4 and 0.5 V
* ==============================================================================

.include spice/hopsack_biquad.spice

* supply and sources
* The DC value holds the level for op and ac, the pwl steps it in the transient.
vdd     vdd     0  {vdd}
vsig    sig     0  dc 0.4 ac 1 pwl(0 0.3 20u 0.3 20.1u 0.31)
rsig    sig     vin   1k
vref    cmref   0  dc 0.4
rcm     cmref   vcm   5k

* device under test and its load
xdut    vdd 0 vin vcm vout  hopsack_biquad
cload   vout    0  2p

* tail currents through nets, since ota is drawn
.include benches/tail_sense.inc

.control
* results live in the constant plot, so every analysis sees them
setplot const
let overshoot = vector(2)
let tailref   = vector(3)
let tailworst = 0

* ------------------------------------------------------------------------------
* 10 mV steps from the 0.3 and 0.5 V bases, at the corner temperature
* ------------------------------------------------------------------------------
save v(vout)
let stepindex = 0
foreach base 0.3 0.5
  let top = $base + 0.01
  alter @vsig[pwl] = [ 0 $base 20u $base 20.1u $&top ]
  tran 20n 60u
  meas tran vstart avg v(vout) from=18u to=20u
  meas tran vfinal avg v(vout) from=55u to=60u
  meas tran vpeak  max v(vout) from=20u to=60u
  let rise = vfinal - vstart
  let const.overshoot[const.stepindex] = 100
  if rise > 0.005
    let const.overshoot[const.stepindex] = 100*(vpeak - vfinal)/rise
  end
  let const.stepindex = const.stepindex + 1
end
setplot const
let overshootlow  = overshoot[0]
let overshoothigh = overshoot[1]
echo "overshoot_pct = $&overshootlow"
echo "overshoot_pct = $&overshoothigh"

* ------------------------------------------------------------------------------
* Responses and tails at each held level and temperature
* ------------------------------------------------------------------------------
* The 0.4 V level comes first at each temperature, so the others are read
* against it.
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xgm1.cs) v(xdut.well1) @m.xsense1.msky130_fd_pr__pfet_01v8[id] @m.xsense2.msky130_fd_pr__pfet_01v8[id] @m.xsense3.msky130_fd_pr__pfet_01v8[id]
foreach celsius -40 27 125
  option temp=$celsius
  foreach level 0.4 0.3 0.5
    alter @vsig[dc] = $level

    * tail currents and the first pair's forward bias
    op
    let tails = vector(3)
    let tails[0] = abs(@m.xsense1.msky130_fd_pr__pfet_01v8[id])
    let tails[1] = abs(@m.xsense2.msky130_fd_pr__pfet_01v8[id])
    let tails[2] = abs(@m.xsense3.msky130_fd_pr__pfet_01v8[id])
    let forward  = 1000*(v(xdut.xgm1.cs) - v(xdut.well1))
    if $level = 0.4
      let const.tailref = tails
    end
    if $level = 0.5
      let tailshift = 100*vecmax(abs(tails/const.tailref - 1))
      if tailshift > const.tailworst
        let const.tailworst = tailshift
      end
    end
    let tail1 = 7e6*tails[0]
    let tail2 = 7e6*tails[1]
    let tail3 = 7e6*tails[2]
    echo "tails at $level V, $celsius C: $&tail1 $&tail2 $&tail3 uA"
    echo "well_forward_mv = $&forward"

    * response for the post step's pole pair
    ac dec 100 100 10meg
    wrdata level_{$celsius}_{$level}.txt real(v(vout)) imag(v(vout))
  end
end

setplot const
echo "tail_hold_pct = $&tailworst"
.endc

.end
