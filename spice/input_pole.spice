* ==============================================================================
* input_pole.spice  RC low-pass ahead of the transconductor inputs
* ==============================================================================

.subckt input_pole vss in out

* Pole near 490 kHz. Each pair's common-source node couples its input to vout
* through gate capacitance, which leaves a flat floor of about -33 dB above
* 3 MHz, and the pairs rectify whatever reaches their gates. Both are cut here,
* ahead of all three inputs. The pole's phase at f0 is taken up by the C1 and
* C2 counts and the reference's current.
* The driver's source resistance adds to xr, so xr is made large against it
* and the capacitor small. The pair gates on out then couple vout back into
* the pole through xr, which raises Q by about 0.02, so C1 carries one more
* unit than the capacitor ratio alone would need.
xr     in     out    vss    sky130_fd_pr__res_high_po     w=0.69  l=435    $ about 205 kohm, f0 moves -0.1 %/kohm of source
xc     out    vss    sky130_fd_pr__cap_mim_m3_1  w=24.85 l=24.85             $ one unit of C1's 1.25 pF

.ends input_pole
