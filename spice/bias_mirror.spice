* ==============================================================================
* bias_mirror.spice  tail bias from nbias with a common-source replica
* ==============================================================================

.subckt bias_mirror vdd vss vcm nbias pbias well

* ------------------------------------------------------------------------------
* Tail replica
* ------------------------------------------------------------------------------
* Five units of the tail against seven in each transconductor, so the tails
* carry 7/5 of the sink current.
xtr1     csr    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=29.4  l=2.1  ad=8.526   as=8.526   pd=59.38   ps=59.38
xtr2     csr    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=29.4  l=2.1  ad=8.526   as=8.526   pd=59.38   ps=59.38
xtr3     csr    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=29.4  l=2.1  ad=8.526   as=8.526   pd=59.38   ps=59.38
xtr4     csr    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=29.4  l=2.1  ad=8.526   as=8.526   pd=59.38   ps=59.38
xtr5     csr    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=29.4  l=2.1  ad=8.526   as=8.526   pd=59.38   ps=59.38

* ------------------------------------------------------------------------------
* Replica pair device
* ------------------------------------------------------------------------------
* Six fingers of the pair device near the pair's density, gate on vcm, so csr
* sits at the tails' common-source voltage. Its n-well takes the pairs' well
* bias, so that it tracks their VSG. At ff and high temperature pbias
* rises above csr less VDSAT and this device leaves saturation. The tails are
* then far above their knee, and the gap costs about 0.3 % of tail current.
xpr1     pbias  vcm    csr    well   sky130_fd_pr__pfet_01v8 w=8.2   l=1.06 ad=2.378   as=2.378   pd=16.98   ps=16.98
xpr2     pbias  vcm    csr    well   sky130_fd_pr__pfet_01v8 w=8.2   l=1.06 ad=2.378   as=2.378   pd=16.98   ps=16.98
xpr3     pbias  vcm    csr    well   sky130_fd_pr__pfet_01v8 w=8.2   l=1.06 ad=2.378   as=2.378   pd=16.98   ps=16.98
xpr4     pbias  vcm    csr    well   sky130_fd_pr__pfet_01v8 w=8.2   l=1.06 ad=2.378   as=2.378   pd=16.98   ps=16.98
xpr5     pbias  vcm    csr    well   sky130_fd_pr__pfet_01v8 w=8.2   l=1.06 ad=2.378   as=2.378   pd=16.98   ps=16.98
xpr6     pbias  vcm    csr    well   sky130_fd_pr__pfet_01v8 w=8.2   l=1.06 ad=2.378   as=2.378   pd=16.98   ps=16.98

* ------------------------------------------------------------------------------
* Cascode sink
* ------------------------------------------------------------------------------
* One copy of the nbias diode under a wide cascode in weak inversion, which
* needs only about 60 mV above sx.
xsink    sx     nbias  vss    vss    sky130_fd_pr__nfet_01v8 w=8     l=4    ad=2.32    as=2.32    pd=16.58   ps=16.58
xcas     pbias  vcasc  sx     vss    sky130_fd_pr__nfet_01v8 w=64    l=1.5  ad=18.56   as=18.56   pd=128.6   ps=128.6

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* Two nbias copies in series draw about half of I_ref through the PMOS mirror
* into the vcasc diode, which holds sx between 0.2 and 0.35 V. The branch does
* not depend on pbias, so the block has no zero-current state.
xbn1     pd     nbias  bn     vss    sky130_fd_pr__nfet_01v8 w=8     l=4    ad=2.32    as=2.32    pd=16.58   ps=16.58
xbn2     bn     nbias  vss    vss    sky130_fd_pr__nfet_01v8 w=8     l=4    ad=2.32    as=2.32    pd=16.58   ps=16.58
xbp      pd     pd     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4     l=3    ad=1.16    as=1.16    pd=8.58    ps=8.58
xbc      vcasc  pd     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4     l=3    ad=1.16    as=1.16    pd=8.58    ps=8.58
xdc      vcasc  vcasc  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42  l=4    ad=0.1218  as=0.1218  pd=1.42    ps=1.42

.ends bias_mirror
