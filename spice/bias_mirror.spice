* ==============================================================================
* bias_mirror.spice  tail bias from nbias with a common-source replica
* ==============================================================================

.subckt bias_mirror vdd vss vcm nbias pbias well

* ------------------------------------------------------------------------------
* Tail replica
* ------------------------------------------------------------------------------
* Ten units of the tail against seven in each transconductor, fed with twice
* I_ref, so the tails carry 1.4 I_ref. The replica is common to all three
* tails, so its area counts in f0's spread in full.
xtr1     csr    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=42    l=3    ad=12.18   as=12.18   pd=84.58   ps=84.58
xtr2     csr    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=42    l=3    ad=12.18   as=12.18   pd=84.58   ps=84.58
xtr3     csr    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=42    l=3    ad=12.18   as=12.18   pd=84.58   ps=84.58
xtr4     csr    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=42    l=3    ad=12.18   as=12.18   pd=84.58   ps=84.58
xtr5     csr    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=42    l=3    ad=12.18   as=12.18   pd=84.58   ps=84.58
xtr6     csr    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=42    l=3    ad=12.18   as=12.18   pd=84.58   ps=84.58
xtr7     csr    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=42    l=3    ad=12.18   as=12.18   pd=84.58   ps=84.58
xtr8     csr    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=42    l=3    ad=12.18   as=12.18   pd=84.58   ps=84.58
xtr9     csr    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=42    l=3    ad=12.18   as=12.18   pd=84.58   ps=84.58
xtr10    csr    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=42    l=3    ad=12.18   as=12.18   pd=84.58   ps=84.58

* ------------------------------------------------------------------------------
* Replica pair device
* ------------------------------------------------------------------------------
* Twelve fingers of the pair device near the pair's density, gate on vcm, so csr
* sits at the tails' common-source voltage. Its n-well takes the pairs' well
* bias, so that it tracks their VSG. At ff and high temperature pbias
* rises above csr less VDSAT and this device leaves saturation. The tails are
* then far above their knee, and the gap costs about 0.3 % of tail current.
xpr1     pbias  vcm    csr    well   sky130_fd_pr__pfet_01v8 w=8.2   l=1.4  ad=2.378   as=2.378   pd=16.98   ps=16.98
xpr2     pbias  vcm    csr    well   sky130_fd_pr__pfet_01v8 w=8.2   l=1.4  ad=2.378   as=2.378   pd=16.98   ps=16.98
xpr3     pbias  vcm    csr    well   sky130_fd_pr__pfet_01v8 w=8.2   l=1.4  ad=2.378   as=2.378   pd=16.98   ps=16.98
xpr4     pbias  vcm    csr    well   sky130_fd_pr__pfet_01v8 w=8.2   l=1.4  ad=2.378   as=2.378   pd=16.98   ps=16.98
xpr5     pbias  vcm    csr    well   sky130_fd_pr__pfet_01v8 w=8.2   l=1.4  ad=2.378   as=2.378   pd=16.98   ps=16.98
xpr6     pbias  vcm    csr    well   sky130_fd_pr__pfet_01v8 w=8.2   l=1.4  ad=2.378   as=2.378   pd=16.98   ps=16.98
xpr7     pbias  vcm    csr    well   sky130_fd_pr__pfet_01v8 w=8.2   l=1.4  ad=2.378   as=2.378   pd=16.98   ps=16.98
xpr8     pbias  vcm    csr    well   sky130_fd_pr__pfet_01v8 w=8.2   l=1.4  ad=2.378   as=2.378   pd=16.98   ps=16.98
xpr9     pbias  vcm    csr    well   sky130_fd_pr__pfet_01v8 w=8.2   l=1.4  ad=2.378   as=2.378   pd=16.98   ps=16.98
xpr10    pbias  vcm    csr    well   sky130_fd_pr__pfet_01v8 w=8.2   l=1.4  ad=2.378   as=2.378   pd=16.98   ps=16.98
xpr11    pbias  vcm    csr    well   sky130_fd_pr__pfet_01v8 w=8.2   l=1.4  ad=2.378   as=2.378   pd=16.98   ps=16.98
xpr12    pbias  vcm    csr    well   sky130_fd_pr__pfet_01v8 w=8.2   l=1.4  ad=2.378   as=2.378   pd=16.98   ps=16.98

* ------------------------------------------------------------------------------
* Cascode sink
* ------------------------------------------------------------------------------
* Two copies of the nbias stack, sharing their middle node, under a wide
* cascode in weak inversion whose gate also sits on nbias. The cascode's VGS
* (0.47 to 0.63 V) stays under the stack's threshold, so sx clears the stack's
* VDSAT by about 80 mV at every corner and crossing, and pbias keeps about
* 0.25 V over sx at ss, 1.62 V, -40 C. The block draws no current of its own
* for the cascode bias.
xsink1   sx     nbias  sm     vss    sky130_fd_pr__nfet_01v8 w=4     l=20   ad=1.16    as=1.16    pd=8.58    ps=8.58
xsink2   sx     nbias  sm     vss    sky130_fd_pr__nfet_01v8 w=4     l=20   ad=1.16    as=1.16    pd=8.58    ps=8.58
xsinks1  sm     nbias  vss    vss    sky130_fd_pr__nfet_01v8 w=4     l=20   ad=1.16    as=1.16    pd=8.58    ps=8.58
xsinks2  sm     nbias  vss    vss    sky130_fd_pr__nfet_01v8 w=4     l=20   ad=1.16    as=1.16    pd=8.58    ps=8.58
xcas     pbias  nbias  sx     vss    sky130_fd_pr__nfet_01v8 w=64    l=1.5  ad=18.56   as=18.56   pd=128.6   ps=128.6   $ wide, so its VGS stays low

.ends bias_mirror
