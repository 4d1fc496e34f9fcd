# Linear input range

The linear input range is the amplitude of a 20 kHz sine on vin at which THD of vout reaches −40 dBc. It was found once, outside CI, on 2026-12-23 at commit d959554, with the `large` bench, whose input amplitude is the parameter `amp` (peak, 0.1 V by default). The figures are from the extracted core: `ota` and `bias_mirror` simulated from their extracted layouts (capacitance only), with the reference, the MIM capacitors and the top-level wiring from the schematic. The sign-off command labels these runs "schematic", because some blocks stay schematic.

The runs were made one at a time with these commands.

```
signoff sim signoff/hopsack_biquad.toml large --corner tt --at amp=0.1,0.11,0.12,0.13 -j 1 --out build/linear_range/tt
signoff sim signoff/hopsack_biquad.toml large --corner ss_cold --at amp=0.05,0.06,0.07,0.08 -j 1 --out build/linear_range/ss_cold
signoff sim signoff/hopsack_biquad.toml large --corner ff_hot --at amp=0.16,0.18,0.2,0.22 -j 1 --out build/linear_range/ff_hot
signoff sim signoff/hopsack_biquad.toml large --corner ff_hot --at amp=0.12,0.14,0.15 -j 1 --out build/linear_range/ff_hot_fine
```

With `amp` at its default, the bench prints the same gain and THD as the sign-off run of 2026-12-23 at every corner.

## 1. Results

The table gives THD of vout and the gain of the fundamental at each amplitude.

| Corner | Amplitude (mV peak) | THD (dBc) | Gain (dB) |
|---|---|---|---|
| tt | 100 | −42.73 | −0.028 |
| tt | 110 | −40.59 | −0.024 |
| tt | 120 | −38.51 | −0.020 |
| tt | 130 | −36.46 | −0.015 |
| ss_cold | 50 | −47.98 | −0.037 |
| ss_cold | 60 | −44.45 | −0.033 |
| ss_cold | 70 | −41.28 | −0.027 |
| ss_cold | 80 | −38.33 | −0.020 |
| ff_hot | 120 | −47.37 | −0.044 |
| ff_hot | 140 | −43.46 | −0.043 |
| ff_hot | 150 | −41.40 | −0.043 |
| ff_hot | 160 | −39.22 | −0.044 |
| ff_hot | 180 | −34.35 | −0.052 |
| ff_hot | 200 | −29.23 | −0.090 |
| ff_hot | 220 | −24.90 | −0.198 |

The amplitude at −40 dBc is interpolated between the two amplitudes that bracket it, with THD in dB taken as linear in the logarithm of the amplitude.

| Corner | Linear input range (mV peak) | Linear input range (mVpp) |
|---|---|---|
| tt | 113 | 226 |
| ss_cold | 74 | 148 |
| ff_hot | 156 | 313 |

## 2. Findings

The range is narrowest at ss_cold, where the 200 mVpp signal level of the THD figures lies above it (−32.7 dBc). THD grows faster than the square of the amplitude at every corner (about 50 dB a decade at tt and ss_cold), because the pairs of gm2 and gm3 are driven toward the edge of their linear range of about ±2nφt. At ff_hot THD rises steeply above 160 mV and the gain of the fundamental starts to fall, so the filter must not be driven there beyond about 310 mVpp.
