# Stop band and interferer

The filter's stop band is set by two means. An RC pole (`input_pole`, 52.4 kΩ of res_high_po and five 1.25 pF MIM units) sits between the vin pin and all three transconductor inputs that take the input (gm1's +, gm2's − and gm3's +, on the one node vinf), and each pair finger has half its former gate area at the same W/L (8.2/1.06 against 11.6/1.5, four fingers a side as before). Without them, the response levels off at about −33 dB above 3 MHz, and a 200 mVpp interferer moves vout's DC level by up to 11.6 mV. With them, the worst gain from 5 to 100 MHz is −53.6 dB and the interferer's shift stays under 0.15 mV at every corner. The pole's phase at f0 was taken up by new C1 and C2 counts and the reference's current.

Every run below was made on 2026-12-23 on the schematic (`--schematic`, estimated wire loads), with the sign-off command's corners (tt 1.8 V 27 °C, ss_cold ss 1.62 V −40 °C res and cap high, ff_hot ff 1.98 V 125 °C res and cap low). The bench `stopband` sweeps −40, 27 and 125 °C inside the deck. The command for each bench was

```
signoff sim signoff/hopsack_biquad.toml BENCH --corner tt,ss_cold,ff_hot --schematic --out /tmp/stop_BENCH
```

with `--samples 30` for `match`. "Before" is the design of the vin-referenced filter with seven-unit tails (no pole, C1 16 and C2 6 units, lhpo 34.6 µm, lgpo 1219 µm) with the two new benches added. "After" is the design as committed here (pole, smaller pair, C1 14 and C2 3 units, lhpo 33.61 µm, lgpo 1185 µm).

## 1. The floor on the extracted core

The first record of the floor was made once, outside CI, on the extracted core at tt (1.8 V, 27 °C): `ota` and `bias_mirror` from their extracted layouts (capacitance only), the rest schematic, with gm2 and gm3 still referenced to vcm. The deck was the one that `signoff sim signoff/hopsack_biquad.toml ac --corner tt` writes (`spec/ac/tt/run.sp` with its `cells.spice`), with its control section replaced by `ac lin 5 1meg 9meg` and `print vdb(vout)`. The second run adds `vforce xdut.pbias vdd 0`, which shorts pbias to vdd and switches every tail off while all capacitances stay in place. Each deck ran alone in `ngspice -b`.

The table gives |vout/vsig| in dB.

| Frequency | Filter running | Every tail off |
|---|---|---|
| 1 MHz | −31.09 | −46.34 |
| 3 MHz | −41.48 | −46.34 |
| 5 MHz | −39.38 | −46.34 |
| 7 MHz | −39.18 | −46.34 |
| 9 MHz | −39.34 | −46.34 |

With every tail off, the filter passes vin to vout at a flat −46.3 dB, so a capacitive path through the OTAs' input devices couples the two pins. With the tails running, the coupled signal adds to the loop's response, which gives the notch near 2 MHz and the floor of about −39 dB above it. The runs did not separate the paths further (gm1's inverting gate sits on vout, and gm2's drain on vout).

## 2. Before the pole

The vin-referenced filter adds gm3's path to gm1's, and the floor rises to about −33 dB. The table gives the range of `stopband_db` over −40, 27 and 125 °C and `interferer_dc_mv` at 1 and 10 MHz.

| Corner | stopband_db (dB) | interferer_dc_mv at 1 MHz | at 10 MHz |
|---|---|---|---|
| tt | −33.7 to −32.7 | −0.43 | −6.85 |
| ss_cold | −34.8 to −34.0 | −1.75 | −11.55 |
| ff_hot | −32.6 to −31.6 | −0.23 | −4.16 |

The interferer figures differ slightly from the −1.81 and −10.3 mV of the earlier trial at ss_cold, whose deck was not kept. The bench's average from 20 to 30 µs agreed with that from 50 to 60 µs within 0.1 µV at ss_cold (a 60 µs scratch copy of the bench's deck), so the 30 µs run has settled.

## 3. Choice of the pole

A pole ahead of the inputs lowers the coupled floor by its own attenuation at 5 MHz, where the floor now peaks, and cuts an interferer before the pairs can rectify it. Its phase at f0 moves the −90° crossing that defines f0 down and raises Q, roughly in proportion to f0/fp. A capacitor on the common-source nodes was not used, because it makes the interferer's shift several times worse.

The trials below were made with `ac` at tt and ff_hot (and all three where noted) and `stopband` at ff_hot, the worst corner for the stop band. Each line names the pole's resistor length (res_high_po, w = 0.69 µm) and MIM units, the C1 and C2 counts and the factor on both reference resistor lengths.

| Pole | C1 / C2 units | Lengths | f0 tt (kHz) | Q tt | TC_eff tt / ss_cold / ff_hot (ppm/°C) | stopband_db ff_hot worst (dB) |
|---|---|---|---|---|---|---|
| none | 16 / 6 | 1 | 199.4 | 0.696 | 254 / 286 / 299 | −31.6 |
| l = 127, 2 units | 16 / 6 | 1 | 174.3 | 0.784 | 246 / 209 / 285 | −45.1 |
| l = 127, 3 units | 16 / 6 | 1 | 165.9 | 0.799 | 247 / 206 / 284 | −48.0 |
| l = 127, 3 units | 18 / 5 | 0.85 | 188.3 | 0.729 | 296 / 255 / 336 | not run |
| l = 127, 3 units | 15 / 4 | 1 | 188.2 | 0.734 | 243 / 203 / 280 | −45.6 |
| l = 127, 4 units | 16 / 4 | 1 | 172.7 | 0.724 | 244 / 205 / 282 | −47.7 |
| l = 127, 4 units | 17 / 4 | 0.818 | 196.8 | 0.716 | 307 / 265 / 349 | −47.7 |
| l = 127, 4 units | 14 / 3 | 1 | 193.8 | 0.716 | 242 / – / 281 | −46.2 |
| l = 127, 4 units | 15 / 3 | 1 | 187.3 | 0.697 | 242 / – / 281 | −46.2 |
| l = 127, 3 units | 14 / 3 | 1 | 205.8 | 0.707 | 241 / – / 278 | −44.1 |
| l = 127, 5 units | 14 / 3 | 1 | 183.7 | 0.719 | 242 / – / 283 | −48.0 |
| l = 145, 4 units | 14 / 3 | 1 | 187.6 | 0.720 | 241 / – / 281 | −47.3 |
| l = 110, 5 units | 14 / 3 | 1 | 190.6 | 0.715 | 243 / – / 282 | −46.8 |
| l = 110, 5 units | 14 / 3 | 0.957 | 197.2 | 0.717 | 256 / 219 / 297 | −46.8 |
| l = 110, 5 units, pair 8.2/1.06 | 14 / 3 | 0.957 | 199.0 | 0.712 | 211 / 177 / 246 | −53.6 |
| l = 110, 5 units, pair 8.2/1.06 | 14 / 3 | 0.9715 | 196.6 | 0.711 | 206 / 173 / 242 | −53.6 |

The reference current is the costly knob. Raising it by about 20 % (lengths 0.818) to win f0 back with the larger capacitors put TC_eff up by 50 to 65 ppm/°C at every corner and took `f0_tc_mismatch` at tt to 430.8 ppm/°C (30 samples), over its 400 ppm/°C. The pole itself lowers TC_eff slightly, most at ss_cold. The retune was therefore made mainly with the capacitors: fewer C1 units raise f0, and a smaller C2 lowers C2'/C1 against the Q that the pole adds. A smaller C2' raises the coupled floor (it is a capacitive division onto vout), which the larger pole capacitor pays back. The pole of 52.4 kΩ and five units left 1.8 dB of margin at ff_hot with 4.5 % more reference current, with the 22 MIM units of the former C1 and C2 now shared among C1 (14), C2 (3) and the pole (5).

Halving the pair's gate area at the same W/L then lowered the floor by a further 6.8 dB at ff_hot, because the coupling runs through two gate capacitances in series (the driven device's into cs, the other device's out to vout). It also lowered TC_eff at every corner and gave the tails more headroom at ss_cold, while the offset rose from 4.85 to 6.88 mV (|mean| + 3 sigma at tt), inside the 10 mV budget. With the smaller gates f0 rose to 199.0 kHz, so both reference lengths were raised again, to 0.9715 of their values before the pole (the last line, which was kept). The pole was not made smaller to spend the new margin, so that the extracted layout's wiring has room.

The pole measured in a scratch copy of the `stopband` deck (the −3 dB point of vinf against vin, and vinf's phase at 197 kHz) is given below at 27 °C. It carries the gate and wire load of vinf besides the MIM units.

| Corner | Pole (kHz) | Phase at 197 kHz |
|---|---|---|
| tt | 471 | −23.1° |
| ss_cold | 375 | −28.3° |
| ff_hot | 613 | −18.0° |

## 4. After the pole, the smaller pair and the retune

The table gives the figures of the committed design at each corner. Temperature figures are the range over the swept temperatures.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| stopband_db, −40 / 27 / 125 °C range (dB) | −58.4 to −56.3 | −61.2 to −60.0 | −55.7 to −53.6 |
| interferer_dc_mv at 1 MHz | −0.040 | −0.143 | −0.035 |
| interferer_dc_mv at 10 MHz | −0.012 | −0.016 | −0.010 |
| f0 at 27 °C (kHz) | 196.6 | 154.2 | 255.0 |
| f0 over −40 to 125 °C (kHz) | 196.5 to 203.2 | 154.2 to 158.6 | 254.5 to 264.7 |
| Q at 27 °C | 0.711 | 0.700 | 0.725 |
| TC_eff (ppm/°C) | 206 | 173 | 242 |
| step overshoot (%) | 0.44 | 0.28 | 0.63 |
| THD, 200 mVpp at 20 kHz (dBc) | −71.2 | −52.3 | −64.0 |
| output noise, 10 Hz to 200 kHz (µVrms) | 48.4 | 46.7 | 46.8 |
| supply current (µA) | 14.0 | 10.2 | 19.8 |
| reference current at 27 °C (µA) | 1.548 | 1.132 | 2.171 |
| tail VSD at the 0.5 V input (mV) | 356.3 | 50.6 | 708.8 |
| OTA open-loop gain over temperature (dB) | 44.9 to 46.7 | 45.0 to 46.5 | 44.7 to 46.9 |

The same benches before the pole gave f0 at ff_hot up to 270.9 kHz, step overshoot 4.0 / 3.6 / 4.4 %, THD −70.5 / −47.1 / −64.3 dBc, noise 49.7 / 47.1 / 47.7 µVrms, supply current 13.6 µA at tt and a tail VSD of 42.0 mV at ss_cold. The lower overshoot is the pole's own low-pass acting on the step. The filter's f0 at ff_hot still misses the specification's 260 kHz by 4.7 kHz (it missed by 10.9 kHz before). The rows of `ac_heads`, `startup`, `ref`, `supply` and `ota` were met at all three corners.

The 30-sample `match` runs (`--samples 30 -j 2`, one corner a run) gave the figures below, before and after.

| Corner | Q sigma/mean (%) | Offset \|mean\| + 3 sigma (mV) | TC_eff \|mean\| + 3 sigma (ppm/°C) |
|---|---|---|---|
| tt, before | 2.19 | 4.85 | 342.8 |
| tt, after | 1.05 | 6.88 | 296.5 |
| ss_cold, before | 2.31 | 5.03 | 392.4 |
| ss_cold, after | 1.12 | 7.06 | 241.9 |
| ff_hot, before | 2.07 | not run alone | 410.3 |
| ff_hot, after | 0.99 | 6.65 | 339.2 |

The Q spread halved once the pole was in place, before the pair was changed (1.06 % at tt with the pole alone). The cause was not analysed.

## 5. Noise of the pole resistor

The resistor measures 52.4 kΩ at tt and 27 °C (operating point of its head and body). Its thermal noise is 29.5 nV/√Hz at the input, which the filter passes to vout in its pass band. A scratch copy of the `noise` deck at tt, with the resistor replaced by a noiseless one of the same value, gave 46.9 µVrms from 10 Hz to 200 kHz against 48.4 µVrms with it, so the resistor adds 11.8 µVrms in quadrature.

## 6. On the extracted core

Once `ota` and `bias_mirror` were redrawn with the smaller pair and the well port, and the well bias, the bias replica's gate on vcm and the final mix were in, the figures were taken on the extracted core on 2026-12-23. The stop band comes from the sign-off run (`signoff run signoff/hopsack_biquad.toml`), the interferer from `signoff sim signoff/hopsack_biquad.toml interferer --corner tt,ss_cold,ff_hot -j 3`, and the noise from `signoff sim signoff/hopsack_biquad.toml noise --corner tt`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| largest gain from 5 to 100 MHz over −40, 27 and 125 C (dB) | −58.4 | −61.4 | −55.8 |
| interferer shift of vout's average, worst of 1 and 10 MHz (mV) | −0.125 | −0.142 | −0.190 |

The output noise at tt is 267.6 nV/√Hz at 1 kHz, 101.7 nV/√Hz at 20 kHz and 48.8 µVrms from 10 Hz to 200 kHz (an estimate from `.noise`). The crossings are in the crossing record, section 4, where the stop band is −58.8 and −56.4 dB at the two ss, 1.62 V, −40 C crossings.

## 7. Not run

The pole, C1 and C2 are not drawn, so their wiring is estimated.
