* ==============================================================================
* well_charge.spice  start-up pre-charge of the pair n-wells
* ==============================================================================

.subckt well_charge vdd vss pbias nbias level charge run

* ------------------------------------------------------------------------------
* Timers
* ------------------------------------------------------------------------------
* Each timer is a small copy of the tail bias charging a node, so neither moves
* until the bias chain runs. up releases the replica's preset at once. rel
* ends the pre-charge 3 to 10 us later, once the filter's own operating point
* has settled, because a released well follows its pair's source.
xtup     up     pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=1     l=2    ad=0.29    as=0.29    pd=2.58    ps=2.58
xcup     up     vss    sky130_fd_pr__cap_mim_m3_1  w=3     l=3                   $ keeps the ramp's coupling through the junction off up
xtrel    rel    pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=1     l=20   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ 3 to 5 nA
xcrel    rel    vss    sky130_fd_pr__cap_mim_m3_1  w=4     l=4                   $ about 6 us to the inverter's trip at tt

* release chain
xi1p     reln   rel    vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42  l=2    ad=0.122   as=0.122   pd=1.42    ps=1.42    $ long, for little shoot-through on the slow ramp and little leakage when hot
xi1n     reln   rel    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42  l=2    ad=0.122   as=0.122   pd=1.42    ps=1.42
xi2p     run    reln   vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42  l=2    ad=0.122   as=0.122   pd=1.42    ps=1.42
xi2n     run    reln   vss    vss    sky130_fd_pr__nfet_01v8 w=0.42  l=2    ad=0.122   as=0.122   pd=1.42    ps=1.42
xi3p     runn   run    vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42  l=2    ad=0.122   as=0.122   pd=1.42    ps=1.42
xi3n     runn   run    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42  l=2    ad=0.122   as=0.122   pd=1.42    ps=1.42

* ------------------------------------------------------------------------------
* Clamp replica
* ------------------------------------------------------------------------------
* Sixteen copies of the clamp of well_bias share one copy of the tail bias,
* about sixteen sinks' worth, so each sits at the clamp's density with the
* sink's current. copy then sits where a settled well sits when its clamp
* passes the whole sink. copy is preset to vdd and comes down through the
* replica, because from above the replica's own current pulls it in within
* about 1 us, while from below only its source would. The replica's body is
* driven by a follower of copy, which keeps the n-well and gate-to-body
* capacitance off copy. A stack on pbias would give a smaller source, but
* pbias's step at start-up kicks a stack's inner nodes far down and they take
* tens of us to recover.
xrs      rs     pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=1     l=20   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ 12 to 18 sinks over the corners, so copy is within 10 mV
xren     copy   run    rs     vdd    sky130_fd_pr__pfet_01v8 w=1     l=0.5  ad=0.29    as=0.29    pd=2.58    ps=2.58

xrep1    rd     rg     copy   body   sky130_fd_pr__pfet_01v8 w=20    l=2    ad=5.8     as=5.8     pd=40.58   ps=40.58   $ the clamp's geometry, so its bin and level match
xrep2    rd     rg     copy   body   sky130_fd_pr__pfet_01v8 w=20    l=2    ad=5.8     as=5.8     pd=40.58   ps=40.58
xrep3    rd     rg     copy   body   sky130_fd_pr__pfet_01v8 w=20    l=2    ad=5.8     as=5.8     pd=40.58   ps=40.58
xrep4    rd     rg     copy   body   sky130_fd_pr__pfet_01v8 w=20    l=2    ad=5.8     as=5.8     pd=40.58   ps=40.58
xrep5    rd     rg     copy   body   sky130_fd_pr__pfet_01v8 w=20    l=2    ad=5.8     as=5.8     pd=40.58   ps=40.58
xrep6    rd     rg     copy   body   sky130_fd_pr__pfet_01v8 w=20    l=2    ad=5.8     as=5.8     pd=40.58   ps=40.58
xrep7    rd     rg     copy   body   sky130_fd_pr__pfet_01v8 w=20    l=2    ad=5.8     as=5.8     pd=40.58   ps=40.58
xrep8    rd     rg     copy   body   sky130_fd_pr__pfet_01v8 w=20    l=2    ad=5.8     as=5.8     pd=40.58   ps=40.58
xrep9    rd     rg     copy   body   sky130_fd_pr__pfet_01v8 w=20    l=2    ad=5.8     as=5.8     pd=40.58   ps=40.58
xrep10   rd     rg     copy   body   sky130_fd_pr__pfet_01v8 w=20    l=2    ad=5.8     as=5.8     pd=40.58   ps=40.58
xrep11   rd     rg     copy   body   sky130_fd_pr__pfet_01v8 w=20    l=2    ad=5.8     as=5.8     pd=40.58   ps=40.58
xrep12   rd     rg     copy   body   sky130_fd_pr__pfet_01v8 w=20    l=2    ad=5.8     as=5.8     pd=40.58   ps=40.58
xrep13   rd     rg     copy   body   sky130_fd_pr__pfet_01v8 w=20    l=2    ad=5.8     as=5.8     pd=40.58   ps=40.58
xrep14   rd     rg     copy   body   sky130_fd_pr__pfet_01v8 w=20    l=2    ad=5.8     as=5.8     pd=40.58   ps=40.58
xrep15   rd     rg     copy   body   sky130_fd_pr__pfet_01v8 w=20    l=2    ad=5.8     as=5.8     pd=40.58   ps=40.58
xrep16   rd     rg     copy   body   sky130_fd_pr__pfet_01v8 w=20    l=2    ad=5.8     as=5.8     pd=40.58   ps=40.58
* The replica's gates are 640 um2 of load, which would move the input pole
* and with it f0 by about 1 %, so they reach level only during the pre-charge.
* The switch opens first at release, before the followers stop.
xrgs     rg     reln   level  vss    sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29    as=0.29    pd=2.58    ps=2.58
xrgo     rg     run    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.122   as=0.122   pd=1.42    ps=1.42

* The replica's drain stays open until up, so the preset draws nothing. After
* release every replica node is parked at vss, so none is left floating.
xrdn     rd     up     vss    vss    sky130_fd_pr__nfet_01v8 w=1     l=0.5  ad=0.29    as=0.29    pd=2.58    ps=2.58
xpcopy   copy   up     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42  l=0.5  ad=0.122   as=0.122   pd=1.42    ps=1.42
xpbody   body   up     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42  l=0.5  ad=0.122   as=0.122   pd=1.42    ps=1.42
xqcopy   copy   run    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.122   as=0.122   pd=1.42    ps=1.42
xqbody   body   run    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  ad=0.122   as=0.122   pd=1.42    ps=1.42

* ------------------------------------------------------------------------------
* Body follower
* ------------------------------------------------------------------------------
* NMOS pair at high density under a PMOS mirror at low density, so that the
* mirror's drain stays above the pair's source with copy near 1.2 V at ss,
* 1.62 V, -40 C.
xfa      fd     copy   ft     vss    sky130_fd_pr__nfet_01v8 w=0.5   l=4    ad=0.145   as=0.145   pd=1.58    ps=1.58
xfb      body   body   ft     vss    sky130_fd_pr__nfet_01v8 w=0.5   l=4    ad=0.145   as=0.145   pd=1.58    ps=1.58
xfc      fd     fd     vdd    vdd    sky130_fd_pr__pfet_01v8 w=8     l=1    ad=2.32    as=2.32    pd=16.58   ps=16.58
xfd      body   fd     vdd    vdd    sky130_fd_pr__pfet_01v8 w=8     l=1    ad=2.32    as=2.32    pd=16.58   ps=16.58
xft      ft     nbias  fe     vss    sky130_fd_pr__nfet_01v8 w=4     l=4    ad=1.16    as=1.16    pd=8.58    ps=8.58    $ 0.3 to 0.6 uA, for the replica's 1.4 pF of n-well and gate
xfe      fe     runn   vss    vss    sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29    as=0.29    pd=2.58    ps=2.58

* ------------------------------------------------------------------------------
* Well driver
* ------------------------------------------------------------------------------
* A follower of copy, as the body follower, with its output on charge. It
* holds the wells while their pairs' sources move as the filter settles. When
* hot a well sits above the clamp's level, on its own junction, and the
* driver pulls it down with no more than its tail, so the junction brings it
* most of the way back within a few us of release.
xda      dd     copy   dt     vss    sky130_fd_pr__nfet_01v8 w=0.5   l=4    ad=0.145   as=0.145   pd=1.58    ps=1.58
xdb      charge charge dt     vss    sky130_fd_pr__nfet_01v8 w=0.5   l=4    ad=0.145   as=0.145   pd=1.58    ps=1.58
xdc      dd     dd     vdd    vdd    sky130_fd_pr__pfet_01v8 w=8     l=1    ad=2.32    as=2.32    pd=16.58   ps=16.58
xdd      charge dd     vdd    vdd    sky130_fd_pr__pfet_01v8 w=8     l=1    ad=2.32    as=2.32    pd=16.58   ps=16.58
xdt      dt     nbias  de     vss    sky130_fd_pr__nfet_01v8 w=4     l=4    ad=1.16    as=1.16    pd=8.58    ps=8.58    $ 0.3 to 0.6 uA, slews the four wells at about 0.2 V/us
xde      de     runn   vss    vss    sky130_fd_pr__nfet_01v8 w=1     l=2    ad=0.29    as=0.29    pd=2.58    ps=2.58

* After release charge goes to vdd, so the switches in well_bias, whose
* n-well is on charge, stay off with their junctions reverse-biased.
xch      charge runn   vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42  l=0.5  ad=0.122   as=0.122   pd=1.42    ps=1.42

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* cw_body holds an estimate of the replica's n-well to substrate capacitance.

cw_body  body   vss  100f
cw_copy  copy   vss  3f
cw_rd    rd     vss  2f
cw_rg    rg     vss  5f
cw_up    up     vss  3f
cw_rel   rel    vss  2f
cw_reln  reln   vss  3f
cw_run   run    vss  2f
cw_runn  runn   vss  2f
cw_fd    fd     vss  2f
cw_ft    ft     vss  2f
cw_dd    dd     vss  2f
cw_dt    dt     vss  2f
cw_de    de     vss  1f
cw_rs    rs     vss  1f

.ends well_charge
