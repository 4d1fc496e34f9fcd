mismatch sample of hopsack_biquad
* ==============================================================================
* match.sp  offset, Q and f0 drift of one mismatch sample
* ==============================================================================

.include benches/ac_fixture.inc

.control
* offset at the corner temperature
op
let offset = 1000*(v(vout) - v(vin))
echo "offset_mv = $&offset"
set qname = q_sweep
.endc

* the sample's own f0 drift
.include benches/f0_sweep.inc

* Q at 27 C from the sweep, since mismatch rows run at the typical corner alone
.control
echo "q = $&qnom"
.endc

.end
