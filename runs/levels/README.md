# Tail currents against the input level

The bias replica's gate stays on vcm, so the replica's common source sits at the 0.4 V level while the pairs' follows the input. The table gives gm1's tail current with the input held at 0.3, 0.4 and 0.5 V, and the worst change of the three tails at 0.5 V against 0.4 V. gm2's and gm3's tails agree with gm1's within 0.03 %. The figures are printed by the `levels` bench of the sign-off run of 2026-12-23 (`signoff run signoff/hopsack_biquad.toml`, extracted core), read from its run logs.

| Corner | Temperature (°C) | gm1 tail at 0.3 V (µA) | at 0.4 V (µA) | at 0.5 V (µA) | Worst change at 0.5 V (%) |
|---|---|---|---|---|---|
| tt | −40 | 1.8109 | 1.8057 | 1.7999 | 0.32 |
| tt | 27 | 2.1631 | 2.1580 | 2.1528 | 0.24 |
| tt | 125 | 2.6363 | 2.6309 | 2.6248 | 0.23 |
| ss_cold | −40 | 1.5604 | 1.5529 | 1.5319 | 1.35 |
| ss_cold | 27 | 1.8660 | 1.8599 | 1.8523 | 0.41 |
| ss_cold | 125 | 2.2774 | 2.2714 | 2.2638 | 0.34 |
| ff_hot | −40 | 2.1172 | 2.1124 | 2.1077 | 0.23 |
| ff_hot | 27 | 2.5239 | 2.5189 | 2.5141 | 0.19 |
| ff_hot | 125 | 3.0742 | 3.0688 | 3.0630 | 0.19 |

The tails lose most at the cold end, where the pairs' VSG is largest and the tails are nearest their weak-inversion knee. With the gate on the input instead, the tails held within 0.12 % at ss_cold (schematic, before the input pole and the wider well clamp), but the signal then reached pbias and f0's line sensitivity at ff_hot rose to 2.06 %/V (extracted core), above the 2 %/V of the f0_line row, so vcm was kept. The ss, 1.62 V, −40 C crossings are in the crossing record.
