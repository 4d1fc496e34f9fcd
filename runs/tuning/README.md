# Tuning of the pair density and the reference resistor mix

These runs chose the number of pair fingers and the resistor mix of the reference. Each line is one variant of the schematic, run with `signoff sim signoff/hopsack_biquad.toml ac --corner CORNER` at tt, ss_cold and ff_hot, and `headroom` at ss_cold, on 2026-12-23. The figures are from the schematic. The variants were made in scratch copies of the project by editing the finger count of `ota` (and the replica in `bias_mirror` in proportion) and the two lengths of `ptat_ref`, keeping its resistance at 47.05 kOhm.

## 1. Results

The table gives TC_eff of f0 and the highest f0 at each corner, and the tail VSD at the 0.5 V input peak at ss_cold.

| Pair fingers a side | high_po share of R | TC_eff tt / ss_cold / ff_hot (ppm/C) | f0 max tt / ss_cold / ff_hot (kHz) | tail VSD (mV) |
|---|---|---|---|---|
| 5 | 50 % | 365 / 477 / 282 | 209.2 / 161.5 / 275.2 | 51.9 |
| 5 | 0 % | 272 / 388 / 323 | 206.2 / 153.6 / 282.3 | 52.9 |
| 4 | 50 % | 278 / 368 / 243 | 207.2 / 159.8 / 274.6 | 43.5 |
| 4 | 25 % | 231 / 332 / 306 | 205.7 / 155.7 / 279.7 | 44.0 |
| 4 | 0 % | 287 / 298 / 373 | 207.2 / 151.9 / 284.9 | 44.4 |

A further run of the five-finger pair with an all-generic_po resistor 2 um wide (against 0.5 um) gave 253 / 348 / 322 ppm/C and 283.8 kHz at ff_hot, so a wider resistor does not narrow the spread at ff_hot.

The four-finger pair with 25 % high_po was kept. It is the only variant with every TC_eff under 400 ppm/C and the mix inside its range. No variant brings f0 at ff_hot under 260 kHz.
