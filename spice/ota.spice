* ==============================================================================
* ota.spice  PMOS-input transconductor with mirror load
* ==============================================================================

.subckt ota vdd vss inp inn out pbias

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------
* Seven units of 21/1.5 (220 um2, about 21 nA/sq): weak inversion keeps the
* tail saturated down to about 0.1 V, and the area holds the tail mismatch
* between the three transconductors near 1 %. The bias mirror holds five units.
xtail1   cs     pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=21    l=1.5  ad=6.09    as=6.09    pd=42.58   ps=42.58
xtail2   cs     pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=21    l=1.5  ad=6.09    as=6.09    pd=42.58   ps=42.58
xtail3   cs     pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=21    l=1.5  ad=6.09    as=6.09    pd=42.58   ps=42.58
xtail4   cs     pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=21    l=1.5  ad=6.09    as=6.09    pd=42.58   ps=42.58
xtail5   cs     pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=21    l=1.5  ad=6.09    as=6.09    pd=42.58   ps=42.58
xtail6   cs     pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=21    l=1.5  ad=6.09    as=6.09    pd=42.58   ps=42.58
xtail7   cs     pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=21    l=1.5  ad=6.09    as=6.09    pd=42.58   ps=42.58

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* Four fingers of 11.6/1.5 a side (70 um2, about 33 nA/sq at 1 uA). This
* density puts the reference's resistor mix inside its range at the flattest f0
* over the three corners, and the tail keeps 44 mV at the 0.5 V input peak at
* ss, 1.62 V and -40 C. Wells on cs.
xpa1     mir    inp    cs     cs     sky130_fd_pr__pfet_01v8 w=11.6  l=1.5  ad=3.364   as=3.364   pd=23.78   ps=23.78
xpa2     mir    inp    cs     cs     sky130_fd_pr__pfet_01v8 w=11.6  l=1.5  ad=3.364   as=3.364   pd=23.78   ps=23.78
xpa3     mir    inp    cs     cs     sky130_fd_pr__pfet_01v8 w=11.6  l=1.5  ad=3.364   as=3.364   pd=23.78   ps=23.78
xpa4     mir    inp    cs     cs     sky130_fd_pr__pfet_01v8 w=11.6  l=1.5  ad=3.364   as=3.364   pd=23.78   ps=23.78
xpb1     out    inn    cs     cs     sky130_fd_pr__pfet_01v8 w=11.6  l=1.5  ad=3.364   as=3.364   pd=23.78   ps=23.78
xpb2     out    inn    cs     cs     sky130_fd_pr__pfet_01v8 w=11.6  l=1.5  ad=3.364   as=3.364   pd=23.78   ps=23.78
xpb3     out    inn    cs     cs     sky130_fd_pr__pfet_01v8 w=11.6  l=1.5  ad=3.364   as=3.364   pd=23.78   ps=23.78
xpb4     out    inn    cs     cs     sky130_fd_pr__pfet_01v8 w=11.6  l=1.5  ad=3.364   as=3.364   pd=23.78   ps=23.78

* ------------------------------------------------------------------------------
* Load mirror
* ------------------------------------------------------------------------------
* 4/6 in moderate inversion: VDSAT stays under 0.16 V against the 0.4 V output,
* and 24 um2 keeps the load's share of the offset about equal to the pair's.
xna      mir    mir    vss    vss    sky130_fd_pr__nfet_01v8 w=4     l=6    ad=1.16    as=1.16    pd=8.58    ps=8.58
xnb      out    mir    vss    vss    sky130_fd_pr__nfet_01v8 w=4     l=6    ad=1.16    as=1.16    pd=8.58    ps=8.58

.ends ota
