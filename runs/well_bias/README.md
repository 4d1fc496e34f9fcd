# Well forward bias of the input pairs

Each input pair's n-well (the three transconductors' and the bias replica's) is pulled below its own common source by one `well_bias` block. A sub-nanoamp sink, copied from pbias, reaches the well through a clamp device whose gate sits on vin. When the pair's source junction can carry the sink (hot), the junction sets its own forward voltage. When it cannot (cold), the well falls until the clamp carries no more than a small bleed from vdd, which holds the well one low-density VSG above vin. The forward bias is then set by the two devices' densities alone and follows neither vdd nor the input level.

## 1. Design

The block's devices are listed below with the currents of the first pair's block (vin at 0.4 V, schematic, from the run in section 2).

| Device | Size (W/L, µm) | Role | Current at −40 / 27 / 125 °C (ss_cold) |
|---|---|---|---|
| xsrc1 to xsrc4 | 1/20, four in series | sink reference from pbias | not probed |
| xsd1 to xsd4, xsink | 1/4 each | 4:1 NMOS mirror, sink onto lx | not probed |
| xlim | 1/8 | clamp, gate on vin, source and body on the well | 0.070 / 0.095 / 0.362 nA |
| xbn, xbp, xbleed | 1/20, 1/4, 1/4 | bleed into the well, about a quarter of the sink | 0.077 / 0.081 / 0.090 nA |

At 125 °C the clamp passes the whole sink (0.36 to 0.46 nA over the corners) and the junction carries it together with the drains' reverse leakage. At −40 and 27 °C the clamp limits, and the forward bias sits near 178 mV at −40 °C and 206 mV at 27 °C at every corner. The block's own supply current, a few nanoamps, was not probed. The filter's settled supply current stays at 13.6 µA (startup bench, tt, schematic).

The well node carries 150 fF of estimated wire and n-well capacitance, since the schematic of ota has no n-well to substrate capacitance.

## 2. Well current against the tail

The run below records gm1's pair: the forward bias (cs − well), the forward current of the eight pair devices' source junctions, and the pair's tail current. The deck and its configuration are in this folder. It was run once outside CI on 2026-12-23 on the schematic (the drawn ota has no well port yet):

```
signoff sim runs/well_bias/well_current.toml well_current --corner tt,ss_cold,ff_hot,ff_low -j 2 --out /tmp/well_f2_wc
```

The corners are the locked tt, ss_cold (ss, 1.62 V, res and cap high) and ff_hot (ff, 1.98 V, res and cap low), and ff_low (ff, 1.62 V, typical passives). The table gives the figures with vin held at 0.4 V.

| Corner | Temperature (°C) | Forward bias (mV) | Junction current (nA) | Tail (µA) | Junction / tail (%) | Tail VSD (mV) |
|---|---|---|---|---|---|---|
| tt | −40 | 177.5 | 0.0014 | 1.726 | 0.0001 | 369.6 |
| tt | 27 | 206.1 | 0.020 | 2.047 | 0.0010 | 504.5 |
| tt | 125 | 41.2 | 1.009 | 2.476 | 0.041 | 627.7 |
| ss_cold | −40 | 178.8 | 0.0014 | 1.467 | 0.0001 | 185.9 |
| ss_cold | 27 | 205.2 | 0.020 | 1.744 | 0.0011 | 321.7 |
| ss_cold | 125 | 40.4 | 0.979 | 2.114 | 0.046 | 446.1 |
| ff_hot | −40 | 176.8 | 0.0014 | 2.020 | 0.0001 | 553.7 |
| ff_hot | 27 | 207.0 | 0.021 | 2.391 | 0.0009 | 687.6 |
| ff_hot | 125 | 42.2 | 1.044 | 2.889 | 0.036 | 809.5 |
| ff_low | −40 | 178.7 | 0.0014 | 1.739 | 0.0001 | 201.2 |
| ff_low | 27 | 206.2 | 0.020 | 2.063 | 0.0010 | 335.9 |
| ff_low | 125 | 41.3 | 1.012 | 2.496 | 0.041 | 459.2 |

With vin held at 0.5 V the forward bias and the junction current move by less than 1 mV and 0.01 nA, and the tail VSD falls by 100 mV (86.1 mV at ss_cold and 101.3 mV at ff_low, at −40 °C). The junction current stays under 0.05 % of the tail everywhere, against the 0.1 % limit, and the forward bias at 125 °C is at most 42.3 mV. The junction currents at −40 °C are at the level of ngspice's gmin and mean only that the junction is off.

## 3. Caveats

The forward-biased source junction is also the emitter-base junction of a vertical PNP (p+ source, n-well base, p-substrate collector). The kit's MOS model has no such device, so the simulation books the junction current as well current, while in silicon a multiple of it (the PNP's gain) leaves the pair's source for the substrate. At 125 °C, with about 1 nA of junction current, a gain of 10 costs about 0.5 % of the tail. At 27 °C and below the junction carries at most 21 pA and the effect vanishes.

The model has no n-well to substrate leakage either. That leakage adds to the sink, so a hot well that leaks more than the sink raises the forward bias above the figures here. The clamp level rests on the bleed being far above every leakage of the well node. The figures are from the schematic with estimated loads, at DC.
