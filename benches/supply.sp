supply sensitivity of hopsack_biquad
* ==============================================================================
* supply.sp  f0 against vdd and tail currents after a supply step
* ==============================================================================

.include benches/ac_fixture.inc
.include benches/tail_sense.inc

.csparam vnominal = {vdd}

.control
set wr_singlescale
set wr_vecnames
save v(vout)

* responses at 1.62 V, 1.98 V and the corner's own supply, for the post step
foreach end 1 2 3
  if $end = 1
    alter vdd dc = 1.62
  end
  if $end = 2
    alter vdd dc = 1.98
  end
  if $end = 3
    alter vdd dc = $&vnominal
  end
  ac dec 100 100 10meg
  wrdata supply_{$end}.txt real(v(vout)) imag(v(vout))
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
