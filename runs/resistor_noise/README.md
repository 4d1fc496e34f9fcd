# Thermal noise of the poly resistors

The output noise of the datasheet rests on the reference's poly resistors making thermal noise in ngspice `.noise`. `rnoise.sp` holds each of res_generic_po (w = 2 µm, l = 1219 µm), res_high_po (w = 0.69 µm, l = 34.6 µm) and res_high_po (w = 0.69 µm, l = 300 µm) alone, fed by a 1 µA current source, and compares the output noise density at 1 kHz with 4kTR of its own operating-point resistance at −40, 27 and 125 °C. It was run once outside CI on 2026-12-23 at each corner, one corner at a time:

```
signoff sim runs/resistor_noise/rnoise.toml rnoise --corner tt --out build/rnoise_tt
signoff sim runs/resistor_noise/rnoise.toml rnoise --corner ss_cold --out build/rnoise_ss_cold
signoff sim runs/resistor_noise/rnoise.toml rnoise --corner ff_hot --out build/rnoise_ff_hot
```

The table gives the resistance at each temperature and the worst departure of the noise from 4kTR.

| Corner | generic_po 1219 µm (kΩ, −40 / 27 / 125 °C) | high_po 34.6 µm (kΩ) | high_po 300 µm (kΩ) | Departure from 4kTR |
|---|---|---|---|---|
| tt | 28.53 / 30.22 / 33.11 | 16.35 / 16.82 / 17.83 | 137.8 / 141.8 / 150.5 | −0.35 ppm |
| ss_cold | 33.29 / 35.26 / 38.63 | 18.32 / 18.85 / 19.98 | 154.4 / 158.9 / 168.7 | −0.35 ppm |
| ff_hot | 24.64 / 26.10 / 28.60 | 14.17 / 14.58 / 15.45 | 119.4 / 122.8 / 130.4 | −0.35 ppm |

Every resistor makes the full thermal noise of its resistance. The constant −0.35 ppm is the difference between ngspice's Boltzmann constant and the one in the deck.
