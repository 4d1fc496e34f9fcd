# f0 TC_eff at tt, attempt 2: branches resized for the corner crossings

## 1. Change

The branches of attempt 1 were resized so that every width and length of the new devices sits inside a model bin, off its edges, and so that the cold branch follows the pfet less. Both feeds are now 7.5/19 pfets in the PMOS mirror's own bin (about 90 nA at tt, 27 °C). The hot branch is a 0.5/16 diode driving two stacked nfets of 30.4/3. The cold branch is a pfet diode on an nfet diode (100/1.5 each) driving an nfet of 0.5/14.3 over a diode of 5.8/3. At tt the hot branch takes 0.4 % of the output at 27 °C and 5.6 % at 125 °C, and the cold branch 1.8 % at 27 °C and 6.0 % at −40 °C. The resistor mix keeps its high_po share. Both lengths were scaled to bring f0 at tt to 198 kHz (lhpo 31.45 µm, lgpo 1108.1 µm).

The first try of this attempt had an nfet of 0.42/20 as the hot diode. The ref bench's power-up operating point then failed at ss_cold, so that size was dropped.

## 2. Run

`signoff sim signoff/hopsack_biquad.toml ac --corner tt,ss_cold,ff_hot -j 2` and `signoff sim runs/crossings/crossings.toml ac -j 2` on 2026-12-23, and the same ac bench at sf, fs and ss at 1.98 V, −40 °C from a scratch copy of the crossings configuration with those corners added. The figures are from the extracted core (`ota` and `bias_mirror` from their extracted layouts, the rest schematic).

## 3. Result

The table gives TC_eff and the bow (f0 at −40 °C against f0 at 27 °C) at each corner and crossing, with attempt 1 for comparison.

| Corner | f0 at 27 °C (kHz) | f0 range (kHz) | TC_eff (ppm/°C) | Bow | Attempt 1 TC_eff | Attempt 1 bow |
|---|---|---|---|---|---|---|
| tt | 198.06 | 197.35..199.31 | 60.1 | +0.20 % | 39.9 | +0.45 % |
| ss_cold | 156.01 | 155.47..157.50 | 78.6 | −0.10 % | 68.2 | +0.35 % |
| ff_hot | 255.79 | 253.38..257.11 | 88.3 | +0.52 % | 68.4 | +0.52 % |
| ss, 1.62 V, −40 °C | 199.01 | 198.00..200.26 | 68.8 | +0.63 % | 77.2 | +1.05 % |
| ff, 1.62 V, 125 °C | 196.84 | 196.07..198.33 | 69.6 | −0.29 % | 64.1 | −0.31 % |
| ss, 1.62 V, −40 °C, res and cap low | 258.32 | 255.00..261.80 | 159.5 | +1.34 % | 163.0 | +1.74 % |
| ff, 1.98 V, 125 °C, res and cap high | 154.37 | 152.74..156.25 | 138.2 | −1.06 % | 137.7 | −1.06 % |
| sf, 1.8 V | 195.19 | 193.03..197.41 | 135.9 | −1.10 % | 204.8 | −2.17 % |
| fs, 1.8 V | 199.59 | 198.74..203.15 | 134.0 | +1.78 % | 144.2 | +2.18 % |
| ss, 1.98 V, −40 °C | 199.13 | 198.03..200.42 | 73.0 | +0.65 % | not run | not run |

The stretch row is met at tt with 40 ppm/°C to spare, and f0 at ff_hot peaks at 257.11 kHz. Under mismatch (30 samples at tt, `match`) TC_eff reads 76.0 ppm/°C mean with σ 21.9, 141.5 ppm/°C as |mean| + 3σ. The crossings are set by the passive corner, which moves the tail coefficient that holds f0 flat by about ±110 ppm/K while the branches do not follow it. At ss, 1.62 V, −40 °C with res and cap low, f0 reaches 261.80 kHz, 1.322 times f0 at tt.
