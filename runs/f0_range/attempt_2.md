# f0 range, attempt 2: pair density and resistor mix

## 1. Change

The number of pair fingers (with the bias mirror's replica in proportion) and the high_po share of the reference resistor were varied at a constant resistance of 47.05 kOhm, in scratch copies of the first design. Each variant was run at tt, ss_cold and ff_hot.

## 2. Run

`signoff sim signoff/hopsack_biquad.toml ac --corner CORNER` for each corner and variant, 2026-12-23, as recorded in the tuning runs (`runs/tuning`). The figures are from the schematic.

## 3. Result

The best variant is four fingers a side with 50 % high_po, at 274.6 kHz at ff_hot, still 14.6 kHz above the limit. The tuning record (section 1) kept the 25 % mix instead. Every variant reached the following at ff_hot.

| Pair fingers a side | high_po share | f0 max at ff_hot (kHz) |
|---|---|---|
| 5 | 50 % | 275.2 |
| 5 | 0 % | 282.3 |
| 4 | 50 % | 274.6 |
| 4 | 25 % | 279.7 |
| 4 | 0 % | 284.9 |
| 5 | 0 %, generic_po 2 um wide | 283.8 |

No variant comes within 14 kHz of the limit.
