# hopsack-biquad

hopsack-biquad is an untrimmed second-order gm-C low-pass filter for SKY130, placed ahead of the ADC of an automotive pressure-sensor interface. Its corner frequency is 200 kHz with a Q of 0.707, it drives 2 pF and takes its input at a 0.4 V common mode, and it runs from 1.62 to 1.98 V over −40 to 125 °C. Every transconductor is current-biased from a PTAT reference, and each PMOS pair sits at the inversion level where the reference's temperature coefficient is the one that holds gm flat, so f0 holds without trimming. Two curvature branches bend the reference current toward both ends of the range, so that f0 moves by at most 1.5 % from −40 to 125 °C at every corner. gm2 and gm3 take the filtered input as their reference, so every pair sits balanced at any input level, and an RC pole near 1 MHz ahead of the three input connections keeps the stop band below −51 dB.

## 1. Block diagram

The filter is a two-integrator loop of three identical OTAs and two grounded MIM capacitors, fed through an RC pole.

```
     input_pole             gm1                    gm2
   vin ──19 kΩ──┬── vinf    vinf ──►(+)──┐         n1 ───►(+)──┐
                │           vout ──►(−)──┴──► n1   vinf ──►(−)──┴──► vout
                │                             │                      │  ◄──(out)── gm3: (+) vinf, (−) vout
              7 pF                          C1 20 pF               C2 8 pF + 2 pF load
                │
               vss

   ptat_ref (curvature branches) ══ nbias ══► bias_mirror (replica gate on vcm) ══ pbias ══► tails of gm1, gm2 and gm3
   well_bias (four, level on vinf) ══► n-well of each OTA pair and of the replica pair
   well_charge ══ charge, run ══► every well_bias: wells held at a copy of the clamp level until the bias runs
```

With gm1 = gm2 = gm3 = gm and P(s) the input pole, H(s) = P(s)·gm1·gm2 / (C1·C2'·s² + gm3·C1·s + gm1·gm2), where C2' = C2 + Cload + Cpar is about 10.4 pF. f0 and Q are the natural frequency and quality factor of the complex pole pair, f0 = gm/(2π·√(C1·C2')) and Q = √(C2'/C1). Every bench reads them from a rational fit of vout against the source from 100 Hz to 2 MHz (`benches/pole_pair.py`), which also holds the input pole and the OTAs' internal poles and zeros. The input pole lies at 1.03 MHz at tt and 27 °C, so the filter is second order in its pass band. The driver's source resistance adds to the pole's 19 kΩ and moves only that pole, while the load is part of C2'. A gm2–gm3 mismatch ε leaves a term ε·gm·C1·s in the numerator, about ε/Q of the response at f0. vcm drives only the bias replica's gate.

The blocks are listed below. Each is one hand-written SPICE subcircuit in `spice/`, and the two drawn blocks also have a layout drawn by the scripts in `layout/`.

| Block | Ports | Content | View in the filter benches |
|---|---|---|---|
| `hopsack_biquad` | vdd vss vin vcm vout | top level, C1 (20 units) and C2 (8 units) as arrays of 1 pF MIM units | schematic, estimated wire loads |
| `input_pole` | vss in out | res_high_po 0.69/40 µm (about 19 kΩ) and seven 1 pF MIM units, a pole near 1 MHz at tt, 27 °C | schematic, estimated wire loads |
| `ptat_ref` | vdd vss nbias | weak-inversion NMOS pair 1:8 (units of 35/5.6) with resistor-biased cascodes, series res_high_po (0.69 µm, 3 % of R) and res_generic_po (2 µm), cascoded PMOS mirror (four 28/14 units a branch, output copy four 25.7/14), output diode of two 4/20 in series, switched start-up, and two curvature branches that sink from nbias a current growing toward the hot and the cold end | schematic, estimated wire loads |
| `bias_mirror` | vdd vss vcm nbias pbias well | two stacks of 4/20 over 4/20 under a 64/1.5 cascode, sinking twice the reference current from a tail replica of ten 42/3 units, held at the tails' common-source voltage by a replica pair device of twelve 8.2/1.4 fingers (gate on vcm) | extracted layout, capacitance only |
| `ota` | vdd vss inp inn out pbias well | PMOS pair of four fingers a side of 8.2/1.4 with its n-well on the well port, NMOS mirror load of 6/9, weak-inversion PMOS tail of seven units of 42/3 | extracted layout, capacitance only |
| `well_bias` | vdd vss pbias level well charge run | forward bias of one pair's n-well below its common source: a sink of about 0.4 nA copied from pbias, reaching the well through a clamp device (20/2, gate on level), and a switch that ties the well to charge until run rises | schematic, estimated wire loads |
| `well_charge` | vdd vss pbias nbias level charge run | pre-charge of the wells at start-up: sixteen copies of the clamp at the sink's density, a follower that drives charge with their level, and two timers on pbias that release the wells once the filter's operating point has settled | schematic, estimated wire loads |

The three OTAs of the filter are three instances of the one drawn `ota`. Four `well_bias` instances serve the three OTA pairs and the replica pair, all with level on vinf. When hot, each pair's source junction takes the sink and sets its own forward voltage. When cold, the clamp limits, and the well sits about 0.23 V below the common source, which keeps every tail in saturation with the input held at 0.5 V. The junction current stays under 0.04 % of the tail (`runs/well_bias`, schematic). Because the wells are charged only by sub-nanoamp currents, `well_charge` holds them at a copy of the clamp's level from the moment the bias chain runs until a timer releases them, so f0 is within 0.6 % of its settled value 30 µs after the supply ramp starts.

The drawn cells are listed below, with the figures of `signoff run signoff/ota.toml` and `signoff run signoff/bias_mirror.toml` of 2026-12-24, run by `.ci/run` on a clean clone. Both runs ended `SIGNOFF PASS`.

| Cell | Size | Arrangement | DRC (KLayout, Magic) | LVS | Wiring capacitance |
|---|---|---|---|---|---|
| `ota` | 4628.5 µm² (77.3 × 59.9 µm) | pair 2 × 4 fingers of 8.2/1.4 in common centroid (ABBA over BAAB) in a well of its own on the well port, seven tail units of 42/3 in two wells (four and three units), interdigitated NMOS mirror, dummies with all terminals on one net, n-well tie rings and a substrate guard ring | 0 and 0 errors | match (17 devices, 7 ports) | 396.8 fF |
| `bias_mirror` | 5677.9 µm² (90.6 × 62.7 µm) | ten replica tail units in two wells of five and twelve replica pair fingers drawn from the OTA's units, the replica pair in a well of its own, the cascode and two sink rows, the same rings | 0 and 0 errors | match (27 devices, 6 ports) | 514.6 fF |

The pictures are `doc/ota_layout.png` and `doc/bias_mirror_layout.png`, made by `make layout-png`. The reference, `well_bias`, `well_charge`, `input_pole`, the 35 MIM units (C1 20, C2 8, pole 7) and the top level are not drawn yet.

## 2. Results

The table below gives the locked rows of the specification, with f0, Q and TC_eff read on the complex pole pair. The figures come from `signoff run signoff/hopsack_biquad.toml` of 2026-12-24, run by `.ci/run` on a clean clone, on the extracted core: `ota` and `bias_mirror` simulated from their extracted layouts (capacitance only), with `ptat_ref`, `well_bias`, `well_charge`, `input_pole`, the MIM capacitors and the top-level wiring from the schematic. The run ended `SIGNOFF OPEN`, because the project's `f0_sigma` row is not met, and every row of the specification is met. The sign-off command labels such runs "schematic", because some blocks stay schematic. A range gives the worst value over the corners tt, ss_cold and ff_hot and over the nine temperatures of each. The benches drive vin through 1 kΩ with 2 pF on vout, and the `drive` bench adds the two ends of a 0 to 1 kΩ source and a 2.00 to 2.05 pF load. The model rows come from the `model` bench of the same run, whose real-number model is fed from block runs of the extracted core. The full datasheet is `doc/datasheet.rst`, with the plots in `doc/`.

| Figure | Limit | Result (extracted core) | Status |
|---|---|---|---|
| f0 at tt, 27 °C | 194 to 206 kHz | 195.69 kHz (nominal part; ±3σ 191.3 to 200.1 kHz) | met on the nominal part |
| Q at tt, 27 °C | 0.672 to 0.742 | 0.730 | met |
| f0 over corners and temperature | 140 to 260 kHz | 150.56 to 256.33 kHz (nominal part; +3σ 262.0 kHz at ff_hot) | met on the nominal part |
| Q over corners and temperature | 0.64 to 0.78 | 0.717 to 0.746 | met |
| f0 TC_eff, every corner | ≤ 400 ppm/°C | 61.1 (tt), 87.8 (ss_cold), 54.9 (ff_hot) | met |
| f0 TC_eff at tt (stretch) | ≤ 100 ppm/°C | 61.1 ppm/°C | met |
| DC gain | 0 ± 0.5 dB | −0.046 dB worst | met |
| Q σ/mean, 30 mismatch samples at tt | ≤ 3 % | 0.63 % | met |
| Output offset, \|mean\| + 3σ | ≤ 15 mV | 3.84 mV | met |
| Bias settling 20 µs after a 10 µs ramp | ≤ 1 % | 0.150 % worst (tt) | met |
| Step overshoot | ≤ 10 % | 5.65 % worst (ff_hot) | met |
| Supply current at tt, 1.8 V, 27 °C | ≤ 40 µA | 14.28 µA | met |
| Model f0 against transistors | ≤ 2 % | 0.036 % worst (ff_hot) | met |
| Model THD at 200 mVpp, f0/10 (stretch) | ≤ −46 dBc | −71.7 (tt), −62.1 (ss_cold), −66.5 (ff_hot) dBc | met |

The project's own rows are listed below. They come from the same run, and the rows of ota alone and bias_mirror alone from `signoff run signoff/ota.toml` and `signoff run signoff/bias_mirror.toml` of the same `.ci/run`, all on the extracted core.

| Figure | Limit | Result | Worst at |
|---|---|---|---|
| f0 σ/mean at 27 °C, 30 mismatch samples at tt | ≤ 0.7 % | 0.755 %, not met | |
| f0 with a stiff driver and 2.00 pF, and with 1 kΩ and 2.05 pF, −40, 27 and 125 °C | 140 to 260 kHz | 150.22 to 256.35 kHz | ff_hot, stiff driver, −40 °C |
| Q at both driver and load ends | 0.64 to 0.78 | 0.717 to 0.748 | |
| f0 at tt, 27 °C, at both driver and load ends | 194 to 206 kHz | 195.21 to 195.71 kHz | 1 kΩ with 2.05 pF |
| f0 30 µs after the supply ramp starts, against settled | ±1 % | −0.57 to −0.05 % | ss_cold |
| Pre-charge current once released | ≤ 1 nA | 0.195 nA | ff_hot |
| Tail VSD with the input at its 0.5 V peak | ≥ 40 mV | 94.8 mV | ss_cold |
| f0 change with vin held at 0.3 and 0.5 V, −40, 27 and 125 °C | ≤ 2 % | 1.57 % | ss_cold |
| Q with vin held at 0.3, 0.4 and 0.5 V | 0.64 to 0.78 | 0.716 to 0.747 | |
| Tail current change with vin held at 0.5 V | ≤ 2 % | 1.77 % | ss_cold |
| Overshoot of a 10 mV step from 0.3 and 0.5 V bases | ≤ 10 % | 5.67 % | ff_hot |
| Start-up branch current after release | ≤ 1.5 nA | 0.0046 nA | ff_hot |
| Settled supply current, every corner | ≥ 6 µA | 10.11 µA | ss_cold |
| f0 TC_eff under mismatch, \|mean\| + 3σ | ≤ 400 ppm/°C | 97.0 ppm/°C | tt |
| f0 TC_eff with the high_po heads drifting like the body | ≤ 400 ppm/°C | 84.7 ppm/°C | ss_cold |
| OTA open-loop gain | ≥ 40 dB | 46.4 dB | ff_hot |
| Reference coefficient at 42.5 °C | 1950 to 2300 ppm/K | 2024 to 2050 ppm/K | |
| Bend of the reference current about 42.5 °C | −6.5 to −4.1 ppm/K² | −6.19 to −5.55 ppm/K² | ff_hot |
| Reference settles in its running state | every corner | every corner | |
| Gain of the fundamental at 200 mVpp, 20 kHz | 0 ± 0.5 dB | −0.043 dB | ff_hot |
| THD at 200 mVpp, 20 kHz | ≤ −55 dBc | −59.6 dBc | ss_cold |
| Largest gain from 5 to 100 MHz, −40, 27 and 125 °C | ≤ −45 dB | −51.2 dB | ff_hot |
| f0 line sensitivity, 1.62 to 1.98 V, at the corner's own temperature | ≤ 2 %/V | 0.33 %/V | ff_hot |
| Tail current kick after a 50 mV supply step | ≤ 15 % | 3.5 % | ff_hot |
| OTA gain, ota alone (its own configuration) | ≥ 40 dB | 46.4 dB | ff_hot |
| Tail over reference current, bias_mirror alone (its own configuration) | 1.30 to 1.45 | 1.362 to 1.367 | |
| Model f0 at tt, 27 °C | 194 to 206 kHz | 195.64 kHz | tt only |

Two planted faults of the filter are patches applied by the sign-off command to a copy of the project, and a third belongs to the `ota` configuration. The run of 2026-12-24 caught all three. `no_startup` wires the reference's start-up injector off and fails `bias_startup` at every corner. `ref_resistor_short` makes the reference's generic_po segment 15 % short in its schematic, so the model, fed from the block runs, puts f0 at tt at 230.4 kHz, outside its nominal window. `ota_drain_contacts` leaves out the contact column of one drain strip of the OTA's pair, so that finger's drain is open and LVS of `ota` fails.

With its mismatch spread (σ/mean 0.755 % at tt), f0 at tt and 27 °C spans 191.3 to 200.1 kHz as the nominal ±3σ (the 30 samples: 191.9 to 198.8 kHz), so a −3σ part falls 1.4 % below the nominal window, and at the 1 kΩ, 2.05 pF end (195.21 kHz nominal) it reads 190.8 kHz, 1.6 % below. At ff_hot, with σ/mean 0.735 %, the highest f0 at ±3σ is 256.33 kHz × (1 + 3 × 0.735 %) = 262.0 kHz, above the 260 kHz of the f0 range, and the highest of the 30 samples reads 262.06 kHz. The figures of the extreme corners come from a 30-sample run outside CI (`runs/mismatch`, section 5.1).

A 200 mVpp interferer shifts vout's average by −0.318, −0.503 and −0.397 mV at 1 MHz and by −0.057 to −0.108 mV at 10 MHz (`interferer_dc_mv`, tt, ss_cold and ff_hot, printed by the same `.ci/run`). That figure has no row. The output noise at tt is 48.3 µVrms from 10 Hz to 200 kHz (`signoff sim signoff/hopsack_biquad.toml noise --corner tt` of 2026-12-24, extracted core).

The corner crossings (`runs/crossings`, section 7, 2026-12-24, extracted core) show every block working at seven crossings, with f0 of the pole pair inside the f0 range at each, at most 257.0 kHz at the ss, 1.62 V, −40 °C crossing with res and cap low. TC_eff exceeds 400 ppm/°C at the sf crossing (440.0 ppm/°C), where the cold curvature branch follows the pfet against the nfet.

The following items are open and printed by CI from `signoff/pending`.
- `f0_sigma`: f0's spread under mismatch is 0.755 % against the 0.7 % of the row. Three attempts on the reference's mirror and pair got under 0.7 % but broke its start-up at ss_cold (`runs/mismatch`, section 5.2).
- At ss, 1.62 V, −40 °C the tails lose 2.12 % of their current with the input held at 0.5 V, and 2.57 % with res and cap low, against the 2 % of `tail_hold`, and f0 moves 2.35 % there against the 2 % of `f0_level`.
- At the sf and fs crossings, the reference's coefficient and bend leave the windows of the `tc_ref` and `ref_bend` rows, which hold them at the locked corners (2315 ppm/K and −8.76 ppm/K² at sf, 1900 ppm/K and −3.95 ppm/K² at fs), and TC_eff of f0 is 440.0 ppm/°C at sf.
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
