# Corner crossings

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow, with `signoff sim runs/crossings/crossings.toml BENCH --corner CROSSING` for the benches ref, ota, ac, startup and headroom, on 2026-12-23. The configuration in this folder holds the four crossings and no rows. The figures are from the schematic, and a range runs over the nine temperatures of the sweep.

## 1. Results

The table gives the main figure of each bench at each crossing.

| Crossing | I_ref (uA) | TC_ref (ppm/K) | f0 (kHz) | TC_eff (ppm/C) | Q | settle (%) | idd (uA) | tail VSD at 0.5 V (mV) |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, -40 C, typical passives | 1.2078..1.7317 | 2144.1 | 189.02..197.12 | 259.88 | 0.7085..0.71038 | 0.00016559 | 10.846 | 38.966 |
| ff, 1.62 V, 125 C, typical passives | 1.2959..1.857 | 2142.8 | 202.53..210.71 | 244.62 | 0.70844..0.71022 | 0 | 16.912 | 346.25 |
| ss, 1.62 V, -40 C, res and cap low | 1.4034..2.0051 | 2127.5 | 243.61..253.3 | 240.81 | 0.72266..0.725 | 7.4207e-05 | 12.601 | 34.384 |
| ff, 1.98 V, 125 C, res and cap high | 1.1483..1.6326 | 2095.4 | 161.59..169.31 | 289.28 | 0.69679..0.69808 | 6.1253e-05 | 14.982 | 714.62 |

## 2. Findings

Every block starts and works at every crossing, and f0 stays inside 140 to 260 kHz. The tail headroom misses its 40 mV row at ss, 1.62 V and -40 C, with 39.0 mV at typical passives and 34.4 mV with res and cap low. The lower resistance raises the reference current, and the pair's VSG rises with it. The locked ss_cold corner pairs ss with res high, so it does not show this. The miss is listed as open.
