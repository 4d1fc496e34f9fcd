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
