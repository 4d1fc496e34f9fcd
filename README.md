# hopsack-biquad

hopsack-biquad is an untrimmed second-order gm-C low-pass filter for SKY130, placed ahead of the ADC of an automotive pressure-sensor interface. Its corner frequency is 200 kHz with a Q of 0.707, it drives 2 pF and takes its input at a 0.4 V common mode, and it runs from 1.62 to 1.98 V over −40 to 125 °C. Every transconductor is current-biased from a PTAT reference, and each PMOS pair sits at the inversion level where the reference's temperature coefficient is the one that holds gm flat, so f0 holds without trimming. gm2 and gm3 take the filtered input as their reference, so every pair sits balanced at any input level and sees only the loop's error, and an RC pole ahead of the three input connections keeps the stop band below −55 dB.

## 1. Block diagram

The filter is a two-integrator loop of three identical OTAs and two grounded MIM capacitors, fed through an RC pole.

```
     input_pole             gm1                    gm2
   vin ──52 kΩ──┬── vinf    vinf ──►(+)──┐         n1 ───►(+)──┐
                │           vout ──►(−)──┴──► n1   vinf ──►(−)──┴──► vout
                │                             │                      │  ◄──(out)── gm3: (+) vinf, (−) vout
            6.25 pF                         C1 17.5 pF             C2 3.75 pF + 2 pF load
                │
               vss

   ptat_ref ══ nbias ══► bias_mirror (replica gate on vcm) ══ pbias ══► tails of gm1, gm2 and gm3
   well_bias (four, level on vinf) ══► n-well of each OTA pair and of the replica pair
```

With gm1 = gm2 = gm3 = gm and P(s) the input pole, H(s) = P(s)·gm1·gm2 / (C1·C2'·s² + gm3·C1·s + gm1·gm2), where C2' = C2 + Cload + Cpar. f0 is read where vout's phase crosses −90° and Q as |H(f0)|/|H(DC)|, so the pole's phase (about 23° at f0) is part of both, and C1, C2 and the reference current were chosen with it in place. A gm2–gm3 mismatch ε leaves a term ε·gm·C1·s in the numerator, about 1.41·ε of the response at f0, which is why the tails have twice their former area. vcm now drives only the bias replica's gate.

The blocks are listed below. Each is one hand-written SPICE subcircuit in `spice/`, and the two drawn blocks also have a layout drawn by the scripts in `layout/`.

| Block | Ports | Content | View in the filter benches |
|---|---|---|---|
| `hopsack_biquad` | vdd vss vin vcm vout | top level, C1 (14 units) and C2 (3 units) as arrays of 1.25 pF MIM units | schematic, estimated wire loads |
| `input_pole` | vss in out | res_high_po 0.69/110 µm (about 52 kΩ) and five 1.25 pF MIM units, a pole near 490 kHz at tt, 27 °C | schematic, estimated wire loads |
| `ptat_ref` | vdd vss nbias | weak-inversion NMOS pair 1:8 with resistor-biased cascodes, series res_high_po (0.69 µm) and res_generic_po (2 µm), cascoded PMOS mirror, switched start-up | schematic, estimated wire loads |
| `bias_mirror` | vdd vss vcm nbias pbias well | cascoded NMOS sink into a PMOS tail replica (five units of 29.4/2.1) held at the tails' common-source voltage by a replica pair device (six fingers of 8.2/1.06, gate on vcm) | extracted layout, capacitance only |
| `ota` | vdd vss inp inn out pbias well | PMOS pair of four fingers a side of 8.2/1.06 with its n-well on the well port, NMOS mirror load, weak-inversion PMOS tail of seven units of 29.4/2.1 | extracted layout, capacitance only |
| `well_bias` | vdd vss pbias level well | forward bias of one pair's n-well below its common source: a sink of about 0.4 nA copied from pbias, reaching the well through a clamp device (20/2, gate on level) | schematic, estimated wire loads |

The three OTAs of the filter are three instances of the one drawn `ota`. Four `well_bias` instances serve the three OTA pairs and the replica pair, all with level on vinf. When hot, each pair's source junction takes the sink and sets its own forward voltage (about 45 mV at 125 °C). When cold, the clamp limits, and the well sits about 0.24 V below the common source, which keeps every tail in saturation with the input held at 0.5 V. The junction current stays under 0.04 % of the tail (`runs/well_bias`, schematic).

The drawn cells are listed below, with the figures of `signoff run signoff/ota.toml` and `signoff run signoff/bias_mirror.toml` of 2026-12-23. Both runs ended `SIGNOFF PASS`.

| Cell | Size | Arrangement | DRC (KLayout, Magic) | LVS | Wiring capacitance |
|---|---|---|---|---|---|
| `ota` | 2290 µm² (50.6 × 45.3 µm) | pair 2 × 4 fingers of 8.2/1.06 in common centroid (ABBA over BAAB) in a well of its own on the well port, seven tail units of 29.4/2.1 in a row, interdigitated NMOS mirror, dummies with all terminals on one net, n-well tie rings and a substrate guard ring | 0 and 0 errors | match (17 devices, 7 ports) | 235 fF |
| `bias_mirror` | 2609 µm² (53.0 × 49.3 µm) | five replica tail units and six replica pair fingers drawn from the OTA's units, the replica pair in a well of its own, sink, cascode and cascode bias, the same rings | 0 and 0 errors | match (18 devices, 6 ports) | 218 fF |

The pictures are `doc/ota_layout.png` and `doc/bias_mirror_layout.png`, made by `make layout-png`. The reference, `well_bias`, `input_pole`, the 22 MIM units (C1 14, C2 3, pole 5) and the top level are not drawn yet.

## 2. Results

The table below gives the locked rows of the specification. The figures come from `signoff run signoff/hopsack_biquad.toml` of 2026-12-23, run by `.ci/run` on a clean clone, which ended `SIGNOFF PASS`, on the extracted core: `ota` and `bias_mirror` simulated from their extracted layouts (capacitance only), with `ptat_ref`, `well_bias`, `input_pole`, the MIM capacitors and the top-level wiring from the schematic. The sign-off command labels such runs "schematic", because some blocks stay schematic. A range gives the worst value over the corners tt, ss_cold and ff_hot and over the nine temperatures of each. The model rows come from the `model` bench of the same configuration, whose real-number model is fed from block runs of the extracted core (`signoff sim signoff/hopsack_biquad.toml model --corner tt,ss_cold,ff_hot` of 2026-12-23). The full datasheet is `doc/datasheet.rst`, with the plots in `doc/`.

| Figure | Limit | Result (extracted core) | Status |
|---|---|---|---|
| f0 at tt, 27 °C | 194 to 206 kHz | 194.36 kHz | met, 0.19 % margin |
| Q at tt, 27 °C | 0.672 to 0.742 | 0.717 | met |
| f0 over corners and temperature | 140 to 260 kHz | 152.79 to 259.88 kHz | met, 0.05 % margin at ff_hot, −40 °C |
| Q over corners and temperature | 0.64 to 0.78 | 0.705 to 0.734 | met |
| f0 TC_eff, every corner | ≤ 400 ppm/°C | 170.5 (tt), 183.1 (ss_cold), 201.4 (ff_hot) | met |
| f0 TC_eff at tt (stretch) | ≤ 100 ppm/°C | 170.5 ppm/°C | missed |
| DC gain | 0 ± 0.5 dB | −0.057 dB worst | met |
| Q σ/mean, 30 mismatch samples at tt | ≤ 3 % | 1.24 % | met |
| Output offset, \|mean\| + 3σ | ≤ 15 mV | 6.27 mV | met |
| Bias settling 20 µs after a 10 µs ramp | ≤ 1 % | 0.195 % worst (tt) | met |
| Step overshoot | ≤ 10 % | 0.78 % worst (ff_hot) | met |
| Supply current at tt, 1.8 V, 27 °C | ≤ 40 µA | 14.37 µA | met |
| Model f0 against transistors | ≤ 2 % | 0.56 % worst (ff_hot) | met |
| Model THD at 200 mVpp, f0/10 (stretch) | ≤ −46 dBc | −72.2 (tt), −68.8 (ss_cold), −64.9 (ff_hot) dBc | met |

The project's own rows are listed below. They come from the same run, and the rows of ota alone and bias_mirror alone from `signoff run signoff/ota.toml` and `signoff run signoff/bias_mirror.toml`, all on the extracted core.

| Figure | Limit | Result | Worst at |
|---|---|---|---|
| Tail VSD with the input at its 0.5 V peak | ≥ 40 mV | 110.9 mV | ss_cold |
| f0 change with vin held at 0.3 and 0.5 V, −40, 27 and 125 °C | ≤ 2 % | 0.89 % | ss_cold |
| Q with vin held at 0.3, 0.4 and 0.5 V | 0.64 to 0.78 | 0.704 to 0.734 | |
| Tail current change with vin held at 0.5 V | ≤ 2 % | 1.35 % | ss_cold |
| Overshoot of a 10 mV step from 0.3 and 0.5 V bases | ≤ 10 % | 0.80 % | ff_hot |
| Start-up branch current after release | ≤ 1.5 nA | 0.0045 nA | ff_hot |
| Settled supply current, every corner | ≥ 6 µA | 10.40 µA | ss_cold |
| f0 TC_eff under mismatch, \|mean\| + 3σ | ≤ 400 ppm/°C | 220.5 ppm/°C | tt |
| f0 TC_eff with the high_po heads drifting like the body | ≤ 400 ppm/°C | 202.9 ppm/°C | ff_hot |
| OTA open-loop gain | ≥ 40 dB | 44.7 dB | ff_hot |
| Reference coefficient at 42.5 °C | 1950 to 2300 ppm/K | 2073 to 2097 ppm/K | |
| Gain of the fundamental at 200 mVpp, 20 kHz | 0 ± 0.5 dB | −0.091 dB | ss_cold |
| THD at 200 mVpp, 20 kHz | ≤ −55 dBc | −62.5 dBc | ff_hot |
| Largest gain from 5 to 100 MHz, −40, 27 and 125 °C | ≤ −45 dB | −55.8 dB | ff_hot, −40 °C |
| f0 line sensitivity, 1.62 to 1.98 V, at the corner's own temperature | ≤ 2 %/V | 0.40 %/V | ss_cold |
| Tail current kick after a 50 mV supply step | ≤ 15 % | 4.3 % | ff_hot |
| OTA gain, ota alone (its own configuration) | ≥ 40 dB | 44.7 dB | ff_hot |
| Tail over reference current, bias_mirror alone (its own configuration) | 1.30 to 1.45 | 1.342 to 1.383 | |
| Model f0 at tt, 27 °C | 194 to 206 kHz | 195.2 kHz | tt only |

Three planted faults are patches applied by the sign-off command to a copy of the project. `no_startup` wires the reference's start-up injector off and fails `bias_startup` at every corner. `ota_drain_contacts` leaves out the contact column of one drain strip of the OTA's pair, so that finger's drain is open and LVS of `ota` fails, which the `ota` run of 2026-12-23 caught. `ref_resistor_short` makes the reference's generic_po segment 15 % short in its schematic, so the model, fed from the block runs, puts f0 at tt outside its nominal window, and the faults check of the sign-off run catches it.

THD of vout for 200 mVpp at 20 kHz is −68.3 dBc at tt, −62.8 dBc at ss_cold and −62.5 dBc at ff_hot, against −42.7, −32.7 and −51.3 dBc before gm2 and gm3 took the input as their reference. The stop band stays below −58.4 (tt), −61.4 (ss_cold) and −55.8 dB (ff_hot) from 5 to 100 MHz, where it used to level off at about −39 dB. A 200 mVpp interferer shifts vout's average by −0.125, −0.142 and −0.190 mV at 1 MHz and by −0.013 to −0.015 mV at 10 MHz (`interferer_dc_mv`, tt, ss_cold and ff_hot, `signoff sim signoff/hopsack_biquad.toml interferer` of 2026-12-23, extracted core). That figure has no row. The sign-off run leaves it out, and `.ci/run` prints it at every corner.

The records below were run once outside CI on 2026-12-23 on the extracted core with `signoff sim`. The 30-sample mismatch runs at ss_cold and ff_hot give Q σ/mean of 1.32 and 1.17 %, an offset \|mean\| + 3σ of 6.41 and 6.13 mV and TC_eff under mismatch of 275.7 and 269.7 ppm/°C. The output noise at tt is 48.8 µVrms from 10 Hz to 200 kHz, of which the pole's resistor takes about 11.8 µVrms in quadrature (schematic, `runs/stopband`). The output impedance was run at tt only. The corner crossings (`runs/crossings/crossings.toml`) show every block working at each crossing, with the tails within 1.81 % of their 0.4 V current at 0.5 V at the two ss, 1.62 V, −40 °C crossings. f0 at ss, 1.62 V, −40 °C with res and cap low reaches 261.4 kHz, above the 260 kHz of the f0 range. No locked corner covers that crossing, so it is listed among the open items. Noise and output impedance at ss_cold and ff_hot and the linear input range were not run for this revision.

The following items are open and printed by CI from `signoff/pending`.
- The stretch row of f0 TC_eff at tt, 170.5 against 100 ppm/°C, set by the bow of gm over temperature (design failure notes, section 2).
- The f0 range at the ss, 1.62 V, −40 °C crossing with res and cap low, 261.4 kHz against 260 kHz, as above.
- A tool item: the sign-off command accepts a run whose ngspice control section failed to parse (`PPerror`), so `.ci/run` fails on such a line in the sign-off logs in its place.

## 3. Getting started

The project needs the sign-off command `signoff`, ngspice 45, Magic, netgen, KLayout with its Python module in `$PYTHON_EXE`, Icarus Verilog and Verilator for the model, and the sky130A kit under `$PDK_ROOT`, as found on the team's machines. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`.

On a fresh machine, the first command sets up the Python environment, draws the layout and runs the main job, the filter's response over temperature at the typical corner. The second runs the tests.

```
make setup ac
make test
```

`.ci/run` installs what is missing, draws the layout and builds the model (`make build`), runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## 4. Repository

The folders are listed below.

| Path | Holds |
|---|---|
| `spice/` | one subcircuit a file |
| `layout/` | `kit.py` (the kit's layers and shared primitives), `ota.py` and `bias_mirror.py` (one drawing a cell) and `draw.py`, the command line that draws them with klayout.db into `build/layout` |
| `benches/` | ngspice decks, one a bench, their shared fixtures, and `model.py`, the command bench that feeds the model from block runs |
| `model/` | the real-number SystemVerilog model and its testbench, built by `make model` for Icarus and Verilator |
| `gztc/` | the gm temperature-compensation tool (Python, numpy and scipy) |
| `tests/` | pytest tests, own inputs in `tests/cases/`, fault patches in `tests/faults/` |
| `signoff/` | the locked limits copy, the configurations of the filter and of each drawn cell, and `pending` |
| `runs/` | recorded results of the long make targets and of the runs outside CI |
| `doc/` | the datasheet, design review table, design-failure notes, and the plots with `plots.py`, which `make plots` runs on a sign-off run folder |

The pfet sweeps that placed the pairs are rerun with `make gztc-runs` and recorded in `runs/gztc/`.
