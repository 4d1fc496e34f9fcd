output noise of hopsack_biquad
* ==============================================================================
* noise.sp  output noise density and integrated output noise
* ==============================================================================

.include benches/ac_fixture.inc

* The kit's res_generic_po and res_high_po were each checked alone in .noise at
* -40, 27 and 125 C and at the three corners, and gave 4kTR within 1 ppm. The
* output noise includes that of the 1 kohm source and 5 kohm vcm resistors.

.control
setplot const
let running = 0
let at1k    = -1
let at20k   = -1
let total   = -1

* bias chain in its running state
op
if abs(@m.xdut.xref.xnb.msky130_fd_pr__nfet_01v8[id]) > 1e-7
  let const.running = 1
end

* density at 1 kHz and 20 kHz
noise v(vout) vsig lin 2 1k 20k
setplot previous
if length(onoise_spectrum) = 2
  let const.at1k  = 1e9*onoise_spectrum[0]
  let const.at20k = 1e9*onoise_spectrum[1]
end

* integrated from 10 Hz to 200 kHz
noise v(vout) vsig dec 100 10 200k
let const.total = 1e6*onoise_total

* A dead bias chain makes no noise worth printing, so it voids the run.
setplot const
if running > 0
  echo "noise_1k_nv = $&at1k"
  echo "noise_20k_nv = $&at20k"
  echo "noise_uvrms = $&total"
else
  echo "noise_1k_nv = failed"
  echo "noise_20k_nv = failed"
  echo "noise_uvrms = failed"
end
.endc

.end
