supply sensitivity of hopsack_biquad
* ==============================================================================
* supply.sp  f0 against vdd and tail currents after a supply step
* ==============================================================================

.include benches/ac_fixture.inc
.include benches/tail_sense.inc

.csparam vnominal = {vdd}

.control
setplot const
let f0list = vector(3)
let index  = 0
save v(vout)

* f0 at both supply ends and at the corner's own
foreach supply 1.62 1.98 $&vnominal
  alter vdd dc = $supply
  ac dec 1000 20k 2meg
  let fcross = -1
  meas ac fcross when vp(vout)=-1.5707963 cross=1
  let f0list[index] = fcross
  let index = index + 1
end

setplot const
if vecmin(f0list) > 0
  let line = 100*abs(f0list[1] - f0list[0])/(f0list[2]*0.36)
  echo "f0_line_pct_per_v = $&line"
end

* 50 mV step toward 1.8 V at 20 us
let vafter = vnominal + 0.05
if vnominal > 1.8
  let vafter = vnominal - 0.05
end
alter vdd dc = $&vnominal
alter @vdd[pwl] = [ 0 $&vnominal 20u $&vnominal 20.1u $&vafter ]
save @m.xsense1.msky130_fd_pr__pfet_01v8[id] @m.xsense2.msky130_fd_pr__pfet_01v8[id] @m.xsense3.msky130_fd_pr__pfet_01v8[id]
tran 10n 60u 0 10n

* Ringing is the excursion outside the span from the old to the new settled
* current, so a kick the wrong way counts too. Each level must hold to 0.01 %
* over the 10 us before it is read.
let ringing = vector(3)
let valid   = 1
let index   = 0
foreach unit 1 2 3
  let itail = abs(@m.xsense{$unit}.msky130_fd_pr__pfet_01v8[id])
  let early = -1
  let old   = -1
  let late  = -1
  let new   = -1
  let peak  = -1
  let dip   = -1
  meas tran early find itail at=10u
  meas tran old   find itail at=20u
  meas tran late  find itail at=50u
  meas tran new   find itail at=60u
  meas tran peak  max  itail from=20u to=60u
  meas tran dip   min  itail from=20u to=60u
  if (early < 1e-7) | (old < 1e-7) | (late < 1e-7) | (new < 1e-7) | (peak < 1e-7) | (dip < 1e-7)
    let valid = 0
  end
  if abs(early/old - 1) > 1e-4
    let valid = 0
  end
  if abs(late/new - 1) > 1e-4
    let valid = 0
  end

  let upper = new
  let lower = new
  if old > new
    let upper = old
  else
    let lower = old
  end
  let excess = 0
  if peak - upper > excess
    let excess = peak - upper
  end
  if lower - dip > excess
    let excess = lower - dip
  end
  let ringing[index] = 100*excess/new
  let index = index + 1
end

if valid > 0
  let worst = vecmax(ringing)
  echo "tail_step_ringing_pct = $&worst"
end
.endc

.end
