transconductor tables for the behavioural model
* ==============================================================================
* model_ota.sp  OTA transfer curves, compensated and flat bias
* ==============================================================================
* Completed by benches/model.py, which puts the kit header and the cells in
* front of this deck and reads the files that it writes.

* ------------------------------------------------------------------------------
* Supply and bias chain
* ------------------------------------------------------------------------------
* vinf stands for the input pole's output at the input level. It holds the
* well bias clamps as the top level does. The replica's gate stays on vcm.
* The wells' pre-charge is released, as in the filter once started.

vsup     vdd      0        {vdd}
vvinf    vinf     0        0.4
vvcm     vcm      0        0.4

xref     vdd      0        nbias    ptat_ref
xbias    vdd      0        vcm      nbias    pbias    wellr    bias_mirror
xwbr     vdd      0        pbias    vinf     wellr    vdd      vdd      well_bias

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* One differential source drives every OTA the way the filter uses it: gm1 on
* both inputs, gm2 on its + input with its - input on vinf, gm3 on its - input
* with its + input on vinf.

vvid     vid      0        dc 0 ac 1 pwl(0 -0.32 200u -0.32 64.2m 0.32)
egm1p    in1p     vinf     vid      0        0.5
egm1n    in1n     vinf     vid      0        -0.5
egm2p    in2p     vinf     vid      0        1
egm3n    in3n     vinf     vid      0        -1

* Outputs held at vinf, each source carrying its OTA's output current. In the
* filter every output follows the input's level, so the level sweep moves
* both together.
vhold    hold     vinf     0

* ------------------------------------------------------------------------------
* Compensated set, on the reference's pbias
* ------------------------------------------------------------------------------

vsupgm1  vdd      vddgm1   0
vsupgm2  vdd      vddgm2   0
vsupgm3  vdd      vddgm3   0
xgm1     vddgm1   0        in1p     in1n     outgm1   pbias    well1    ota
xgm2     vddgm2   0        in2p     vinf     outgm2   pbias    well2    ota
xgm3     vddgm3   0        vinf     in3n     outgm3   pbias    well3    ota
voutgm1  outgm1   hold     0
voutgm2  outgm2   hold     0
voutgm3  outgm3   hold     0
xwb1     vdd      0        pbias    vinf     well1    vdd      vdd      well_bias
xwb2     vdd      0        pbias    vinf     well2    vdd      vdd      well_bias
xwb3     vdd      0        pbias    vinf     well3    vdd      vdd      well_bias

* ------------------------------------------------------------------------------
* Flat set, on a driven pbias
* ------------------------------------------------------------------------------
* The flat wells take their sink from pflat too, so that nothing in the set
* follows the reference.

vpflat   pflat    0        0.8
vsupfl1  vdd      vddfl1   0
vsupfl2  vdd      vddfl2   0
vsupfl3  vdd      vddfl3   0
xfl1     vddfl1   0        in1p     in1n     outfl1   pflat    wellf1   ota
xfl2     vddfl2   0        in2p     vinf     outfl2   pflat    wellf2   ota
xfl3     vddfl3   0        vinf     in3n     outfl3   pflat    wellf3   ota
voutfl1  outfl1   hold     0
voutfl2  outfl2   hold     0
voutfl3  outfl3   hold     0
xwbf1    vdd      0        pflat    vinf     wellf1   vdd      vdd      well_bias
xwbf2    vdd      0        pflat    vinf     wellf2   vdd      vdd      well_bias
xwbf3    vdd      0        pflat    vinf     wellf3   vdd      vdd      well_bias

.options reltol=1e-5 abstol=1e-15 vntol=1e-8 noinit

* ------------------------------------------------------------------------------
* Sweeps
* ------------------------------------------------------------------------------
* Writes ota_T.txt (output currents against vid), gout_T.txt (output currents
* with the outputs 10 mV below, at and above vinf), acgm_T.txt (AC output
* currents for 1 V of vid) and level_T.txt (output currents at vid = 0 with
* vinf and the outputs swept together from 0.3 to 0.5 V) for every
* temperature T, and echoes one line per temperature with the supply currents
* and each set's pbias.

.control
set wr_singlescale
set wr_vecnames
set numdgt = 12

* Each flat tail must carry its compensated twin's 27 C current within 0.05 %.
* The search stops at 1e-4, in steps of n phi_t ln(I/I27) and then secants.
setplot const
let kboltz_q = 8.617333e-5
let n_slope  = 1.3
let tol      = 1e-4
let ratio_lo = 0.7 * n_slope
let ratio_hi = 1.3 * n_slope
let itarget  = 0
let vp       = 0
let vprev    = 0
let fprev    = 0
let slope    = 0
let iter     = 0
let solved   = 0
let phit     = 0

* tail targets at 27 C
option temp=27
op
let const.itarget = (i(vsupgm1) + i(vsupgm2) + i(vsupgm3)) / 3
destroy all

foreach celsius -40 -20 0 27 45 65 85 105 125
  option temp=$celsius
  let const.phit = const.kboltz_q * ($celsius + 273.15)

  * compensated state, and the reference in its running state
  alter @vvid[dc] = 0
  alter @vhold[dc] = 0
  alter @vvinf[dc] = 0.4
  op
  let ratio = v(xref.ns) / (const.phit * ln(8))
  if ratio < const.ratio_lo
    echo "FAILED: reference not running at $celsius C"
  end
  if ratio > const.ratio_hi
    echo "FAILED: reference not running at $celsius C"
  end
  let icomp = (i(vsupgm1) + i(vsupgm2) + i(vsupgm3)) / 3
  let const.vp = v(pbias) + const.n_slope * const.phit * ln(icomp / const.itarget)
  let icomp1 = i(vsupgm1)
  let icomp2 = i(vsupgm2)
  let icomp3 = i(vsupgm3)
  let pcomp  = v(pbias)
  echo "comp $celsius $&icomp1 $&icomp2 $&icomp3 $&pcomp"
  destroy all

  * flat pbias search
  let const.iter   = 0
  let const.solved = 0
  while const.iter < 12
    let const.iter = const.iter + 1
    alter @vpflat[dc] = $&const.vp
    op
    let iflat = (i(vsupfl1) + i(vsupfl2) + i(vsupfl3)) / 3
    let fnow  = ln(iflat / const.itarget)
    if abs(iflat / const.itarget - 1) < const.tol
      let const.solved = 1
      destroy all
      break
    end
    let const.slope = -1 / (const.n_slope * const.phit)
    if const.iter > 1
      if abs(const.vp - const.vprev) > 1e-7
        let const.slope = (fnow - const.fprev) / (const.vp - const.vprev)
      end
    end
    * A secant step that found no change of current has no slope, so the
    * weak-inversion slope stands in for it as it does for a positive one.
    if const.slope > -1
      let const.slope = -1 / (const.n_slope * const.phit)
    end
    let const.vprev = const.vp
    let const.fprev = fnow
    let const.vp    = const.vp - fnow / const.slope
    destroy all
  end
  if const.solved = 0
    echo "FAILED: flat pbias search did not converge at $celsius C"
  end
  op
  let iflat1 = i(vsupfl1)
  let iflat2 = i(vsupfl2)
  let iflat3 = i(vsupfl3)
  let pflat  = v(pflat)
  echo "flat $celsius $&iflat1 $&iflat2 $&iflat3 $&pflat"
  destroy all

  * output current against vid
  * A slow transient ramp (10 V/s, 0.5 mV a step) stands in for a DC sweep,
  * which falls back to gmin stepping at every point on the reference's
  * pull-up stack and takes about 90 s a temperature. Capacitive currents at
  * this rate stay below 0.2 nA.
  tran 50u 64.2m 0 50u
  if time[length(time) - 1] > 64.19m
    wrdata ota_{$celsius}.txt v(vid) i(voutgm1) i(voutgm2) i(voutgm3) i(voutfl1) i(voutfl2) i(voutfl3)
  else
    echo "FAILED: vid ramp stopped early at $celsius C"
  end
  destroy all

  * output conductance at vid = 0
  dc vhold -0.01 0.01 0.01
  if length(v(hold)) = 3
    wrdata gout_{$celsius}.txt i(voutgm1) i(voutgm2) i(voutgm3) i(voutfl1) i(voutfl2) i(voutfl3)
  else
    echo "FAILED: output sweep stopped early at $celsius C"
  end
  destroy all

  * transconductance with its phase, outputs held
  alter @vhold[dc] = 0
  ac dec 20 10k 10meg
  if length(frequency) = 61
    wrdata acgm_{$celsius}.txt i(voutgm1) i(voutgm2) i(voutgm3) i(voutfl1) i(voutfl2) i(voutfl3)
  else
    echo "FAILED: AC sweep stopped early at $celsius C"
  end
  destroy all

  * output current against the common level at vid = 0
  dc vvinf 0.3 0.5 0.01
  if length(v(hold)) = 21
    wrdata level_{$celsius}.txt i(voutgm1) i(voutgm2) i(voutgm3) i(voutfl1) i(voutfl2) i(voutfl3)
  else
    echo "FAILED: level sweep stopped early at $celsius C"
  end
  destroy all
  alter @vvinf[dc] = 0.4
end
echo "done"
.endc

.end
