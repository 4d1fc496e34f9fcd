* ==============================================================================
* ptat_ref.spice  PTAT current reference with switched start-up
* ==============================================================================

.subckt ptat_ref vdd vss nbias

* ------------------------------------------------------------------------------
* Resistor mix
* ------------------------------------------------------------------------------
* Retune both lengths together to keep the core's current, and set the output
* (1.51 uA at tt, 27 C) with the width of the output copy xp5. More high_po
* raises TC_ref. lhpo must stay above zero because the kit model
* rejects l = 0. The mix is almost all generic_po, whose res-low corner is the
* smaller one and whose larger coefficient lowers TC_ref to what the pairs
* need, and the curvature branches set the bend.

.param lhpo = 2.6717   $ res_high_po length in um (w = 0.69, 471 ohm/um, +514 ppm/K), 3 % of R
.param lgpo = 1640.60  $ res_generic_po length in um (w = 2, 24.8 ohm/um, +892 ppm/K)

* ------------------------------------------------------------------------------
* Weak-inversion pair, 1:8
* ------------------------------------------------------------------------------

xn1    d1     n1     vss    vss    sky130_fd_pr__nfet_01v8  w=35   l=5.6  ad=10.15  as=10.15  pd=70.58  ps=70.58   $ 196 um2, 0.24 mV of offset; W/L kept, so n1 and the start-up sense stay put
xn2a   d2     n1     ns     vss    sky130_fd_pr__nfet_01v8  w=35   l=5.6  ad=10.15  as=10.15  pd=70.58  ps=70.58   $ K units, same as xn1
xn2b   d2     n1     ns     vss    sky130_fd_pr__nfet_01v8  w=35   l=5.6  ad=10.15  as=10.15  pd=70.58  ps=70.58
xn2c   d2     n1     ns     vss    sky130_fd_pr__nfet_01v8  w=35   l=5.6  ad=10.15  as=10.15  pd=70.58  ps=70.58
xn2d   d2     n1     ns     vss    sky130_fd_pr__nfet_01v8  w=35   l=5.6  ad=10.15  as=10.15  pd=70.58  ps=70.58
xn2e   d2     n1     ns     vss    sky130_fd_pr__nfet_01v8  w=35   l=5.6  ad=10.15  as=10.15  pd=70.58  ps=70.58
xn2f   d2     n1     ns     vss    sky130_fd_pr__nfet_01v8  w=35   l=5.6  ad=10.15  as=10.15  pd=70.58  ps=70.58
xn2g   d2     n1     ns     vss    sky130_fd_pr__nfet_01v8  w=35   l=5.6  ad=10.15  as=10.15  pd=70.58  ps=70.58
xn2h   d2     n1     ns     vss    sky130_fd_pr__nfet_01v8  w=35   l=5.6  ad=10.15  as=10.15  pd=70.58  ps=70.58

* ------------------------------------------------------------------------------
* Pair cascodes
* ------------------------------------------------------------------------------
* The drop across xrn puts the cascode gates I_ref x 141 kohm above n1, so both
* pair drains sit near 0.15 V (ss, -40 C) to 0.26 V (ff, 125 C) whatever VDD
* does. The K device keeps about 4.5 phi_t of VDS at every corner, and its
* cascode 0.19 V at ss, 1.62 V, -40 C with res low. A diode-stacked cascode
* bias, which would hold the drains at n1, does not fit at 1.62 V.

xk1    n1     nc     d1     vss    sky130_fd_pr__nfet_01v8  w=30   l=2    ad=8.7    as=8.7    pd=60.58  ps=60.58   $ weak inversion, VDSAT near 4 phi_t
xk2    pc     nc     d2     vss    sky130_fd_pr__nfet_01v8  w=30   l=2    ad=8.7    as=8.7    pd=60.58  ps=60.58   $ same as xk1, so d2 follows d1
xrn    nc     n1     vss    sky130_fd_pr__res_high_po     w=0.69  l=300    $ 141 kohm

* ------------------------------------------------------------------------------
* Source resistor
* ------------------------------------------------------------------------------

xrh    ns     rm     vss    sky130_fd_pr__res_high_po     w=0.69  l={lhpo}   $ one segment, so its untempered head stays near 1% of R
xrg    rm     vss           sky130_fd_pr__res_generic_po  w=2     l={lgpo}

* ------------------------------------------------------------------------------
* PMOS mirror
* ------------------------------------------------------------------------------
* Gate area here sets most of the TC_ref spread under mismatch, and the output
* copy (x5 against x4) a large share of f0's. The output copy is 25.7 wide
* against 28, so the tails carry 8 % less than the core. Lowering the core
* current by the resistor instead left the core settling 1 to 2 % short at
* 30 us at ss, 1.62 V, -40 C with res low, and still drifting at 150 us at
* ss, 1.98 V, -40 C. pg's capacitance bars a larger mirror, which would slow
* the start-up.

xp3a   x3     pg     vdd    vdd    sky130_fd_pr__pfet_01v8  w=28   l=14   ad=8.12   as=8.12   pd=56.58  ps=56.58   $ four units a branch, 1568 um2 at 190 nA/sq
xp3b   x3     pg     vdd    vdd    sky130_fd_pr__pfet_01v8  w=28   l=14   ad=8.12   as=8.12   pd=56.58  ps=56.58
xp3c   x3     pg     vdd    vdd    sky130_fd_pr__pfet_01v8  w=28   l=14   ad=8.12   as=8.12   pd=56.58  ps=56.58
xp3d   x3     pg     vdd    vdd    sky130_fd_pr__pfet_01v8  w=28   l=14   ad=8.12   as=8.12   pd=56.58  ps=56.58
xp4a   x4     pg     vdd    vdd    sky130_fd_pr__pfet_01v8  w=28   l=14   ad=8.12   as=8.12   pd=56.58  ps=56.58
xp4b   x4     pg     vdd    vdd    sky130_fd_pr__pfet_01v8  w=28   l=14   ad=8.12   as=8.12   pd=56.58  ps=56.58
xp4c   x4     pg     vdd    vdd    sky130_fd_pr__pfet_01v8  w=28   l=14   ad=8.12   as=8.12   pd=56.58  ps=56.58
xp4d   x4     pg     vdd    vdd    sky130_fd_pr__pfet_01v8  w=28   l=14   ad=8.12   as=8.12   pd=56.58  ps=56.58
xp5a   x5     pg     vdd    vdd    sky130_fd_pr__pfet_01v8  w=25.7 l=14   ad=7.453  as=7.453  pd=51.98  ps=51.98   $ 0.918 of a core unit
xp5b   x5     pg     vdd    vdd    sky130_fd_pr__pfet_01v8  w=25.7 l=14   ad=7.453  as=7.453  pd=51.98  ps=51.98
xp5c   x5     pg     vdd    vdd    sky130_fd_pr__pfet_01v8  w=25.7 l=14   ad=7.453  as=7.453  pd=51.98  ps=51.98
xp5d   x5     pg     vdd    vdd    sky130_fd_pr__pfet_01v8  w=25.7 l=14   ad=7.453  as=7.453  pd=51.98  ps=51.98

* Cascodes hold all three main drains at one voltage, so the copies do not
* drift with the branch voltages over temperature. The drop across xrc sets
* that voltage (about 0.1 V below the gates) and is all the headroom the
* cascode costs.
xc3    nc     pc     x3     vdd    sky130_fd_pr__pfet_01v8  w=40   l=1.5  ad=11.6   as=11.6   pd=80.58  ps=80.58   $ wide, so VSG stays below that of the main devices
xc4    pg     pc     x4     vdd    sky130_fd_pr__pfet_01v8  w=40   l=1.5  ad=11.6   as=11.6   pd=80.58  ps=80.58
xc5    nbias  pc     x5     vdd    sky130_fd_pr__pfet_01v8  w=40   l=1.5  ad=11.6   as=11.6   pd=80.58  ps=80.58
xrc    pg     pc     vss    sky130_fd_pr__res_high_po     w=0.69  l=150    $ 71 kohm

* ------------------------------------------------------------------------------
* Output diode
* ------------------------------------------------------------------------------
* Two long devices in series, 4/40 in all, copied twice by the sink of
* bias_mirror. Strong inversion (gm/ID about 7.5 /V) and 160 um2 cut the
* pair's share of f0's spread about sixfold, at about 0.3 V more on nbias.
* Startup and mirror benches probe xnb, so keep that name on the top device.

xnb    nbias  nbias  nbm    vss    sky130_fd_pr__nfet_01v8  w=4    l=20   ad=1.16   as=1.16   pd=8.58   ps=8.58    $ top of the stack
xnbs   nbm    nbias  vss    vss    sky130_fd_pr__nfet_01v8  w=4    l=20   ad=1.16   as=1.16   pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The pull-up stack has its gates on vss, so it sources 45 to 130 nA whatever
* the state of the reference, with no reliance on leakage. xsense wins over it
* once I_ref passes about a third of its final value (0.15 to 0.8 over every
* corner and supply) and then holds su within a few tens of mV of vss.

xpu1   pu1    vss    vdd    vdd    sky130_fd_pr__pfet_01v8  w=0.5  l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58    $ stack of eight, 160 um in all
xpu2   pu2    vss    pu1    vdd    sky130_fd_pr__pfet_01v8  w=0.5  l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58
xpu3   pu3    vss    pu2    vdd    sky130_fd_pr__pfet_01v8  w=0.5  l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58
xpu4   pu4    vss    pu3    vdd    sky130_fd_pr__pfet_01v8  w=0.5  l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58
xpu5   pu5    vss    pu4    vdd    sky130_fd_pr__pfet_01v8  w=0.5  l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58
xpu6   pu6    vss    pu5    vdd    sky130_fd_pr__pfet_01v8  w=0.5  l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58
xpu7   pu7    vss    pu6    vdd    sky130_fd_pr__pfet_01v8  w=0.5  l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58
xpu8   su     vss    pu7    vdd    sky130_fd_pr__pfet_01v8  w=0.5  l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58

xsense su     n1     vss    vss    sky130_fd_pr__nfet_01v8  w=4    l=4    ad=1.16   as=1.16   pd=8.58   ps=8.58    $ 0.16 of xn1, so it beats the pull-up at every corner
xinj   pg     su     vss    vss    sky130_fd_pr__nfet_01v8  w=0.5  l=8    ad=0.145  as=0.145  pd=1.58   ps=1.58    $ 3 to 10 uA, charges the 11 pF on pg within a few us

* ------------------------------------------------------------------------------
* Curvature branches
* ------------------------------------------------------------------------------
* The tail current that holds gm flat bends down at both ends of the range,
* while I_ref is nearly straight. Two branches sink from nbias currents that
* grow toward the hot and the cold end. In each, a diode stack fed from I_ref
* drives two stacked nfets in weak inversion, so only part of the threshold's
* drift sets the slope. No branch feeds back into the core, so the start-up is
* unchanged. Every W and L sits inside a model bin, off its edges, because an
* nfet of 0.42/20 failed the power-up operating point at ss, -40 C.

* Hot: one moderately inverted diode against two weak-inversion devices
xhf    hgate  pg     vdd    vdd    sky130_fd_pr__pfet_01v8  w=7.5  l=19   ad=2.175  as=2.175  pd=15.58  ps=15.58   $ mirror's own bin, about 90 nA
xhd    hgate  hgate  vss    vss    sky130_fd_pr__nfet_01v8  w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58    $ near 3 uA/sq, so its VGS drifts less than a threshold
xhb    nbias  hgate  hsrc   vss    sky130_fd_pr__nfet_01v8  w=16.7 l=3    ad=4.843  as=4.843  pd=33.98  ps=33.98   $ sets the strength
xhs    hsrc   hsrc   vss    vss    sky130_fd_pr__nfet_01v8  w=16.7 l=3    ad=4.843  as=4.843  pd=33.98  ps=33.98   $ same as xhb

* Cold: a pfet and an nfet diode against two nfets
* The pfet's VSG drifts about twice as fast as an nfet VGS, so the loop
* leaves the branch falling with temperature. The pfet's corner shift also
* partly cancels that of the nfets, but not at sf and fs.
xcf    cgate  pg     vdd    vdd    sky130_fd_pr__pfet_01v8  w=7.5  l=19   ad=2.175  as=2.175  pd=15.58  ps=15.58   $ as xhf, leaves 0.23 V at ss, 1.62 V, -40 C
xcp    cgate  cmid   cmid   cgate  sky130_fd_pr__pfet_01v8  w=100  l=1.5  ad=29     as=29     pd=200.58 ps=200.58  $ own well, about 1.4 nA/sq to keep the stack low
xcn    cmid   cmid   vss    vss    sky130_fd_pr__nfet_01v8  w=100  l=1.5  ad=29     as=29     pd=200.58 ps=200.58  $ same density as xcp
xcb    nbias  cgate  csrc   vss    sky130_fd_pr__nfet_01v8  w=0.5  l=11.85   ad=0.145  as=0.145  pd=1.58   ps=1.58    $ sets the strength
xcs    csrc   csrc   vss    vss    sky130_fd_pr__nfet_01v8  w=6.9  l=3    ad=2.001  as=2.001  pd=14.58  ps=14.58   $ wide, so xcb keeps about 5 phi_t of VDS under nbias at -40 C

* Branch wire loads
cw_hgate hgate vss  3f
cw_hsrc  hsrc  vss  5f
cw_cgate cgate vss  60f   $ with the n-well of xcp
cw_cmid  cmid  vss  10f
cw_csrc  csrc  vss  3f

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cw_n1    n1    vss  20f
cw_pg    pg    vss  20f
cw_pc    pc    vss  15f
cw_ns    ns    vss  10f
cw_rm    rm    vss  130f   $ half the generic_po body over field, which its model leaves out
cw_x3    x3    vss  5f
cw_x4    x4    vss  5f
cw_x5    x5    vss  5f
cw_nc    nc    vss  5f
cw_d1    d1    vss  5f
cw_d2    d2    vss  10f
cw_su    su    vss  3f
cw_nbm   nbm   vss  2f
cw_pu1   pu1   vss  1f
cw_pu2   pu2   vss  1f
cw_pu3   pu3   vss  1f
cw_pu4   pu4   vss  1f
cw_pu5   pu5   vss  1f
cw_pu6   pu6   vss  1f
cw_pu7   pu7   vss  1f

.ends ptat_ref
