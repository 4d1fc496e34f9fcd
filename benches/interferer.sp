interferer rectification of hopsack_biquad
* ==============================================================================
* interferer.sp  DC shift of vout under a 200 mVpp interferer
* ==============================================================================

.include benches/ac_fixture.inc

.control
setplot const
let vrest = -1
save v(vout)

* output at rest
op
let const.vrest = v(vout)
setplot const

* 200 mVpp about the 0.4 V common mode, averaged over whole periods once the
* loop has settled from the sudden start
foreach frequency 1meg 10meg
  alter @vsig[sin] = [ 0.4 0.1 $frequency ]
  tran 2n 30u 0 2n
  let vmean = -1
  if time[length(time) - 1] > 29.99u
    meas tran vmean avg v(vout) from=20u to=30u
  end
  if (vmean > 0) & (vrest > 0)
    let vshift = 1000*(vmean - vrest)
    echo "interferer_dc_mv = $&vshift"
  else
    echo "interferer_dc_mv = failed"
  end
end
.endc

.end
