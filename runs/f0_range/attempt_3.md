# f0 range, attempt 3: wide reference resistor

## 1. Change

The reference's res_generic_po is drawn 2 um wide (against 0.5 um), which the kit gives a smaller corner spread (-13.6 % against -16.8 % at res low) and less mismatch. The res_high_po segment stays at w = 0.69 um, where its head is 0.9 % of R. In the same step the pair of the reference was cascoded, to hold the K device's drain against VDD, and the mix was retuned for the flattest f0 over the three corners: 35 um of res_high_po and 1231.5 um of res_generic_po. The nominal f0 is 196.0 kHz (tt, 27 C).

## 2. Run

`signoff sim signoff/hopsack_biquad.toml ac` at tt, ss_cold and ff_hot, 2026-12-23. The figures are from the schematic, with the estimated wire loads.

## 3. Result

f0 at ff_hot reaches 265.9 kHz at -40 C (254.1 kHz at 27 C), against 260 kHz. The table separates the two changes.

| Reference | generic_po width | f0 at tt, 27 C (kHz) | f0 max at ff_hot (kHz) | TC_eff tt / ss_cold / ff_hot (ppm/C) |
|---|---|---|---|---|
| first design | 0.5 um | 198.1 | 279.7 | 231 / 332 / 306 |
| first design | 2 um, same R | 198.1 | 271.7 | 231 / 318 / 299 |
| cascoded pair, mix retuned | 2 um | 196.0 | 265.9 | 247 / 294 / 291 |

The wide resistor takes about 8 kHz off the top, and the cascode and mix about 6 kHz more. The res-low and cap-low corner still raises f0 by 30 % at 27 C, so the row stays out of reach.

Once ota and bias_mirror were drawn and simulated extracted, f0 at tt fell to 195.2 kHz, and both resistor lengths were scaled by 0.99 (34.6 and 1219 um) to recentre it at 197.4 kHz. On that extracted core `signoff sim signoff/hopsack_biquad.toml ac` gives 267.8 kHz at ff_hot, the same 36 % above the nominal.
