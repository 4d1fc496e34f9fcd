# Well forward bias of the input pairs

Each input pair's n-well (the three transconductors' and the bias replica's) is pulled below its own common source by one `well_bias` block. A sub-nanoamp sink, copied from pbias, reaches the well through a clamp device whose gate sits on the filtered input (vinf, after the input pole). When the pair's source junction can carry the sink (hot), the junction sets its own forward voltage. When it cannot (cold), the well falls until the clamp carries no more than a small bleed from vdd, which holds the well one low-density VSG above the input. The forward bias is then set by the two devices' densities alone and follows neither vdd nor the input level.

## 1. Design

The block's devices are listed below with the currents of the first pair's block (vin at 0.4 V, ss_cold, schematic, from the run in section 2).

| Device | Size (W/L, µm) | Role | Current at −40 / 27 / 125 °C (ss_cold) |
|---|---|---|---|
| xsrc1 to xsrc4 | 1/20, four in series | sink reference from pbias | not probed |
| xsd1 to xsd4, xsink | 1/4 each | 4:1 NMOS mirror, sink onto lx | not probed |
| xlim | 3/8 | clamp, gate on the input level, source and body on the well | 0.075 / 0.091 / 0.380 nA |
| xbn, xbp, xbleed | 1/20, 1/4, 1/4 | bleed into the well, about a quarter of the sink | 0.081 / 0.085 / 0.095 nA |

At 125 °C the clamp passes the whole sink and the junction carries it together with the drains' reverse leakage. At −40 and 27 °C the clamp limits, and the forward bias sits near 177 mV at −40 °C and 194 mV at 27 °C at every corner. The clamp was first 1/8. It was widened to 3/8 when the bias replica's gate went back to vcm, to give the tails more VSD at the 0.5 V input when cold. The well node carries 150 fF of estimated wire and n-well capacitance, since the schematic of ota has no n-well to substrate capacitance.

## 2. Well current against the tail

The run below records gm1's pair: the forward bias (cs − well), the forward current of the eight pair devices' source junctions, and the pair's tail current. The deck and its configuration are in this folder. The deck probes devices inside ota, so it runs on the schematic of every block (with the input pole, the pair of 8.2/1.06 fingers and the tails of 29.4/2.1). It was run once outside CI on 2026-12-23 with

```
signoff sim runs/well_bias/well_current.toml well_current --corner tt,ss_cold,ff_hot,ff_low -j 2 --out /tmp/wc_final
```

The corners are the locked tt, ss_cold (ss, 1.62 V, res and cap high) and ff_hot (ff, 1.98 V, res and cap low), and ff_low (ff, 1.62 V, typical passives). The table gives the figures with vin held at 0.4 V, and the tail VSD with vin held at 0.5 V.

| Corner | Temperature (°C) | Forward bias (mV) | Junction current (nA) | Tail (µA) | Junction / tail (%) | Tail VSD (mV) | Tail VSD at vin 0.5 V (mV) |
|---|---|---|---|---|---|---|---|
| tt | −40 | 176.7 | 0.001414 | 1.794 | 7.9e-05 | 382.0 | 282.5 |
| tt | 27 | 194.5 | 0.01124 | 2.144 | 0.00052 | 513.2 | 413.7 |
| tt | 125 | 44.7 | 0.8224 | 2.615 | 0.031 | 637.6 | 538.2 |
| ss_cold | −40 | 179.0 | 0.001433 | 1.543 | 9.3e-05 | 197.1 | 98.2 |
| ss_cold | 27 | 194.2 | 0.01116 | 1.848 | 0.0006 | 328.8 | 229.4 |
| ss_cold | 125 | 43.7 | 0.7934 | 2.257 | 0.035 | 454.1 | 354.8 |
| ff_hot | −40 | 174.7 | 0.001398 | 2.099 | 6.7e-05 | 566.7 | 467.1 |
| ff_hot | 27 | 194.8 | 0.01134 | 2.503 | 0.00045 | 697.2 | 597.6 |
| ff_hot | 125 | 46.0 | 0.8589 | 3.050 | 0.028 | 820.5 | 721.2 |
| ff_low | −40 | 175.8 | 0.001407 | 1.793 | 7.8e-05 | 214.4 | 115.2 |
| ff_low | 27 | 193.5 | 0.01099 | 2.144 | 0.00051 | 345.8 | 246.4 |
| ff_low | 125 | 44.8 | 0.8249 | 2.616 | 0.032 | 470.6 | 371.3 |

With vin held at 0.5 V the forward bias and the junction current move by less than 1 mV and 0.01 nA, while the tail VSD falls by 100 mV, to 98.2 mV at ss_cold and 115.2 mV at ff_low at −40 °C. The junction current stays under 0.04 % of the tail everywhere, against the 0.1 % limit, and the forward bias at 125 °C is at most 46 mV. The junction currents at −40 °C are at the level of ngspice's gmin and mean only that the junction is off.

## 3. Caveats

The forward-biased source junction is also the emitter-base junction of a vertical PNP (p+ source, n-well base, p-substrate collector). The kit's MOS model has no such device, so the simulation books the junction current as well current, while in silicon a multiple of it (the PNP's gain) leaves the pair's source for the substrate. At 125 °C, with about 0.9 nA of junction current, a gain of 10 costs about 0.5 % of the tail. At 27 °C and below the junction carries at most 12 pA and the effect vanishes.

The model has no n-well to substrate leakage either. That leakage adds to the sink, so a hot well that leaks more than the sink raises the forward bias above the figures here. The clamp level rests on the bleed being far above every leakage of the well node. The figures are from the schematic with estimated loads, at DC.
