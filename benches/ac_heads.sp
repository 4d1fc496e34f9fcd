ac response of hopsack_biquad with tempered resistor heads
* ==============================================================================
* ac_heads.sp  f0 drift with the high_po head drifting like its body
* ==============================================================================

.include benches/ac_fixture.inc

* The kit's high_po head has no temperature coefficient. This bench gives it the
* body's, the likely behaviour of real silicon.
.csparam headtc1 = {tc1sky130_fd_pr__res_generic_pobody}
.csparam headtc2 = {tc2sky130_fd_pr__res_generic_pobody}

.control
set heads
.endc
.include benches/f0_sweep.inc

.end
