# gztc pair sweeps

These records are used to choose the PMOS input pair of the OTAs, whose tail current comes from the PTAT reference.
For each candidate geometry they give the tail coefficient TC_req that holds gm flat from -40 C to 125 C, gm per uA and the headroom left at ss and -40 C.
The figures are from schematic-level ngspice sweeps (ngspice-45) of the sky130A models of sky130_fd_pr__pfet_01v8, without layout parasitics.

## 1. Conditions

Every candidate device has its n-well tied to the source and VSD = 0.6 V.
Its width is set so that 1 uA gives the listed density, and it is drawn as parallel fingers of at most 20 um each.

For the gm runs the gate is held at 0.4 V and the source is fed by the tail current I(T) = I0 (1 + TC_I (T - T0)), with I0 = 1 uA and T0 = 42.5 C.
Each run holds one device of the pair, so I0 is its drain current and gm per uA is gm/I_D.
The temperatures are -40, -20, 0, 27, 42.5, 65, 85, 105, 125 C at tt, ss and ff.
TC_req is the TC_I that gives equal gm at -40 C and 125 C.
It is found from gm on a grid of 16 tail currents (0.487 to 1.616 I0) at every temperature, and each corner is then run again at exactly its own tail law.
Up to 0.9 % of the tail current is lost to drain junction leakage of the well at 125 C, and this is included in TC_req.
The headroom figure is 1.62 V less the 0.4 V gate less VSG at ss and -40 C, which leaves the VSD of the tail source.

The ID-VG sweeps are at tt and -40, 0, 27, 85, 125 C, with VSG from 0.3 to 1.8 V and the current sensed at the source terminal.
The ACM law is fitted at each temperature over 1 to 300 nA/sq, and i_f is I0 divided by the fitted I_S at T0.
Because this window lies mostly in weak inversion, I_S and VT0 are only weakly separated and the fitted alpha_mu is an effective value rather than the mobility exponent.
The model column is the end-to-end coefficient of the all-region model with the fitted alpha_mu, TC_n and I_S, and it differs from the tt figure by up to 430 ppm/K in this run.

## 2. Results

The table gives the flat-gm tail coefficient at each corner, the model figure, gm at T0 and tt, the peak-to-peak gm spread left at tt (relative to gm at T0) and the headroom at ss and -40 C.

| L (um) | I/(W/L) (nA/sq) | W (um) | i_f | TC_req tt (ppm/K) | TC_req ss (ppm/K) | TC_req ff (ppm/K) | model (ppm/K) | gm per uA (uS) | gm spread tt (%) | VSG ss -40 C (V) | tail VSD left (V) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 3 | 333.3 | 0.0166 | 796 | 802 | 790 | 1211 | 19.70 | 3.20 | 0.972 | 0.248 |
| 1 | 10 | 100 | 0.0553 | 1424 | 1437 | 1410 | 1399 | 17.66 | 5.45 | 1.027 | 0.193 |
| 1 | 20 | 50 | 0.115 | 1868 | 1882 | 1854 | 1634 | 17.08 | 5.76 | 1.058 | 0.162 |
| 1 | 30 | 33.33 | 0.172 | 2108 | 2121 | 2095 | 1869 | 16.90 | 5.28 | 1.075 | 0.145 |
| 1 | 50 | 20 | 0.277 | 2369 | 2379 | 2358 | 2262 | 16.70 | 4.35 | 1.098 | 0.122 |
| 1 | 100 | 10 | 0.575 | 2643 | 2651 | 2634 | 2999 | 16.22 | 3.05 | 1.127 | 0.093 |
| 2 | 3 | 666.7 | 0.0138 | 897 | 902 | 891 | 1326 | 19.07 | 4.71 | 0.992 | 0.228 |
| 2 | 10 | 200 | 0.0459 | 1653 | 1661 | 1646 | 1505 | 17.35 | 6.68 | 1.046 | 0.174 |
| 2 | 20 | 100 | 0.0919 | 2104 | 2110 | 2097 | 1741 | 16.99 | 5.85 | 1.076 | 0.144 |
| 2 | 30 | 66.67 | 0.138 | 2327 | 2333 | 2321 | 1949 | 16.91 | 5.00 | 1.093 | 0.127 |
| 2 | 50 | 40 | 0.23 | 2554 | 2558 | 2549 | 2335 | 16.81 | 3.88 | 1.115 | 0.105 |
| 2 | 100 | 20 | 0.459 | 2771 | 2774 | 2767 | 3080 | 16.38 | 2.55 | 1.146 | 0.074 |
| 4 | 3 | 1333 | 0.0117 | 969 | 975 | 964 | 1391 | 18.63 | 5.36 | 0.999 | 0.221 |
| 4 | 10 | 400 | 0.039 | 1743 | 1749 | 1736 | 1555 | 17.07 | 6.89 | 1.053 | 0.167 |
| 4 | 20 | 200 | 0.078 | 2186 | 2192 | 2181 | 1773 | 16.80 | 5.75 | 1.083 | 0.137 |
| 4 | 30 | 133.3 | 0.117 | 2401 | 2405 | 2397 | 1971 | 16.75 | 4.84 | 1.101 | 0.119 |
| 4 | 50 | 80 | 0.195 | 2614 | 2618 | 2611 | 2329 | 16.69 | 3.68 | 1.123 | 0.097 |
| 4 | 100 | 40 | 0.39 | 2812 | 2815 | 2810 | 3039 | 16.30 | 2.37 | 1.154 | 0.066 |

## 3. Files

Every file in this folder was written on 2026-12-23 by `python -m gztc.sweep --build build/gztc --out runs/gztc`, which the `gztc-runs` make target runs.
The folder contains the following files.

| File | Contents |
| --- | --- |
| `idvg/L*_d*.txt` | ID-VG sweep of one geometry (temp_c, VSG and source current, both as magnitudes) |
| `fit.csv` | alpha_VT0, alpha_mu, TC_n, VT0, n and I_SQ at T0 for each geometry |
| `fit_by_temperature.csv` | ACM fit (I_S, VT0, n, rms error) at each temperature |
| `gm_tt.csv`, `gm_ss.csv`, `gm_ff.csv` | tail current, gm and VSG against temperature under each corner's own law |
| `summary.csv` | the table of section 2 with fingers, leakage at 125 C and the end-to-end gm drift left under the exact law |
