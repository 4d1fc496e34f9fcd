thermal noise of the kit's poly resistors against 4kTR
* ==============================================================================
* rnoise.sp  poly resistor thermal noise against 4kTR
* ==============================================================================

* each resistor alone, fed by a current source

igpo 0 agpo dc 1u ac 1
xrg  agpo 0 sky130_fd_pr__res_generic_po w=2 l=1219
ihpo 0 ahpo dc 1u ac 1
xrh  ahpo 0 0 sky130_fd_pr__res_high_po w=0.69 l=34.6
ihpl 0 ahpl dc 1u ac 1
xrl  ahpl 0 0 sky130_fd_pr__res_high_po w=0.69 l=300

.control
setplot const
let rg = 0
let rh = 0
let rl = 0
let kt4 = 0
foreach celsius -40 27 125
  option temp=$celsius
  op
  let const.rg = v(agpo)/1u
  let const.rh = v(ahpo)/1u
  let const.rl = v(ahpl)/1u
  let const.kt4 = 4*1.380649e-23*($celsius + 273.15)
  echo "temperature $celsius"

  noise v(agpo) igpo dec 10 100 10k
  setplot previous
  let ratio = 1e6*(onoise_spectrum[10]^2/(const.kt4*const.rg) - 1)
  let gain = inoise_spectrum[10]/onoise_spectrum[10]
  echo "gpo_ohm = $&const.rg"
  echo "gpo_error_ppm = $&ratio"
  echo "gpo_gain_check = $&gain"

  noise v(ahpo) ihpo dec 10 100 10k
  setplot previous
  let ratio = 1e6*(onoise_spectrum[10]^2/(const.kt4*const.rh) - 1)
  echo "hpo_ohm = $&const.rh"
  echo "hpo_error_ppm = $&ratio"

  noise v(ahpl) ihpl dec 10 100 10k
  setplot previous
  let ratio = 1e6*(onoise_spectrum[10]^2/(const.kt4*const.rl) - 1)
  echo "hpl_ohm = $&const.rl"
  echo "hpl_error_ppm = $&ratio"
end
.endc
.end
