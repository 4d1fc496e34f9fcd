mismatch sample of hopsack_biquad
* ==============================================================================
* match.sp  offset and Q of one mismatch sample, and its f0 drift
* ==============================================================================

.include benches/ac_fixture.inc

.control
* offset and Q at the corner temperature
op
let offset = 1000*(v(vout) - v(vin))
echo "offset_mv = $&offset"

ac dec 100 100 10meg
meas ac fmatch when vp(vout)=-1.5707963 cross=1
meas ac hdcm   find vm(vout) at=100
meas ac hpeakm find vm(vout) at=fmatch
let qmatch = hpeakm/hdcm
echo "q = $&qmatch"
set qname = q_sweep
.endc

* the sample's own f0 drift
.include benches/f0_sweep.inc

.end
