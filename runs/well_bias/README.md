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
| xsw | 1/0.5, n-well on charge | start-up pre-charge switch, off once run is high | 0.00045 / 0.00060 / 0.0122 nA |

At start-up the switch ties the well to charge, which the `well_charge` block holds at a copy of the clamp's level until the bias chain has run for 3 to 10 µs (section 3). Once run is high the switch carries only leakage, channel and drain junction together. At 125 °C the clamp passes the whole sink and the junction carries it together with the drains' reverse leakage. At −40 and 27 °C the clamp limits, and the forward bias sits near 238 mV at −40 °C and 253 mV at 27 °C at every corner. The clamp was first 1/8. It was widened to 20/2 when the bias replica's gate went back to vcm, to give the tails more VSD at the 0.5 V input when cold (the ss, 1.62 V, −40 C crossings needed it). The well node carries 150 fF of estimated wire and n-well capacitance, since the schematic of ota has no n-well to substrate capacitance.

## 2. Well current against the tail

The run below records gm1's pair: the forward bias (cs − well), the forward current of the eight pair devices' source junctions, the pair's tail current, and the current that the released pre-charge switch passes into the well. The deck and its configuration are in this folder. The deck probes devices inside ota, so it runs on the schematic of every block (with the input pole, the pair of 8.2/1.06 fingers, the tails of 29.4/2.1 and the pre-charge). It was run once outside CI on 2026-12-23, with the pre-charge in place, with

```
signoff sim runs/well_bias/well_current.toml well_current --corner tt,ss_cold,ff_hot,ff_low -j 2 --out /tmp/r/wc
```

The corners are the locked tt, ss_cold (ss, 1.62 V, res and cap high) and ff_hot (ff, 1.98 V, res and cap low), and ff_low (ff, 1.62 V, typical passives). The table gives the figures with vin held at 0.4 V, and the tail VSD with vin held at 0.5 V.

| Corner | Temperature (°C) | Forward bias (mV) | Junction current (nA) | Tail (µA) | Junction / tail (%) | Tail VSD (mV) | Tail VSD at vin 0.5 V (mV) | Switch current (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | −40 | 238.5 | 0.001914 | 1.806 | 0.00011 | 401.3 | 301.8 | 0.00064 |
| tt | 27 | 253.2 | 0.05346 | 2.158 | 0.0025 | 532.3 | 432.8 | 0.00079 |
| tt | 125 | 44.3 | 0.8117 | 2.631 | 0.031 | 637.0 | 537.7 | 0.0124 |
| ss_cold | −40 | 238.5 | 0.001914 | 1.553 | 0.00012 | 215.8 | 116.6 | 0.00045 |
| ss_cold | 27 | 251.3 | 0.0507 | 1.860 | 0.0027 | 347.5 | 248.0 | 0.00060 |
| ss_cold | 125 | 43.3 | 0.7828 | 2.271 | 0.034 | 453.5 | 354.2 | 0.0122 |
| ff_hot | −40 | 238.7 | 0.001915 | 2.113 | 9.1e-05 | 586.7 | 487.1 | 0.00083 |
| ff_hot | 27 | 255.3 | 0.05655 | 2.519 | 0.0022 | 716.9 | 617.3 | 0.00097 |
| ff_hot | 125 | 45.6 | 0.8480 | 3.069 | 0.028 | 820.0 | 720.6 | 0.0127 |
| ff_low | −40 | 237.6 | 0.001906 | 1.805 | 0.00011 | 233.8 | 134.5 | 0.00047 |
| ff_low | 27 | 252.4 | 0.05223 | 2.158 | 0.0024 | 365.0 | 265.5 | 0.00062 |
| ff_low | 125 | 44.4 | 0.8137 | 2.632 | 0.031 | 470.0 | 370.7 | 0.0123 |

With vin held at 0.5 V the forward bias and the junction current move by less than 1 mV and 0.01 nA, while the tail VSD falls by 100 mV, to 116.6 mV at ss_cold and 134.5 mV at ff_low at −40 °C. The junction current stays under 0.04 % of the tail everywhere, against the 0.1 % limit, and the forward bias at 125 °C is at most 46 mV. The junction currents at −40 °C are at the level of ngspice's gmin and mean only that the junction is off. The switch leaks at most 0.013 nA into the well, at 125 °C, which adds to the bleed and lowers the hot forward bias by about 0.5 mV against the run made before the pre-charge was added (44.8 mV at tt).

## 3. Pre-charge at start-up

The wells are charged only by the bleed, so after a cold power-up they would take about 2 ms to reach the levels above. A shared `well_charge` block therefore holds all four wells, through the switches, at a copy of the clamp's level from the moment the bias chain runs until it releases them 3 to 10 µs later. The copy is sixteen devices of the clamp's geometry carrying one pfet copy of the tail bias, which is 12 to 18 sinks' worth over the corners, so it sits within about 10 mV of where a settled well's clamp passes the whole sink. Two followers drive the replica's own n-well and the wells. When hot, the wells sit above the copy on their own junctions, and the driver pulls them down with no more than its tail current, about 0.4 µA for the four, and their junctions bring them back with a time constant of about 10 µs after release. In the fourth revision as built, gm1's well at ff_hot is still 8 mV short of settled 30 µs after the ramp starts (14.4 against 6.5 mV of forward bias, sign-off run of 2026-12-24), which reads as f0 0.48 % high.

The table gives the forward bias of gm1's pair 30 µs after the start of the 10 µs supply ramp and once settled, from `benches/settle.sp` on the extracted core (`ota` and `bias_mirror` from their layouts), before and after the pre-charge.

| Corner | Without pre-charge at 30 µs (mV) | With pre-charge at 30 µs (mV) | Settled (mV) |
|---|---|---|---|
| tt | 318.9 | 238.0 | 233.4 |
| ss_cold | 315.1 | 225.2 | 220.7 |
| ff_hot | 14.5 | 16.4 | 7.6 |

In the same runs f0 from a 10 mV step at 30 µs reads −0.21, −0.23 and +0.33 % against the same step once settled (`settle_f0_pct`, tt, ss_cold and ff_hot), against −0.53, −1.06 and +0.07 % without the pre-charge.

## 4. Caveats

The forward-biased source junction is also the emitter-base junction of a vertical PNP (p+ source, n-well base, p-substrate collector). The kit's MOS model has no such device, so the simulation books the junction current as well current, while in silicon a multiple of it (the PNP's gain) leaves the pair's source for the substrate. At 125 °C, with about 0.9 nA of junction current, a gain of 10 costs about 0.5 % of the tail. At 27 °C and below the junction carries at most 57 pA and the effect vanishes.

The model has no n-well to substrate leakage either. That leakage adds to the sink, so a hot well that leaks more than the sink raises the forward bias above the figures here. The clamp level rests on the bleed being far above every leakage of the well node. The figures are from the schematic with estimated loads, at DC.

On the extracted core the `levels` bench of the sign-off run reads about 7 mV of forward bias for gm1's pair at 125 °C, against about 45 mV here. The extracted pair has its real diffusion, and the dummies, whose terminals are all on cs, stand in the same n-well, so the source junctions are larger and carry the same sink current at a lower voltage. This explanation was not checked by a separate run. The junction current is bounded by the sink either way. The same larger junctions carry the difference between sink and bleed when cold as well, so on the extracted core the clamp passes the whole sink at every temperature and the well settles at 221 mV of forward bias at ss_cold and 233 mV at tt (settle bench), against 238 and 253 mV here. The pre-charge's copy carries the sink's current for this reason, and on the schematic it leaves the wells about 13 mV short of their settled forward bias at 30 µs (the settle bench run with `--schematic`).

