transconductor testbench
* ==============================================================================
* ota.sp  testbench of the transconductor and its bias mirror
* ==============================================================================

.param vdd=1.8

* The bias chain and the well bias stay schematic where ota is signed off
* alone. Where the configuration lists these blocks as cells, its copies
* replace these.
.include spice/ptat_ref.spice
.include spice/bias_mirror.spice
.include spice/well_bias.spice

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------

vsup    vdd     0       dc {vdd} pwl(0 0 10u {vdd})
vmeas   vdd     vdd_dut 0

xref    vdd     0       nbias   ptat_ref

vvcm    vcm_src 0       0.4
rvcm    vcm_src vcm     1k

xbias   vdd     0       vcm     nbias   pbias   wellr   bias_mirror

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

* Common-mode step of the inputs alone, as at the input signal's peak.
vcmstep cm_in   vcm     0
vvid    vid     0       dc 0 ac 1
ep      inp_src cm_in   vid     0       0.5
en      inn_src cm_in   vid     0       -0.5
rinp    inp_src inp     1k
rinn    inn_src inn     1k

xdut    vdd_dut 0       inp     inn     out     pbias   well    ota

* Output held at 0.4 V: the inductor shorts it at DC and opens it for AC,
* and the resistor holds it during the transient, where the inductor cannot.
lhold   out     out_h   1e12
rhold   out     out_h   10k
vhold   out_h   0       0.4

* ------------------------------------------------------------------------------
* Next stage
* ------------------------------------------------------------------------------

* Two input gates of the other transconductors and the MIM capacitance on out.
* Their outputs are held by bench sources so that their tails sit at the
* real operating point on pbias.
xload1  vdd     0       out     vcm     load1   pbias   well1   ota
xload2  vdd     0       vcm     out     load2   pbias   well2   ota
vload1  load1   0       0.4
vload2  load2   0       0.4

* Pair wells, each on its own well bias as in the filter, pre-charge released
xwb     vdd     0       pbias   cm_in   well    vdd     vdd     well_bias
xwb1    vdd     0       pbias   cm_in   well1   vdd     vdd     well_bias
xwb2    vdd     0       pbias   cm_in   well2   vdd     vdd     well_bias
xwbr    vdd     0       pbias   cm_in   wellr   vdd     vdd     well_bias

xcl1    out     0       sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcl2    out     0       sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcl3    out     0       sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcl4    out     0       sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* ------------------------------------------------------------------------------
* Temperature sweep
* ------------------------------------------------------------------------------

.control
let gm_list = vector(9) * 0
let index = 0
let gm_27 = 0
let itail_tran = 0

foreach temp_c -40 -20 0 27 42.5 65 85 105 125
  option temp=$temp_c

  * idle state after a supply ramp
  alter rhold = 10k
  tran 0.1u 150u uic
  * The supply current rings from point to point under trapezoidal
  * integration, so it is averaged over the last 20 us.
  let last = length(time) - 1
  let tran_end = time[last]
  meas tran itail_avg avg i(vmeas) from=130u to=150u
  let itail = itail_avg
  let const.itail_tran = itail
  let tail_vsd = v(vdd)[last] - v(xdut.cs)[last]
  if tran_end < 149.9e-6
    echo itail_ua = failed
  else
    let itail_ua = itail * 1e6
    let tail_vsd_mv = tail_vsd * 1e3
    echo itail_ua = $&itail_ua
    echo tail_vsd_mv = $&tail_vsd_mv
  end

  * tail headroom with the inputs at 0.5 V
  dc vcmstep 0 0.1 0.1
  if length(v(cm_in)) = 2
    let tail_vsd_cm500_mv = (v(vdd)[1] - v(xdut.cs)[1]) * 1e3
    echo tail_vsd_cm500_mv = $&tail_vsd_cm500_mv
  else
    echo tail_vsd_cm500_mv = failed
  end

  * output current against differential input
  dc vvid -0.2 0.2 0.005
  let iout = i(vhold)
  let points = length(iout)
  if points = 81
    let gm = (iout[41] - iout[39]) / 0.01
    let itail_dc = i(vmeas)[40]
    let gm_us = gm * 1e6
    echo gm_us = $&gm_us
    let iout_m200_ua = iout[0] * 1e6
    let iout_m100_ua = iout[20] * 1e6
    let iout_m50_ua = iout[30] * 1e6
    let iout_0_ua = iout[40] * 1e6
    let iout_p50_ua = iout[50] * 1e6
    let iout_p100_ua = iout[60] * 1e6
    let iout_p200_ua = iout[80] * 1e6
    echo iout_m200_ua = $&iout_m200_ua
    echo iout_m100_ua = $&iout_m100_ua
    echo iout_m50_ua = $&iout_m50_ua
    echo iout_0_ua = $&iout_0_ua
    echo iout_p50_ua = $&iout_p50_ua
    echo iout_p100_ua = $&iout_p100_ua
    echo iout_p200_ua = $&iout_p200_ua
    let const.gm_list[index] = gm
    if $temp_c = 27
      let const.gm_27 = gm
    end
    let dc_tran_error = abs(itail_dc / const.itail_tran - 1)
    if dc_tran_error > 0.01
      echo bias_state = failed
    end
  else
    echo gm_us = failed
  end

  * open-loop gain at 1 Hz, inductor open
  alter rhold = 1e15
  ac lin 1 1 1
  let a0 = abs(v(out) / (v(inp) - v(inn)))
  if length(a0) = 1
    let a0_db = 20 * log10(a0)
    echo a0_db = $&a0_db
  else
    echo a0_db = failed
  end

  let index = index + 1
end

setplot const
let gm_spread = vecmax(gm_list) - vecmin(gm_list)
if vecmin(gm_list) > 0
  let gm_tc_ppm = gm_spread / (gm_27 * 165) * 1e6
  echo gm_tc_ppm = $&gm_tc_ppm
else
  echo gm_tc_ppm = failed
end
.endc

.end
