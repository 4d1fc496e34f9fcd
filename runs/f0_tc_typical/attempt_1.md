# f0 TC_eff at tt, attempt 1: curvature branches in the reference

## 1. Change

Two branches in `ptat_ref` sink from nbias currents that grow toward the ends of the range. The hot branch is a moderately inverted diode (0.5/20, fed with about 80 nA from the PMOS mirror) driving two stacked weak-inversion nfets of 32.6/4. The cold branch is a pfet diode on an nfet diode (150/1 each, fed with about 80 nA) driving an nfet of 0.42/8 over a diode of 11.1/4. At tt the hot branch takes 0.4 % of the output at 27 °C and 4.8 % at 125 °C, and the cold branch 1.4 % at 27 °C and 5.1 % at −40 °C. The resistor mix keeps its high_po share (35 %). Both lengths were scaled by 0.962 (lhpo 31.67 µm, lgpo 1115.9 µm) to bring f0 at tt back to about 198 kHz.

The sizes came from scratch runs of the branch currents over temperature, scaled with the f0 sensitivity to the bias current measured on the unchanged filter (2 % less current at each swept temperature).

## 2. Run

`signoff sim signoff/hopsack_biquad.toml ac --corner tt,ss_cold,ff_hot -j 2` on 2026-12-23. The figures are from the extracted core (`ota` and `bias_mirror` from their extracted layouts, the rest schematic).

## 3. Result

The table gives TC_eff and the bow (f0 at −40 °C against f0 at 27 °C) at each corner, with the third revision for comparison.

| Corner | f0 at 27 °C (kHz) | TC_eff (ppm/°C) | Bow | Third revision TC_eff | Third revision bow |
|---|---|---|---|---|---|
| tt | 197.65 | 39.9 | +0.45 % | 170.5 | +2.81 % |
| ss_cold | 155.66 | 68.2 | +0.35 % | 183.1 | +2.29 % |
| ff_hot | 255.29 | 68.4 | +0.52 % | 201.4 | +3.32 % |

The stretch row is met at tt. f0 at ff_hot peaks at 256.62 kHz (−40 °C). Under mismatch (30 samples at tt, `match`) TC_eff reads 65.3 ppm/°C mean with σ 26.1, 143.6 ppm/°C as |mean| + 3σ. At the crossings the cold branch follows the pfet against the nfet: TC_eff reads 204.8 ppm/°C at sf (cold end overcorrected, −2.2 %) and 144.2 ppm/°C at fs, and 163.0 ppm/°C at ss, 1.62 V with res and cap low, where f0 reaches 262.24 kHz at −40 °C.
