* ==============================================================================
* input_pole.spice  RC low-pass ahead of the transconductor inputs
* ==============================================================================

.subckt input_pole vss in out

* Pole near 490 kHz. Each pair's common-source node couples its input to vout
* through gate capacitance, which leaves a flat floor of about -33 dB above
* 3 MHz, and the pairs rectify whatever reaches their gates. Both are cut here,
* ahead of all three inputs. The pole's phase at f0 is taken up by the C1 and
* C2 counts and the reference's current.
xr     in     out    vss    sky130_fd_pr__res_high_po     w=0.69  l=110    $ 52 kohm, high_po for its lower TC
xc_1   out    vss    sky130_fd_pr__cap_mim_m3_1  w=24.85 l=24.85             $ five units of C1's 1.25 pF, 6.25 pF
xc_2   out    vss    sky130_fd_pr__cap_mim_m3_1  w=24.85 l=24.85
xc_3   out    vss    sky130_fd_pr__cap_mim_m3_1  w=24.85 l=24.85
xc_4   out    vss    sky130_fd_pr__cap_mim_m3_1  w=24.85 l=24.85
xc_5   out    vss    sky130_fd_pr__cap_mim_m3_1  w=24.85 l=24.85

.ends input_pole
