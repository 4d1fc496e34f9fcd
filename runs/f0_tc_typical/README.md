# f0 TC_eff at tt

The stretch row holds f0's TC_eff at tt at most 100 ppm/°C. The three attempts of the fourth revision are recorded in `attempt_1.md` to `attempt_3.md`, and the third, with both curvature branches and an 18 % high_po mix, is the one built on.

The bias chain sized for f0's spread and the 76 kΩ input pole came in after the attempts. The bias chain's long strong-inversion stacks copy nbias flat over temperature, where the former 8/4 sink's ratio rose 2.8 % over the range, and the larger pole adds the pair gates' temperature drift to the pole. Both tilted f0 down toward 125 °C (TC_eff 142.6 / 94.1 / 187.0 ppm/°C at tt / ss_cold / ff_hot, extracted core, `signoff sim signoff/hopsack_biquad.toml ac --corner tt,ss_cold,ff_hot -j 3`, 2026-12-24). The hot branch's two stacked devices were narrowed from 28.9/3 to 12/3, which lowers its share of the output at 125 °C from 5.3 % to about 2 %, and both resistor lengths were scaled by 0.995 to place f0 at tt at 196.6 kHz. The mix was left at 18 % high_po.

The table gives the figures of the sign-off run of 2026-12-24 (`.ci/run` on a clean clone, extracted core). The bow is f0 at −40 °C over f0 at 27 °C.

| Corner | f0 at 27 °C (kHz) | f0 range (kHz) | TC_eff (ppm/°C) | Bow |
|---|---|---|---|---|
| tt | 196.60 | 196.60 to 197.64 | 32.1 | +0.53 % |
| ss_cold | 154.39 | 154.27 to 155.75 | 58.1 | +0.43 % |
| ff_hot | 253.28 | 252.22 to 254.69 | 59.0 | +0.56 % |

The stretch row is met at tt, and TC_eff under mismatch reads 62.5 ppm/°C as \|mean\| + 3σ over the 30 seeds at tt.

## Pole pair

The figures above were read where vout's phase crosses −90°, which is not the pole pair's f0 of the filter that was then third order. On the pole pair that design read 163.1 ppm/°C at tt. The design as built now (C1 20 pF, C2 8 pF, input pole near 1.1 MHz, pairs of 8.2/1.4, 3 % high_po, hot branch 16.7/3, cold branch 0.5/11.85, reference output copy 25.7/14) reads the figures below on the pole pair (`signoff sim signoff/hopsack_biquad.toml ac --corner tt,ss_cold,ff_hot -j 3`, 2026-12-24, extracted core).

| Corner | f0 at 27 °C (kHz) | f0 range (kHz) | TC_eff (ppm/°C) |
|---|---|---|---|
| tt | 195.69 | 195.69 to 197.67 | 61.1 |
| ss_cold | 150.56 | 150.56 to 152.74 | 87.8 |
| ff_hot | 254.03 | 254.03 to 256.33 | 54.9 |

The stretch row is met at tt. With the mismatch of the 30 seeds at tt, TC_eff reads 97.0 ppm/°C as \|mean\| + 3σ.
