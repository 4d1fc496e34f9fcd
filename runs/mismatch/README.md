# Mismatch at the extreme corners

The locked mismatch rows run at the typical corner. This record gives the same 30 fixed-seed samples of the `match` bench at ss_cold and ff_hot, run once outside CI on 2026-12-23 with

```
signoff sim signoff/hopsack_biquad.toml match --corner ss_cold,ff_hot --samples 30 -j 3 --out build/mismatch
signoff sim signoff/hopsack_biquad.toml match --corner tt --samples 30 -j 3 --out build/mismatch_tt
```

on the schematic with the estimated wire loads, after the reference's cascode and wide resistor and before the core was drawn (the reference resistance was 1 % higher than now). Seeds 1 to 30 are the sign-off command's.

## 1. Results

The table gives the output offset, the relative spread of Q and TC_eff of f0 over -40 to 125 C for each corner.

| Corner | Offset \|mean\| + 3 sigma (mV) | Offset mean (mV) | Offset sigma (mV) | Q sigma/mean (%) | TC_eff mean (ppm/C) | TC_eff sigma (ppm/C) | TC_eff \|mean\| + 3 sigma (ppm/C) | TC_eff worst sample (ppm/C) |
|---|---|---|---|---|---|---|---|---|
| tt | 4.85 | 1.09 | 1.26 | 1.25 | 270 | 23.6 | 341 | 325 |
| ss_cold | 5.04 | 1.22 | 1.27 | 1.28 | 313 | 31.5 | 408 | 376 |
| ff_hot | 4.58 | 1.00 | 1.19 | 1.21 | 278 | 38.9 | 394 | 367 |

## 2. Findings

Offset and Q spread hardly move with the corner and stay well inside the specification's 15 mV and 3 %. TC_eff under mismatch is the tight figure. At ss_cold the mean plus three sigma is 408 ppm/C, above the 400 ppm/C that the specification sets for every corner, although all 30 samples lie under it (worst 376 ppm/C). The nominal TC_eff at ss_cold is 294 ppm/C, and the spread there is larger than at tt (31.5 against 23.6 ppm/C). A normal distribution with that mean and sigma puts about 0.3 % of parts above 400 ppm/C at ss_cold. No row holds the TC_eff spread at that corner, so it is recorded here as a yield risk.

## 3. Third revision

Before anything was redrawn, the 30 samples were run at tt on the schematic once gm2 and gm3 took the input (`signoff sim signoff/hopsack_biquad.toml match --corner tt --samples 30 --schematic`, 2026-12-23). Q's spread rose as the plan predicted, and the tails were given twice the area at the same W/L. The table gives the runs, before the input pole, the smaller pair and the well bias came in.

| Variant (tt, schematic) | Q sigma/mean (%) | Offset \|mean\| + 3 sigma (mV) | TC_eff \|mean\| + 3 sigma (ppm/C) |
|---|---|---|---|
| gm2 and gm3 on the input, tails 7 x 21/1.5 | 2.59 | 4.85 | 349 |
| the same, load mirror at twice the area | 2.23 | 4.35 | 342 |
| the same, tails 7 x 29.4/2.1 (kept) | 2.19 | 4.85 | 343 |

The circuit as built (input pole, pair of 8.2/1.06 fingers, well bias) was then run at the extreme corners on the extracted core, with

```
signoff sim signoff/hopsack_biquad.toml match --corner ss_cold,ff_hot --samples 30 -j 3 --out /tmp/r/match
```

and the typical corner comes from the sign-off run of the same day.

| Corner | Offset \|mean\| + 3 sigma (mV) | Offset sigma (mV) | Q sigma/mean (%) | TC_eff mean (ppm/C) | TC_eff sigma (ppm/C) | TC_eff \|mean\| + 3 sigma (ppm/C) |
|---|---|---|---|---|---|---|
| tt | 6.27 | | 1.24 | | | 220.5 |
| ss_cold | 6.41 | 1.78 | 1.32 | 193.7 | 27.3 | 275.7 |
| ff_hot | 6.13 | 1.73 | 1.17 | 196.2 | 24.5 | 269.7 |

The smaller pair raised the offset from about 4.9 to 6.3 mV, inside the 10 mV budget and the specification's 15 mV. With the input pole in, Q's spread fell to about half of the runs above. The TC_eff spread at ss_cold, the yield risk of section 2, now stays 124 ppm/C under 400. The tt row's sigma and mean are not printed by the sign-off run's table and were not taken here.

