# f0 range, attempt 1: the first design on transistors

## 1. Change

None. This is the filter as first built: four pair fingers a side at about 33 nA/sq, a reference resistor of 25 um of res_high_po (w = 0.69 um) and 324.8 um of res_generic_po (w = 0.5 um), the K device's drain on the PMOS cascode bias, and the nominal f0 centred at 198.1 kHz (tt, 27 C).

## 2. Run

`signoff run signoff/hopsack_biquad.toml` on commit 66525ab, 2026-12-23. The figures are from the schematic.

## 3. Result

f0 at ff_hot reaches 279.7 kHz at the ends of the temperature range (266.9 kHz at 27 C), against 260 kHz. At tt and ss_cold the range holds (205.7 and 155.7 kHz at the extremes). The res-low and cap-low corner raises f0 by 35 % at 27 C, and the bow of gm over temperature adds 4.8 %.
