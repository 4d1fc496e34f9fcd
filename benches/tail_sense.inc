* ==============================================================================
* tail_sense.inc  tail currents of the three transconductors, read by replica
* ==============================================================================
* Each sense device is one tail unit of ota (42/3) with its gate on pbias and
* its drain held at that transconductor's cs by a follower, so it carries 1/7 of
* the tail. Devices inside a drawn ota are renumbered on extraction, while the
* nets pbias and cs keep their names. The gate adds about 4 % to pbias.
*
* Read the current as @m.xsense1.msky130_fd_pr__pfet_01v8[id]. The follower's
* own current also carries the drain's capacitive current, which rings from
* point to point under trapezoidal integration. The sense sources hang on a
* follower of vdd, so i(vdd) stays the IP's own.

xsense1  dsense1  xdut.pbias  vsense  vsense  sky130_fd_pr__pfet_01v8 w=42 l=3 ad=12.18 as=12.18 pd=84.58 ps=84.58
xsense2  dsense2  xdut.pbias  vsense  vsense  sky130_fd_pr__pfet_01v8 w=42 l=3 ad=12.18 as=12.18 pd=84.58 ps=84.58
xsense3  dsense3  xdut.pbias  vsense  vsense  sky130_fd_pr__pfet_01v8 w=42 l=3 ad=12.18 as=12.18 pd=84.58 ps=84.58
esupply  vsense   0  vdd  0  1
esense1  dsense1  0  xdut.xgm1.cs  0  1
esense2  dsense2  0  xdut.xgm2.cs  0  1
esense3  dsense3  0  xdut.xgm3.cs  0  1
