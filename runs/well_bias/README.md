# Well forward bias of the input pairs

Each input pair's n-well (the three transconductors' and the bias replica's) is pulled below its own common source by one `well_bias` block. A sub-nanoamp sink, copied from pbias, reaches the well through a clamp device whose gate sits on the filtered input (vinf, after the input pole). When the pair's source junction can carry the sink (hot), the junction sets its own forward voltage. When it cannot (cold), the well falls until the clamp carries no more than a small bleed from vdd, which holds the well one low-density VSG above the input. The forward bias is then set by the two devices' densities alone and follows neither vdd nor the input level.

## 1. Design

The block's devices are listed below with the currents of the first pair's block (vin at 0.4 V, ss_cold, schematic, from the run in section 2).

| Device | Size (W/L, µm) | Role | Current at −40 / 27 / 125 °C (ss_cold) |
|---|---|---|---|
| xsrc1 to xsrc4 | 1/20, four in series | sink reference from pbias | not probed |
| xsd1 to xsd4, xsink | 1/4 each | 4:1 NMOS mirror, sink onto lx | not probed |
| xlim | 20/2 | clamp, gate on the input level, source and body on the well | 0.078 / 0.132 / 0.382 nA |
| xbn, xbp, xbleed | 1/20, 1/4, 1/4 | bleed into the well, about a quarter of the sink | 0.081 / 0.085 / 0.095 nA |

At 125 °C the clamp passes the whole sink and the junction carries it together with the drains' reverse leakage. At −40 and 27 °C the clamp limits, and the forward bias sits near 238 mV at −40 °C and 253 mV at 27 °C at every corner. The clamp was first 1/8. It was widened to 20/2 when the bias replica's gate went back to vcm, to give the tails more VSD at the 0.5 V input when cold (the ss, 1.62 V, −40 C crossings needed it). The well node carries 150 fF of estimated wire and n-well capacitance, since the schematic of ota has no n-well to substrate capacitance.

## 2. Well current against the tail

The run below records gm1's pair: the forward bias (cs − well), the forward current of the eight pair devices' source junctions, and the pair's tail current. The deck and its configuration are in this folder. The deck probes devices inside ota, so it runs on the schematic of every block (with the input pole, the pair of 8.2/1.06 fingers and the tails of 29.4/2.1). It was run once outside CI on 2026-12-23 with

```
signoff sim runs/well_bias/well_current.toml well_current --corner tt,ss_cold,ff_hot,ff_low -j 2 --out /tmp/r/wc
```

The corners are the locked tt, ss_cold (ss, 1.62 V, res and cap high) and ff_hot (ff, 1.98 V, res and cap low), and ff_low (ff, 1.62 V, typical passives). The table gives the figures with vin held at 0.4 V, and the tail VSD with vin held at 0.5 V.

| Corner | Temperature (°C) | Forward bias (mV) | Junction current (nA) | Tail (µA) | Junction / tail (%) | Tail VSD (mV) | Tail VSD at vin 0.5 V (mV) |
|---|---|---|---|---|---|---|---|
| tt | −40 | 238.6 | 0.001914 | 1.806 | 0.00011 | 401.4 | 301.8 |
| tt | 27 | 253.3 | 0.05361 | 2.158 | 0.0025 | 532.4 | 432.8 |
| tt | 125 | 44.8 | 0.8241 | 2.631 | 0.031 | 637.2 | 537.8 |
| ss_cold | −40 | 238.4 | 0.001913 | 1.553 | 0.00012 | 215.8 | 116.6 |
| ss_cold | 27 | 251.4 | 0.05082 | 1.860 | 0.0027 | 347.5 | 248.0 |
| ss_cold | 125 | 43.7 | 0.7949 | 2.271 | 0.035 | 453.7 | 354.4 |
| ff_hot | −40 | 238.9 | 0.001917 | 2.113 | 9.1e-05 | 586.7 | 487.1 |
| ff_hot | 27 | 255.4 | 0.05674 | 2.519 | 0.0023 | 716.9 | 617.4 |
| ff_hot | 125 | 46.0 | 0.8606 | 3.069 | 0.028 | 820.1 | 720.8 |
| ff_low | −40 | 237.7 | 0.001907 | 1.805 | 0.00011 | 233.8 | 134.5 |
| ff_low | 27 | 252.4 | 0.05235 | 2.158 | 0.0024 | 365.0 | 265.5 |
| ff_low | 125 | 44.9 | 0.8265 | 2.632 | 0.031 | 470.2 | 370.9 |

With vin held at 0.5 V the forward bias and the junction current move by less than 1 mV and 0.01 nA, while the tail VSD falls by 100 mV, to 116.6 mV at ss_cold and 134.5 mV at ff_low at −40 °C. The junction current stays under 0.04 % of the tail everywhere, against the 0.1 % limit, and the forward bias at 125 °C is at most 46 mV. The junction currents at −40 °C are at the level of ngspice's gmin and mean only that the junction is off.

## 3. Caveats

The forward-biased source junction is also the emitter-base junction of a vertical PNP (p+ source, n-well base, p-substrate collector). The kit's MOS model has no such device, so the simulation books the junction current as well current, while in silicon a multiple of it (the PNP's gain) leaves the pair's source for the substrate. At 125 °C, with about 0.9 nA of junction current, a gain of 10 costs about 0.5 % of the tail. At 27 °C and below the junction carries at most 57 pA and the effect vanishes.

The model has no n-well to substrate leakage either. That leakage adds to the sink, so a hot well that leaks more than the sink raises the forward bias above the figures here. The clamp level rests on the bleed being far above every leakage of the well node. The figures are from the schematic with estimated loads, at DC.

On the extracted core the `levels` bench of the sign-off run reads about 7 mV of forward bias for gm1's pair at 125 °C, against about 45 mV here. The extracted pair has its real diffusion, and the dummies, whose terminals are all on cs, stand in the same n-well, so the source junctions are larger and carry the same sink current at a lower voltage. This explanation was not checked by a separate run. The junction current is bounded by the sink either way.

