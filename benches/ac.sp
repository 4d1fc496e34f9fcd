ac response of hopsack_biquad over temperature
* ==============================================================================
* ac.sp  f0, Q and DC gain from -40 to 125 C
* ==============================================================================

.include benches/ac_fixture.inc
.include benches/f0_sweep.inc

.end
