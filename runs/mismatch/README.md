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


## 4. f0 under mismatch in the fourth revision

The `match` bench prints f0 at 27 C of each sample as `f0_nom_khz`, which the project row `f0_sigma` holds to a sigma/mean of at most 0.7 % over the 30 seeds at tt. On the extracted core of the third revision the 30 seeds gave 193.73 kHz mean and 1.494 % (`signoff sim signoff/hopsack_biquad.toml match --corner tt --samples 30 -j 2 --out /tmp/bias/m0`, 2026-12-23).

### 4.1 Method of the ranking

The ranking was run on 2026-12-23. The kit draws mismatch as a threshold shift of every MOS instance (a body shift for the poly resistors and a capacitance shift for the MIM units), each scaled by 1/sqrt(W·L·mult), where `mult` is a parameter of the kit's own subcircuit and enters nothing else. Each term was isolated by setting `mult=1e12` on every kit device outside one group and running the same 30 seeds. The random draw is still made for the quenched devices, so every other device keeps its own draw of the full run. The sum of the groups' deviations from nominal reproduced the full run sample by sample to 0.07 kHz (extracted core) and 0.02 kHz (schematic), so the terms add linearly and their squares add up to the measured variance apart from the cross terms of a 30-sample draw.

On the schematic each group is a copy of the project with `mult=1e12` appended to the instance lines outside the group, run with `signoff sim signoff/hopsack_biquad.toml match --corner tt --samples 30 -j 2 --schematic`. On the extracted core, where the devices are renumbered, the sample folders of a `signoff sim ... match --corner tt --samples 30` run were copied, the same parameter was appended to the device lines of `cells.spice` by block and by net (the gate net names the group), and each `run.sp` was run again with `ngspice -b` under the same start-up file as the sign-off command. The copies and scripts were kept outside the project.

### 4.2 Ranking of the third revision

The table gives each group's share of f0's sigma/mean at tt, 27 C, on the sign-off seeds.

| Group | Devices | Schematic (%) | Extracted core (%) |
|---|---|---|---|
| reference PMOS mirror | xp3, xp4, xp5 (4 x 20/10 each) and their cascodes | 0.535 | 0.535 |
| reference output diode | xnb, 8/4 | 0.723 | 0.723 |
| sink | xsink 8/4 and its cascode | 0.782 | 0.901 |
| tail replica | five units of 29.4/2.1 | 0.418 | 0.436 |
| tails | seven units of 29.4/2.1 in each OTA | 0.415 | 0.355 |
| load mirror | xna and xnb of each OTA, 4/6 | 0.347 with the pair | 0.401 |
| reference pair | xn1, xn2a to xn2h (25/4) and the pair cascodes | 0.385 | 0.384 |
| reference resistors | xrh, xrg, xrn, xrc | 0.186 | 0.187 |
| input pair | xpa, xpb of each OTA | (with the load) | 0.027 |
| rest of bias_mirror | replica pair, cascode bias | 0.044 | 0.047 |
| all else | well_bias, input pole, MIM units, start-up | 0.058 | 0.046 |
| all devices | | 1.696 | 1.494 |

The reference's draws come first in the netlist, so they are the same on the schematic and on the extracted core. The diode and sink pair was the largest term, as expected. Two terms that the hand budget left out came next: the reference's PMOS output copy (xp5 against xp4, moderate inversion at about 190 nA/sq) and the OTAs' load mirrors, whose ratio error moves each OTA's gm by half its value. The PMOS mirror alone takes 0.535 % of the 0.7 %.

### 4.3 Sizing attempts

Three sizings were carried to the 30 seeds at tt on the extracted core (`ota` and `bias_mirror` from their redrawn layouts, the rest schematic), each with `signoff sim signoff/hopsack_biquad.toml match --corner tt --samples 30 -j 2 --out DIR` on 2026-12-23 and 2026-12-24.

| Attempt | Change | f0 mean (kHz) | f0 sigma/mean (%) | RSS of the group terms (%) |
|---|---|---|---|---|
| third revision | | 193.73 | 1.494 | 1.511 |
| 1 | output diode and sink as 4/20 over 4/20 (strong inversion, gm/ID 7.5 against 18.5 /V); sink cascode gate on nbias, cascode-bias branch removed; tail and replica unit 42/3 (twice the area, same W/L); load 4/8; reference pair units 35/5.6 (twice the area, same W/L) | 195.02 | 0.924 | 0.854 |
| 2 | as 1, with ten replica units fed by two sink stacks (twice I_ref), and load 6/9 | 193.66 | 0.695 | 0.801 |
| 2, as kept | as 2, with the replica pair device at twelve fingers so that csr tracks cs again | 193.58 | 0.908 | 0.775 |

Attempt 2 read 0.695 % only because the cross terms of that draw were negative. Its replica pair carried twice its former current with six fingers and held csr 22 to 47 mV above cs (`mirror` bench, `replica_mv`). Twelve fingers brought that back to -4 to +0.4 mV, and the six added instances move every later draw of the netlist, so the same seeds read 0.908 %. The RSS of the group terms, 0.775 %, is the better figure of the design.

The table gives the group terms of the kept design on the extracted core.

| Group | Third revision (%) | Kept (%) |
|---|---|---|
| reference PMOS mirror | 0.535 | 0.531 |
| reference output diode | 0.723 | 0.105 |
| sink | 0.901 | 0.079 |
| tail replica | 0.436 | 0.249 |
| tails | 0.355 | 0.208 |
| load mirror | 0.401 | 0.287 |
| reference pair | 0.384 | 0.271 |
| reference resistors | 0.187 | 0.185 |
| all else | 0.084 | 0.071 |

### 4.4 The reference's PMOS mirror

The reference's PMOS mirror, the reference resistors and the small terms gave 0.57 % together, so the rest could add only about 0.40 % in quadrature, against 0.58 % in the kept sizing of section 4.3. A scratch copy with the mirror units at 40/20 (four times the area at the same W/L) gave 0.264 % for that term on the same seeds (schematic). The mirror units were then made 28/14, twice the area at the same W/L and in the same model bin as before, which keeps pg's capacitance and the start-up time within reach. With the curvature branches and the input pole of the same revision in place, the 30 seeds at tt read 0.557 % (`signoff sim signoff/hopsack_biquad.toml match --corner tt --samples 30 -j 4`, 2026-12-24, extracted core), and the row is met. A change of the device count ahead of any group moves every later draw, so the figure of one set of 30 seeds can move by about 0.1 % without a change of the design (section 4.3).

### 4.5 Design as built at the three corners

The design as built (the chain of section 4.4 with the curvature branches, the well pre-charge and the 76 kohm input pole) was run on the extracted core with

```
signoff sim signoff/hopsack_biquad.toml match --corner tt --samples 30 -j 4 --out /tmp/lead/f_match_tt
signoff sim signoff/hopsack_biquad.toml match --corner ss_cold,ff_hot --samples 30 -j 4 --out /tmp/lead/f_match_x
```

on 2026-12-24. The table gives the figures of the 30 samples at each corner, taken from each sample's log.

| Corner | f0 mean (kHz) | f0 sigma/mean (%) | Offset \|mean\| + 3 sigma (mV) | Q sigma/mean (%) | TC_eff mean (ppm/C) | TC_eff \|mean\| + 3 sigma (ppm/C) |
|---|---|---|---|---|---|---|
| tt | 196.35 | 0.557 | 6.22 | 0.95 | 34.2 | 62.5 |
| ss_cold | 154.19 | 0.579 | 6.38 | 1.02 | 61.6 | 97.1 |
| ff_hot | 252.95 | 0.540 | 6.06 | 0.89 | 55.2 | 116.0 |

The highest f0 of any sample and temperature at ff_hot is 258.15 kHz, under the 260 kHz of the f0 range, against 267.35 kHz in the third revision. The lowest f0 at 27 C at tt is 194.28 kHz, inside the nominal window.

## 5. f0 on the pole pair

The match bench now reads f0 on the complex pole pair of vout/vin, by the same rational fit as the ac bench. The -90° point of the third revision moved less than gm, because the input pole's phase at f0 did not scale with gm. The same 30 seeds of the fourth revision as built read 0.708 % on the pole pair against 0.557 % at the -90° point (`signoff sim signoff/hopsack_biquad.toml match --corner tt --samples 30 -j 4`, 2026-12-24, extracted core).

### 5.1 Design as built

The design as built (C1 20 pF, C2 8 pF, the input pole near 1.1 MHz, pairs of 8.2/1.4, the output copy of the reference at 25.7/14) was run with `signoff sim signoff/hopsack_biquad.toml match --corner tt,ss_cold,ff_hot -j 3` on 2026-12-24. The table gives the figures of the 30 samples at each corner, extracted core.

| Corner | f0 at 27 C, range of the samples (kHz) | f0 sigma/mean (%) | Offset, \|mean\| + 3 sigma (mV) | Q sigma/mean (%) | TC_eff, \|mean\| + 3 sigma (ppm/C) |
|---|---|---|---|---|---|
| tt | 191.87 to 198.79 | 0.755 | 3.84 | 0.63 | 97.0 |
| ss_cold | 147.58 to 152.98 | 0.778 | 4.00 | 0.64 | 131.6 |
| ff_hot | 249.11 to 257.98 | 0.735 | 3.68 | 0.62 | 110.9 |

The highest f0 of any sample and temperature at ff_hot is 262.06 kHz, above the 260 kHz of the f0 range, and the lowest f0 at 27 C at tt is 191.87 kHz, below the nominal window. The row `f0_sigma` (at most 0.7 %) is not met and is listed in `signoff/pending`.

### 5.2 Ranking and attempts

The groups were ranked as in section 4.1, on a scratch copy of the same design before the output copy moved to 25.7/14, with the schematic of every block (`--schematic`), 30 seeds at tt. The design read 0.734 % there.

| Group | Share of f0's sigma/mean (%) |
|---|---|
| ptat_ref, every device | 0.595 |
| of which the PMOS mirror and its cascodes | 0.522 |
| of which the reference pair and its cascodes | 0.370 |
| of which the resistors | 0.236 |
| of which the output diode | 0.146 |
| of which the curvature branches | 0.061 |
| ota, the three instances | 0.339 |
| bias_mirror | 0.265 |

Three attempts on the reference, the largest group, were each run on the same scratch copy with the 30 seeds at tt on the extracted core (0.764 % unchanged), with the startup and ref benches at the three corners (`signoff sim signoff/hopsack_biquad.toml BENCH --corner tt,ss_cold,ff_hot -j 3`), on 2026-12-24.

| Attempt | Change | f0 sigma/mean (%) | Outcome |
|---|---|---|---|
| 1 | PMOS mirror units 40/20 (twice the area at the same W/L), reference pair units 49.5/7.92 (twice the area) | 0.624 | bias_startup 16.4 % at ss_cold, and the reference does not settle in its running state in the ref bench |
| 2 | PMOS mirror units 20/20 (same area, twice the density), reference pair 49.5/7.92 | 0.676 | ref_bend -15.0 ppm/K2 at ff_hot, and the reference does not settle in its running state |
| 3 | reference pair units 70/11.2 (four times the area), mirror unchanged | 0.685 | bias_startup 12.0 % at ss_cold, and the reference does not settle in its running state |

The reference pair at twice the area alone read 0.713 %, with the generic_po also at four times its area 0.726 %, and the high_po segment at 2 um width 0.774 %, so neither resistor is a large term. Every change that took f0 under the row added gate capacitance on pg or n1, which slows the reference's start-up past the 20 µs of `bias_startup`. The row stays unmet with 0.755 % until the reference's start-up can carry a larger mirror.
