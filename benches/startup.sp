supply-ramp start-up of hopsack_biquad
* ==============================================================================
* startup.sp  bias settling after a 10 us supply ramp
* ==============================================================================

.include spice/hopsack_biquad.spice

* supply ramp and sources
* The op that follows the transient takes the DC value, the transient the ramp.
vdd     vdd     0  dc {vdd} pwl(0 0 10u {vdd})
vsig    sig     0  dc 0.4
rsig    sig     vin   1k
vref    cmref   0  dc 0.4
rcm     cmref   vcm   5k

* device under test and its load
xdut    vdd 0 vin vcm vout  hopsack_biquad
cload   vout    0  2p

* tail currents through nets, since ota is drawn
.include benches/tail_sense.inc

* running state, a guess for the op that follows the transient
.nodeset v(xdut.nbias)=0.9 v(xdut.pbias)={vdd-0.93}
.nodeset v(xdut.xref.pg)={vdd-1.08} v(xdut.xref.pc)={vdd-1.19}
.nodeset v(xdut.xref.n1)=0.55 v(xdut.xref.ns)=0.07

.control
* results live in the constant plot, so the op after the transient sees them
setplot const
let early   = vector(4)
let late    = vector(4)
let running = vector(4)
let iddua    = 0
let injectna = 0
let irefua   = 0
let prechargena = -1

save i(vdd) @m.xsense1.msky130_fd_pr__pfet_01v8[id] @m.xsense2.msky130_fd_pr__pfet_01v8[id] @m.xsense3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xref.xnb.msky130_fd_pr__nfet_01v8[id] @m.xdut.xref.xinj.msky130_fd_pr__nfet_01v8[id] @m.xdut.xwc.xft.msky130_fd_pr__nfet_01v8[id] @m.xdut.xwc.xdt.msky130_fd_pr__nfet_01v8[id] @m.xdut.xwc.xren.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwb1.xsw.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwb2.xsw.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwb3.xsw.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwbr.xsw.msky130_fd_pr__pfet_01v8[id]
tran 20n 200u

* currents 20 us after the ramp and at the end
meas tran iref_early  find @m.xdut.xref.xnb.msky130_fd_pr__nfet_01v8[id]  at=30u
meas tran iref_late   find @m.xdut.xref.xnb.msky130_fd_pr__nfet_01v8[id]  at=200u
meas tran tail1_early find @m.xsense1.msky130_fd_pr__pfet_01v8[id] at=30u
meas tran tail1_late  find @m.xsense1.msky130_fd_pr__pfet_01v8[id] at=200u
meas tran tail2_early find @m.xsense2.msky130_fd_pr__pfet_01v8[id] at=30u
meas tran tail2_late  find @m.xsense2.msky130_fd_pr__pfet_01v8[id] at=200u
meas tran tail3_early find @m.xsense3.msky130_fd_pr__pfet_01v8[id] at=30u
meas tran tail3_late  find @m.xsense3.msky130_fd_pr__pfet_01v8[id] at=200u
meas tran inject_late find @m.xdut.xref.xinj.msky130_fd_pr__nfet_01v8[id] at=200u

* Once released, the pre-charge's tails, its replica source and the four
* well switches carry no more than leakage. Devices parked in triode are left
* out, because their currents ring from point to point under trapezoidal
* integration at microvolts of drain voltage.
let precharge = abs(@m.xdut.xwc.xft.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xwc.xdt.msky130_fd_pr__nfet_01v8[id])
let precharge = precharge + abs(@m.xdut.xwc.xren.msky130_fd_pr__pfet_01v8[id])
let precharge = precharge + abs(@m.xdut.xwb1.xsw.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xwb2.xsw.msky130_fd_pr__pfet_01v8[id])
let precharge = precharge + abs(@m.xdut.xwb3.xsw.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xwbr.xsw.msky130_fd_pr__pfet_01v8[id])
let precharge_late = -1
meas tran precharge_late avg precharge from=180u to=200u
meas tran idd_avg     avg  i(vdd)       from=180u to=200u
let iddua    = -1e6*idd_avg
let injectna = 1e9*abs(inject_late)
let irefua   = 1e6*abs(iref_late)
if precharge_late >= 0
  let prechargena = 1e9*precharge_late
end

let early[0] = abs(iref_early)
let early[1] = abs(tail1_early)
let early[2] = abs(tail2_early)
let early[3] = abs(tail3_early)
let late[0]  = abs(iref_late)
let late[1]  = abs(tail1_late)
let late[2]  = abs(tail2_late)
let late[3]  = abs(tail3_late)

* Final values from the running operating point that the nodesets steer to.
* The wells' sinks start only some hundreds of us after the ramp and move the
* wells by up to 10 mV meanwhile, so the early currents are held against the
* op, not against the transient's end.
op
let running[0] = abs(@m.xdut.xref.xnb.msky130_fd_pr__nfet_01v8[id])
let running[1] = abs(@m.xsense1.msky130_fd_pr__pfet_01v8[id])
let running[2] = abs(@m.xsense2.msky130_fd_pr__pfet_01v8[id])
let running[3] = abs(@m.xsense3.msky130_fd_pr__pfet_01v8[id])

* A current under 100 nA in either run is a dead bias chain, read as 100 %.
let settle = 100
let drift  = 100
if vecmin(late) > 1e-7
  if vecmin(running) > 1e-7
    let settle = 100*vecmax(abs(early/running - 1))
    let drift  = 100*vecmax(abs(late/running - 1))
    if drift > 10
      let settle = 100
    end
  end
end

echo "bias_settle_pct = $&settle"
echo "running_error_pct = $&drift"
echo "idd_ua = $&iddua"
echo "startup_na = $&injectna"
if prechargena >= 0
  echo "precharge_na = $&prechargena"
end
echo "iref_final_ua = $&irefua"
.endc

.end
