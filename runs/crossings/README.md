# Corner crossings

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow, with `signoff sim runs/crossings/crossings.toml BENCH -j 2 --out build/crossings_BENCH` for the benches ref, ota, ac, startup, headroom and large, on 2026-12-23. The configuration in this folder holds the four crossings and no rows. The figures are from the schematic with the estimated wire loads, after the reference's cascode and wide resistor and before the core was drawn (the reference resistance was 1 % higher than now), and a range runs over the nine temperatures of the sweep.

## 1. Results

The table gives the main figure of each bench at each crossing.

| Crossing | I_ref (uA) | TC_ref (ppm/K) | f0 (kHz) | TC_eff (ppm/C) | Q | settle (%) | idd (uA) | tail VSD at 0.5 V (mV) | gain at 200 mVpp (dB) | THD (dBc) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, -40 C, typical passives | 1.2574..1.7852 | 2093.0 | 195.54..203.51 | 246.84 | 0.70878..0.71076 | 8.3e-05 | 11.291 | 37.684 | -0.0095 | -36.74 |
| ff, 1.62 V, 125 C, typical passives | 1.2612..1.7922 | 2098.1 | 196.08..203.84 | 240.08 | 0.70817..0.70997 | 0 | 16.327 | 348.65 | -0.0428 | -47.27 |
| ss, 1.62 V, -40 C, res and cap low | 1.4656..2.0740 | 2078.1 | 252.50..264.77 | 293.93 | 0.72300..0.72553 | 6.8e-05 | 13.160 | 33.158 | -0.0168 | -40.69 |
| ff, 1.98 V, 125 C, res and cap high | 1.0900..1.5526 | 2107.8 | 153.42..161.60 | 323.03 | 0.69641..0.69771 | 3.3e-05 | 14.259 | 717.98 | -0.0423 | -43.23 |

The OTA's open-loop gain stays within 46.1 to 48.1 dB at every crossing, and the reference runs at each of them.

## 2. Findings

Every block starts and works at every crossing. The tail headroom misses the project's 40 mV row at ss, 1.62 V and -40 C, with 37.7 mV at typical passives and 33.2 mV with res and cap low (39.0 and 34.4 mV before the reference's cascode). The locked ss_cold corner pairs ss with res high, so it does not show this. The filter still does its job there: the gain at 200 mVpp is within 0.02 dB of unity, and THD is -36.7 and -40.7 dBc, better than the -32.6 dBc of the ss_cold corner itself. The 40 mV row stays, and the crossing miss is listed as open.

The cascoded reference holds the pair's drains at one voltage, so at 1.62 V it carries 3 to 4 % more current than before, where the K device's low drain voltage had pulled it down. f0 at ss, 1.62 V, -40 C with res and cap low therefore reaches 264.8 kHz, above the 260 kHz of the f0 range, by the same res-low and cap-low mechanism that keeps that row out of reach at ff_hot.

## 3. Well forward bias and the levels bench

This section records an intermediate state that was not kept: the bias replica's gate later went back to vcm, the input pole and the smaller pair came in, and the mix was retuned again. Section 4 gives the circuit as built.

After the pairs' n-wells were given their forward bias, the bias replica's gate was moved to vin and the reference's mix was retuned (lhpo 8 µm, lgpo 1724 µm), the two ss, 1.62 V, -40 C crossings were run again on 2026-12-23, from the schematic with estimated wire loads, with `signoff sim runs/crossings/crossings.toml BENCH --corner ss_cold_low,ss_passive_low -j 2 --out /tmp/well_f2_x_BENCH` for the benches levels, ac, startup, headroom, large, step and ref. The configuration now lists well_bias as a cell and holds the levels and step benches. The other two crossings were not run.

The table gives each bench's main figures at the two crossings.

| Crossing | f0 (kHz) | TC_eff (ppm/C) | Q | f0 level change (%) | Q with held levels | tail hold (%) | step overshoot (%) | tail VSD at 0.5 V (mV) | THD (dBc) | settle (%) | idd (uA) | TC_ref (ppm/K) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, -40 C, typical passives | 193.46..202.64 | 287.5 | 0.70002..0.70109 | 0.429 | 0.69824..0.70171 | 0.167 | 4.05..4.09 | 79.0 | -70.8 | 0.098 | 11.435 | 1990.8 |
| ss, 1.62 V, -40 C, res and cap low | 248.36..261.83 | 328.6 | 0.71298..0.71403 | 0.476 | 0.71051..0.71531 | 0.241 | 4.53..4.57 | 72.2 | -74.8 | 0.340 | 13.235 | 1977.7 |

The gain at 200 mVpp is -0.042 and -0.037 dB, the plain 10 mV step overshoots 4.08 and 4.56 %, and the reference runs at both crossings. The tails now hold their current at the 0.5 V input within 0.25 % at both crossings, and the tail VSD there clears the 40 mV row by 32 mV or more, so the earlier headroom miss at these crossings no longer occurs. f0 with res and cap low still reaches 261.8 kHz at -40 C, above the 260 kHz of the f0 range.

## 4. Third revision as built

With gm2 and gm3 on the input, the input pole, the pair of 8.2/1.06 fingers, the tails of 29.4/2.1, the well bias with its 20/2 clamp, the bias replica's gate on vcm and the mix at lhpo 32.92 µm and lgpo 1160 µm, every crossing was run again on 2026-12-23 on the extracted core (`ota` and `bias_mirror` from their extracted layouts, the rest schematic), with

```
signoff sim runs/crossings/crossings.toml BENCH -j 3 --out /tmp/r/x_BENCH
```

for ref, ota, ac and startup at all four crossings, and with `--corner ss_cold_low,ss_passive_low` for headroom, large, levels, step and stopband. The configuration now names both layouts and lists the input pole as a cell and the stopband bench.

The table gives the figures at the two ss, 1.62 V, −40 C crossings. A range runs over the swept temperatures.

| Crossing | f0 (kHz) | TC_eff (ppm/C) | Q | f0 level change (%) | tail hold (%) | step overshoot, levels (%) | tail VSD at 0.5 V (mV) | THD (dBc) | gain (dB) | stop band (dB) | settle (%) | idd (uA) | TC_ref (ppm/K) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical passives | 194.81..200.39 | 173.7 | 0.717..0.721 | 1.06 | 1.55 | 0.52..0.54 | 104.8 | −64.7 | −0.069 | −58.8 | 0.195 | 12.05 | 2084 |
| res and cap low | 252.71..261.38 | 208.2 | 0.731..0.734 | 1.29 | 1.81 | 0.81..0.85 | 98.4 | −66.1 | −0.055 | −56.4 | 0.373 | 14.05 | 2069 |

The figures at the other two crossings are given below.

| Crossing | f0 (kHz) | TC_eff (ppm/C) | OTA gain (dB) | settle (%) | idd (uA) | TC_ref (ppm/K) |
|---|---|---|---|---|---|---|
| ff, 1.62 V, 125 C | 193.66..198.86 | 162.8 | 44.80..46.44 | 0.225 | 17.38 | 2090 |
| ff, 1.98 V, 125 C, res and cap high | 152.04..156.92 | 194.3 | 44.83..46.14 | 0.274 | 15.17 | 2100 |

The reference runs at every crossing and the start-up branch carries at most 0.0051 nA after release. Every row of the filter is met at every crossing except the f0 range at ss, 1.62 V, −40 C with res and cap low, where f0 reaches 261.38 kHz at −40 C against 260 kHz. It is the res-low and cap-low corner with the cold end of the bow, as at ff_hot, where the margin is 0.05 %. The miss is listed among the open items. The tails hold their current within 1.81 % at the 0.5 V input at both ss crossings, against the 2 % of the tail_hold row, which first read 2.18 and 2.68 % there with a 1/8 clamp and set the clamp's final size.


## 5. Pre-charge of the wells

With the wells pre-charged at start-up (the `well_charge` block), the start-up and settle benches were run once on 2026-12-23 at all four crossings, on the extracted core, with

```
signoff sim runs/crossings/crossings.toml settle --corner ss_passive_low,ss_cold_low -j 2 --out DIR
signoff sim runs/crossings/crossings.toml startup --corner ss_passive_low,ss_cold_low -j 2 --out DIR
signoff sim runs/crossings/crossings.toml settle --corner ff_hot_low,ff_passive_high --out DIR
signoff sim runs/crossings/crossings.toml startup --corner ff_hot_low,ff_passive_high --out DIR
```

The configuration now lists `well_charge` as a cell and holds the settle bench. The table gives gm1's forward bias 30 µs after the start of the supply ramp and settled, f0 at 30 µs against settled (`settle_f0_pct`), the bias settling against the settled operating point, and the pre-charge's current 170 to 190 µs after the ramp.

| Crossing | Forward bias at 30 µs (mV) | Settled (mV) | f0 at 30 µs (%) | bias settle (%) | idd (uA) | pre-charge (nA) |
|---|---|---|---|---|---|---|
| ss, 1.62 V, −40 C, res and cap low | 229.1 | 226.2 | −0.31 | 0.43 | 14.05 | 0.034 |
| ss, 1.62 V, −40 C, typical passives | 227.4 | 223.4 | −0.30 | 0.31 | 12.05 | 0.020 |
| ff, 1.62 V, 125 C | 22.4 | 7.2 | +0.41 | 0.14 | 17.38 | 0.082 |
| ff, 1.98 V, 125 C, res and cap high | 19.3 | 6.7 | +0.32 | 0.08 | 15.17 | 0.095 |

The pre-charge releases the wells 21.8 and 23.6 µs after the start of the ramp at the two ss crossings, against 25.9 µs at ss_cold, so the step at 30 µs follows the release by at least 4 µs everywhere. When hot, the driver holds the wells below their junction level until release, and they are 12 to 15 mV short of settled at 30 µs, which reads as f0 0.3 to 0.4 % high.

## 6. Fourth revision as built

The f0, Q and TC_eff figures of this section were read where vout's phase crosses −90°, which is not the pole pair's f0 and Q of the filter that was then third order. Section 7 gives the pole pair of the design as built now.

The design as built (bias chain sized for f0's spread, curvature branches, well pre-charge, 76 kΩ input pole) was run once at seven crossings on 2026-12-24, on the extracted core (`ota` and `bias_mirror` from their layouts, the rest schematic), with

```
signoff sim runs/crossings/crossings.toml BENCH -j 4 --out DIR
```

for the benches ac, drive, ref, startup, settle, levels and headroom. The configuration now also holds ss at 1.98 V and −40 °C, and sf and fs at 1.8 V with typical passives, which the plan's corner section lists, and the drive bench. A range runs over the swept temperatures, and the drive figures over both driver and load ends.

| Crossing | f0, ac (kHz) | f0, drive (kHz) | TC_eff (ppm/°C) | Q | settle_f0 (%) | tail_hold (%) | tail VSD at 0.5 V (mV) | tc_ref (ppm/K) | ref bend (ppm/K²) |
|---|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, −40 °C | 196.7 to 199.1 | 196.3 to 199.7 | 73.5 | 0.713 to 0.721 | −0.34 | 1.44 | 104.0 | 2095 | −4.44 |
| ss, 1.98 V, −40 °C | 196.8 to 199.2 | 196.5 to 199.9 | 73.9 | 0.713 to 0.721 | −0.09 | 0.17 | 463.3 | 2095 | −4.50 |
| ff, 1.62 V, 125 °C | 195.7 to 197.2 | 195.3 to 197.7 | 47.1 | 0.714 to 0.721 | +0.72 | 0.89 | 358.5 | 2174 | −5.33 |
| ss, 1.62 V, −40 °C, res and cap low | 251.6 to 258.5 | 251.1 to 259.5 | 164.0 | 0.730 to 0.737 | −0.38 | 1.70 | 97.8 | 2071 | −4.30 |
| ff, 1.98 V, 125 °C, res and cap high | 152.2 to 156.0 | 152.0 to 156.4 | 147.5 | 0.698 to 0.707 | +0.50 | 0.16 | 727.9 | 2201 | −5.64 |
| sf, 1.8 V | 186.0 to 195.7 | 185.6 to 196.4 | 306.9 | 0.710 to 0.721 | −0.16 | 0.29 | 382.5 | 2393 | −7.39 |
| fs, 1.8 V | 197.8 to 204.3 | 197.5 to 205.0 | 198.5 | 0.714 to 0.721 | −0.12 | 0.22 | 464.6 | 2002 | −3.22 |

Every block starts and works at every crossing, and the bias error 30 µs after the ramp stays at 0.24 % or less. f0 stays inside the f0 range at every crossing and at both driver and load ends: at ss, 1.62 V, −40 °C with res and cap low it peaks at 258.5 kHz in the ac bench and at 259.5 kHz with a stiff driver and 2.00 pF, against 261.4 kHz in the third revision. TC_eff stays under the specification's 400 ppm/°C everywhere.

The skewed process corners are the weak point of the curvature correction. The cold branch follows the pfet against the nfet, so at sf it overcorrects the cold end (f0 at −40 °C 3.7 % below 27 °C, TC_eff 306.9 ppm/°C) and at fs it undercorrects it (198.5 ppm/°C). There the reference's coefficient (2393 ppm/K at sf) and bend (−7.39 ppm/K² at sf, −3.22 at fs) leave the windows of the project rows `tc_ref` and `ref_bend`, which hold them at the locked corners. These misses are listed in `signoff/pending`. The passive crossings read 148 to 164 ppm/°C, because the slope that holds gm flat moves with the resistor corner and neither the mix nor the branches follow it (design failure notes, section 32).

## 7. Pole pair at f0

The design with f0 and Q read on the complex pole pair (C1 20 pF, C2 8 pF, input pole near 1.1 MHz, pairs of 8.2/1.4, reference output copy at 25.7/14) was run once at the seven crossings on 2026-12-24, on the extracted core, with

```
signoff sim runs/crossings/crossings.toml BENCH -j 4 --out DIR
```

for the benches ac, drive, ref, startup, settle, levels and headroom. The configuration's ac, drive and levels benches read f0 and Q with the same post step as the sign-off configuration. A range runs over the swept temperatures, and the drive figures over both driver and load ends.

| Crossing | f0, ac (kHz) | f0, drive (kHz) | TC_eff (ppm/°C) | Q | settle_f0 (%) | tail_hold (%) | f0_level (%) | tail VSD at 0.5 V (mV) | tc_ref (ppm/K) | ref bend (ppm/K²) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, −40 °C | 194.1 to 197.9 | 193.6 to 197.9 | 117.8 | 0.730 to 0.731 | −0.52 | 2.12 | 1.92 | 88.5 | 2000 | −5.38 |
| ss, 1.98 V, −40 °C | 194.3 to 198.0 | 193.8 to 198.0 | 115.6 | 0.730 to 0.731 | −0.21 | 0.18 | 0.30 | 447.5 | 1999 | −5.45 |
| ff, 1.62 V, 125 °C | 196.8 to 198.9 | 196.3 to 198.8 | 64.5 | 0.730 to 0.731 | −0.14 | 1.22 | 1.02 | 336.7 | 2078 | −6.37 |
| ss, 1.62 V, −40 °C, res and cap low | 248.7 to 257.0 | 248.1 to 257.0 | 200.4 | 0.745 to 0.747 | −0.56 | 2.57 | 2.35 | 82.5 | 1976 | −5.22 |
| ff, 1.98 V, 125 °C, res and cap high | 150.9 to 156.0 | 150.6 to 156.0 | 199.5 | 0.717 to 0.718 | −0.07 | 0.17 | 0.25 | 706.5 | 2107 | −6.73 |
| sf, 1.8 V | 180.9 to 194.7 | 180.4 to 194.6 | 440.0 | 0.729 to 0.731 | −0.43 | 0.31 | 0.26 | 361.0 | 2315 | −8.76 |
| fs, 1.8 V | 198.4 to 207.6 | 197.9 to 207.6 | 279.8 | 0.730 to 0.731 | −0.31 | 0.23 | 0.30 | 441.8 | 1900 | −3.95 |

Every block starts and works at every crossing: the reference runs in its own bench at each, and the bias error 30 µs after the ramp stays at 0.18 % or less. f0 stays inside the f0 range at every crossing and at both driver and load ends, with its highest value of 257.0 kHz at ss, 1.62 V, −40 °C with res and cap low.

Three crossings miss a row. At ss, 1.62 V, −40 °C the tails lose 2.12 % of their current with the input held at 0.5 V, and with res and cap low 2.57 %, against the 2 % of `tail_hold`, and f0 moves 2.35 % there against the 2 % of `f0_level`. The longer pair fingers take about 15 mV of the tails' headroom that the 1.06 um fingers left (section 6: 1.44 and 1.70 %). At sf, TC_eff of the pole pair is 440.0 ppm/°C, above the specification's 400, because the cold curvature branch follows the pfet against the nfet and overcorrects the cold end (f0 at −40 °C 5.1 % below 27 °C), and the reference's coefficient and bend leave the windows of `tc_ref` and `ref_bend` at sf and fs. These misses are listed in `signoff/pending`.
