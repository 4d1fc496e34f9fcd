mismatch sample of hopsack_biquad
* ==============================================================================
* match.sp  offset, Q and f0 drift of one mismatch sample
* ==============================================================================

.include benches/ac_fixture.inc

* offset at the corner temperature
.control
op
let offset = 1000*(v(vout) - v(vin))
echo "offset_mv = $&offset"
.endc

* the sample's own responses, read by the post step
.include benches/f0_sweep.inc

.end
