bias mirror of hopsack_biquad at rest
* ==============================================================================
* mirror.sp  tail current against the reference current, -40 to 125 C
* ==============================================================================

.include spice/hopsack_biquad.spice

* Where a configuration lists a block as a cell, its copy replaces these.
.include spice/ptat_ref.spice
.include spice/bias_mirror.spice
.include spice/ota.spice
.include spice/well_bias.spice
.include spice/well_charge.spice
.include spice/input_pole.spice

* supply and sources, input at rest
vdd     vdd     0  {vdd}
vsig    sig     0  dc 0.4
rsig    sig     vin   1k
vref    cmref   0  dc 0.4
rcm     cmref   vcm   5k

* device under test and its load
xdut    vdd 0 vin vcm vout  hopsack_biquad
cload   vout    0  2p

* tail currents through nets, since the blocks below the reference are drawn
.include benches/tail_sense.inc

.control
save @m.xdut.xref.xnb.msky130_fd_pr__nfet_01v8[id] @m.xsense1.msky130_fd_pr__pfet_01v8[id] v(xdut.xbias.csr) v(xdut.xgm1.cs)

* vdd is a plain DC source, so each point starts from the operating point
* that ngspice finds at that temperature. The guard below voids a point whose
* reference did not reach its running state. Both currents are averaged over
* the last 20 us.
foreach celsius -40 -20 0 27 45 65 85 105 125
  option temp=$celsius
  tran 0.2u 150u
  let iref  = -1
  let itail = -1
  let csr   = -1
  let cs    = -1
  meas tran iref  avg @m.xdut.xref.xnb.msky130_fd_pr__nfet_01v8[id] from=130u to=150u
  meas tran itail avg @m.xsense1.msky130_fd_pr__pfet_01v8[id]     from=130u to=150u
  meas tran csr   avg v(xdut.xbias.csr) from=130u to=150u
  meas tran cs    avg v(xdut.xgm1.cs)   from=130u to=150u
  * A point that failed voids the run rather than drop out of the row.
  if (iref > 1e-7) & (abs(itail) > 1e-8) & (csr > 0) & (cs > 0)
    let ratio    = 7*abs(itail)/iref
    let trackmv  = 1000*(csr - cs)
    echo "mirror_ratio = $&ratio"
    echo "replica_mv = $&trackmv"
  else
    echo "mirror_ratio = failed"
    echo "replica_mv = failed"
  end
end
.endc

.end
