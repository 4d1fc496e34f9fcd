output impedance of hopsack_biquad
* ==============================================================================
* zout.sp  output impedance of vout with the input at rest
* ==============================================================================

.include benches/ac_fixture.inc

* test current into vout, with the 2 pF load left in place
itest   0  vout  dc 0 ac 1

.control
save v(vout)
alter @vsig[acmag] = 0

ac dec 100 100 10meg
let zout1k   = -1
let zout20k  = -1
let zout200k = -1
let zout1meg = -1
meas ac zout1k   find vm(vout) at=1k
meas ac zout20k  find vm(vout) at=20k
meas ac zout200k find vm(vout) at=200k
meas ac zout1meg find vm(vout) at=1meg

* A measure that failed keeps its -1 and voids the run.
if (zout1k > 0) & (zout20k > 0) & (zout200k > 0) & (zout1meg > 0)
  echo "zout_1k_ohm = $&zout1k"
  echo "zout_20k_ohm = $&zout20k"
  echo "zout_200k_ohm = $&zout200k"
  echo "zout_1meg_ohm = $&zout1meg"
else
  echo "zout_1k_ohm = failed"
end
.endc

.end
