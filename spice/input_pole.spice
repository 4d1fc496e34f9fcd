* ==============================================================================
* input_pole.spice  RC low-pass ahead of the transconductor inputs
* ==============================================================================

.subckt input_pole vss in out

* Pole near 1.1 MHz, so the filter stays second order in its pass band (0.14 dB
* and 10 degrees at 200 kHz). Each pair's common-source node
* couples its input to vout through gate capacitance, which leaves a flat floor
* of about -40 dB above 3 MHz, and the pairs rectify whatever reaches their
* gates. Both are cut here, ahead of all three inputs.
* The resistor is kept low, because the pair gates on out couple it to vout
* and n1, which raises Q by about 0.013 through 76 kohm and 0.004 through
* 19 kohm. The time constant stays above 100 ns at ff_hot, the least that
* the behavioural model's 10 ns step resolves. The driver's source
* resistance moves only this pole.
xr     in     out    vss    sky130_fd_pr__res_high_po     w=0.69  l=40     $ about 19 kohm
xc_1   out    vss    sky130_fd_pr__cap_mim_m3_1  w=22.21 l=22.21             $ seven units of C1's 1 pF
xc_2   out    vss    sky130_fd_pr__cap_mim_m3_1  w=22.21 l=22.21
xc_3   out    vss    sky130_fd_pr__cap_mim_m3_1  w=22.21 l=22.21
xc_4   out    vss    sky130_fd_pr__cap_mim_m3_1  w=22.21 l=22.21
xc_5   out    vss    sky130_fd_pr__cap_mim_m3_1  w=22.21 l=22.21
xc_6   out    vss    sky130_fd_pr__cap_mim_m3_1  w=22.21 l=22.21
xc_7   out    vss    sky130_fd_pr__cap_mim_m3_1  w=22.21 l=22.21

.ends input_pole
