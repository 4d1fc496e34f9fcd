* ==============================================================================
* well_bias.spice  forward bias of one input pair's n-well
* ==============================================================================

.subckt well_bias vdd vss pbias level well charge run

* ------------------------------------------------------------------------------
* Sink
* ------------------------------------------------------------------------------
* A sub-nanoamp copy of the tail bias pulls the well down. When hot the pair's
* source junction takes it and sets its own forward voltage, about 45 mV at
* 125 C. Keep the sink far under 0.1 % of the tail, because the forward
* junction is also the emitter of a vertical PNP to the substrate, which the
* kit's MOS model leaves out.
xsrc1    s1     pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=1     l=20   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ stack of four, about 1/250 of a tail unit
xsrc2    s2     pbias  s1     vdd    sky130_fd_pr__pfet_01v8 w=1     l=20   ad=0.29    as=0.29    pd=2.58    ps=2.58
xsrc3    s3     pbias  s2     vdd    sky130_fd_pr__pfet_01v8 w=1     l=20   ad=0.29    as=0.29    pd=2.58    ps=2.58
xsrc4    sd     pbias  s3     vdd    sky130_fd_pr__pfet_01v8 w=1     l=20   ad=0.29    as=0.29    pd=2.58    ps=2.58
xsd1     sd     sd     vss    vss    sky130_fd_pr__nfet_01v8 w=1     l=4    ad=0.29    as=0.29    pd=2.58    ps=2.58    $ four diodes against one sink, 4:1 down
xsd2     sd     sd     vss    vss    sky130_fd_pr__nfet_01v8 w=1     l=4    ad=0.29    as=0.29    pd=2.58    ps=2.58
xsd3     sd     sd     vss    vss    sky130_fd_pr__nfet_01v8 w=1     l=4    ad=0.29    as=0.29    pd=2.58    ps=2.58
xsd4     sd     sd     vss    vss    sky130_fd_pr__nfet_01v8 w=1     l=4    ad=0.29    as=0.29    pd=2.58    ps=2.58
xsink    lx     sd     vss    vss    sky130_fd_pr__nfet_01v8 w=1     l=4    ad=0.29    as=0.29    pd=2.58    ps=2.58

* ------------------------------------------------------------------------------
* Clamp
* ------------------------------------------------------------------------------
* The sink reaches the well only through xlim, whose gate is on the pair's
* input level. When the junction cannot carry the sink (cold), the well falls
* until xlim carries no more than the bleed, so it settles one low-density VSG
* above the input, about 0.24 V below cs at -40 C. The level follows neither
* vdd nor the input, which keeps f0 off both. The bleed must stay far above
* the junction leakage, or the clamp level drifts with it.
xlim     lx     level  well   well   sky130_fd_pr__pfet_01v8 w=20    l=2    ad=5.8     as=5.8     pd=40.58   ps=40.58    $ about 0.24 V of cold forward bias, so the tails keep about 100 mV at the 0.5 V input at ss, 1.62 V, -40 C
xbn      bp     sd     vss    vss    sky130_fd_pr__nfet_01v8 w=1     l=20   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ about a quarter of the sink
xbp      bp     bp     vdd    vdd    sky130_fd_pr__pfet_01v8 w=1     l=4    ad=0.29    as=0.29    pd=2.58    ps=2.58
xbleed   well   bp     vdd    vdd    sky130_fd_pr__pfet_01v8 w=1     l=4    ad=0.29    as=0.29    pd=2.58    ps=2.58

* ------------------------------------------------------------------------------
* Pre-charge
* ------------------------------------------------------------------------------
* Until run rises, the well is tied to charge, which well_charge holds at
* a copy of the clamp's level. Its n-well sits on charge, not vdd, because with
* the body on vdd the switch would be off at these levels.
xsw      well   run    charge charge sky130_fd_pr__pfet_01v8 w=1     l=0.5  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ small, so its channel charge moves the well by about 2 mV at release

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* cw_well holds an estimate of the pair's n-well to substrate capacitance as
* well, which the schematic of ota leaves out.

cw_well  well   vss  150f
cw_sd    sd     vss  2f
cw_lx    lx     vss  2f
cw_bp    bp     vss  2f
cw_s1    s1     vss  1f
cw_s2    s2     vss  1f
cw_s3    s3     vss  1f

.ends well_bias
