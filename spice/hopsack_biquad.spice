* ==============================================================================
* hopsack_biquad.spice  second-order gm-C low-pass filter, top level
* ==============================================================================

.subckt hopsack_biquad vdd vss vin vcm vout

* bias chain
* The replica's gate stays on vcm. On the input it tracked the pairs' level
* better, but it also put the signal on pbias, which lags there, and f0 then
* followed vdd by 2 %/V at ff_hot.
xref   vdd vss nbias                 ptat_ref
xbias  vdd vss vcm nbias pbias wellr  bias_mirror

* input pole near 1 MHz, all three vin inputs on its output
xpole  vss vin vinf  input_pole

* integrators and damping
xgm1   vdd vss vinf vout n1   pbias well1  ota
xgm2   vdd vss n1   vinf vout pbias well2  ota
xgm3   vdd vss vinf vout vout pbias well3  ota

* pair well bias, one for each well, and their pre-charge at start-up
xwb1   vdd vss pbias vinf well1 charge run  well_bias
xwb2   vdd vss pbias vinf well2 charge run  well_bias
xwb3   vdd vss pbias vinf well3 charge run  well_bias
xwbr   vdd vss pbias vinf wellr charge run  well_bias
xwc    vdd vss pbias nbias vinf charge run  well_charge

* C1, 20 units of 1 pF
* MIM top plate on the signal, bottom plate on vss to keep its larger
* parasitic off the integrating node. A unit of 22.21 um draws 1.000 pF
* with the kit's edge allowance, so C1 and C2 share one unit.
xc1_1  n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_2  n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_3  n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_4  n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_5  n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_6  n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_7  n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_8  n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_9  n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_10 n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_11 n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_12 n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_13 n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_14 n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_15 n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_16 n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_17 n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_18 n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_19 n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc1_20 n1 vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* C2, 8 units
* With the 2 pF load and about 0.4 pF of pair gates, drains and wiring on
* vout, C2' is about 10.4 pF, and Q reads 0.73 at tt.
xc2_1  vout vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2_2  vout vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2_3  vout vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2_4  vout vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2_5  vout vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2_6  vout vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2_7  vout vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2_8  vout vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* estimated wire loads
cw_n1    n1    vss  60f
cw_vout  vout  vss  80f
cw_nbias nbias vss  20f
cw_pbias pbias vss  40f
cw_vin   vin   vss  20f
cw_vinf  vinf  vss  30f
cw_vcm   vcm   vss  40f
cw_chg   charge vss  30f
cw_run   run   vss  30f

.ends hopsack_biquad
