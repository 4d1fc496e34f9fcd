* ==============================================================================
* ota.spice  PMOS-input transconductor with mirror load
* ==============================================================================

.subckt ota vdd vss inp inn out pbias well

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------
* Seven units of 42/3 (882 um2, about 21 nA/sq): weak inversion keeps the
* tail saturated down to about 0.1 V. The unit has twice the area of the
* third revision's 29.4/2.1 at the same W/L, which cuts the tails' share of
* f0's spread by about 1.4. The bias mirror holds ten units fed with twice
* the reference current.
xtail1   cs     pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=42    l=3    ad=12.18   as=12.18   pd=84.58   ps=84.58
xtail2   cs     pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=42    l=3    ad=12.18   as=12.18   pd=84.58   ps=84.58
xtail3   cs     pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=42    l=3    ad=12.18   as=12.18   pd=84.58   ps=84.58
xtail4   cs     pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=42    l=3    ad=12.18   as=12.18   pd=84.58   ps=84.58
xtail5   cs     pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=42    l=3    ad=12.18   as=12.18   pd=84.58   ps=84.58
xtail6   cs     pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=42    l=3    ad=12.18   as=12.18   pd=84.58   ps=84.58
xtail7   cs     pbias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=42    l=3    ad=12.18   as=12.18   pd=84.58   ps=84.58

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* Four fingers of 8.2/1.4 a side (46 um2, about 43 nA/sq at 1 uA). At this
* density the pair's flat-gm coefficient sits just above the reference's, so
* the pole pair's f0 holds within about 1 % over temperature. Longer fingers
* flatten f0 further but take the tail's headroom at the 0.5 V input peak
* when cold (1.6 um left 86 mV and lost 2.2 % of tail current at ss, 1.62 V,
* -40 C). The gates couple the input through cs into vout above the
* passband, so the gate area is kept small. The pair's n-well is its own port,
* forward-biased below cs by the well bias so that the tail keeps its
* current at the 0.5 V input peak when cold.
xpa1     mir    inp    cs     well   sky130_fd_pr__pfet_01v8 w=8.2   l=1.4  ad=2.378   as=2.378   pd=16.98   ps=16.98
xpa2     mir    inp    cs     well   sky130_fd_pr__pfet_01v8 w=8.2   l=1.4  ad=2.378   as=2.378   pd=16.98   ps=16.98
xpa3     mir    inp    cs     well   sky130_fd_pr__pfet_01v8 w=8.2   l=1.4  ad=2.378   as=2.378   pd=16.98   ps=16.98
xpa4     mir    inp    cs     well   sky130_fd_pr__pfet_01v8 w=8.2   l=1.4  ad=2.378   as=2.378   pd=16.98   ps=16.98
xpb1     out    inn    cs     well   sky130_fd_pr__pfet_01v8 w=8.2   l=1.4  ad=2.378   as=2.378   pd=16.98   ps=16.98
xpb2     out    inn    cs     well   sky130_fd_pr__pfet_01v8 w=8.2   l=1.4  ad=2.378   as=2.378   pd=16.98   ps=16.98
xpb3     out    inn    cs     well   sky130_fd_pr__pfet_01v8 w=8.2   l=1.4  ad=2.378   as=2.378   pd=16.98   ps=16.98
xpb4     out    inn    cs     well   sky130_fd_pr__pfet_01v8 w=8.2   l=1.4  ad=2.378   as=2.378   pd=16.98   ps=16.98

* ------------------------------------------------------------------------------
* Load mirror
* ------------------------------------------------------------------------------
* 6/9 in moderate inversion: VDSAT stays under 0.16 V against the 0.3 V low
* end of the output. The load's ratio error moves gm by half its value, so
* its area is set by f0's spread. Its gate capacitance lags gm at f0 and
* raises Q by about 0.01 over 4/6. Larger loads push Q at tt past 0.74, and
* narrower ones read a low output as a drop of gm.
xna      mir    mir    vss    vss    sky130_fd_pr__nfet_01v8 w=6     l=9    ad=1.74    as=1.74    pd=12.58   ps=12.58
xnb      out    mir    vss    vss    sky130_fd_pr__nfet_01v8 w=6     l=9    ad=1.74    as=1.74    pd=12.58   ps=12.58

.ends ota
