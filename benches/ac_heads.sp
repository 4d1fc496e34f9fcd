ac response of hopsack_biquad with tempered resistor heads
* ==============================================================================
* ac_heads.sp  f0 drift with the high_po head drifting like its body
* ==============================================================================

.include spice/hopsack_biquad.spice

* The kit's high_po head has no temperature coefficient. This bench gives it the
* body's, the likely behaviour of real silicon.
.csparam headtc1 = {tc1sky130_fd_pr__res_generic_pobody}
.csparam headtc2 = {tc2sky130_fd_pr__res_generic_pobody}

* supply and sources
vdd     vdd     0  {vdd}
vsig    sig     0  dc 0.4 ac 1
rsig    sig     vin   1k
vref    cmref   0  dc 0.4
rcm     cmref   vcm   5k

* device under test and its load
xdut    vdd 0 vin vcm vout  hopsack_biquad
cload   vout    0  2p

.control
set qname = q
set heads
.endc
.include benches/f0_sweep.inc

.end
