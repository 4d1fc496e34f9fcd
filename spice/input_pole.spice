* ==============================================================================
* input_pole.spice  RC low-pass ahead of the transconductor inputs
* ==============================================================================

.subckt input_pole vss in out

* Pole near 490 kHz. Each pair's common-source node couples its input to vout
* through gate capacitance, which leaves a flat floor of about -33 dB above
* 3 MHz, and the pairs rectify whatever reaches their gates. Both are cut here,
* ahead of all three inputs. The pole's phase at f0 is taken up by the C1 and
* C2 counts and the reference's current.
* The driver's source resistance adds to xr, so xr is made large against it.
* It cannot go much higher, because the pair and clamp gates on out tie it to
* vout and to the n-wells. Through 205 kohm on one unit, vout's coupling raised
* Q by 0.02, the gates' capacitance drooped f0 by 2 % at 125 C, and the hot
* wells' recovery after start-up moved f0 by 1.3 % at 30 us.
xr     in     out    vss    sky130_fd_pr__res_high_po     w=0.69  l=160    $ about 76 kohm, f0 moves about -0.3 %/kohm of source
xc_1   out    vss    sky130_fd_pr__cap_mim_m3_1  w=24.85 l=24.85             $ three units of C1's 1.25 pF, 3.75 pF
xc_2   out    vss    sky130_fd_pr__cap_mim_m3_1  w=24.85 l=24.85
xc_3   out    vss    sky130_fd_pr__cap_mim_m3_1  w=24.85 l=24.85

.ends input_pole
