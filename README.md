# hopsack-biquad

hopsack-biquad is an untrimmed second-order gm-C low-pass filter for SKY130, placed ahead of the ADC of an automotive pressure-sensor interface. Its corner frequency is 200 kHz with a Q of 0.707, it drives 2 pF and takes its input at a 0.4 V common mode, and it runs from 1.62 to 1.98 V over −40 to 125 °C. Every transconductor is current-biased from a PTAT reference, and each PMOS pair sits at the inversion level where the reference's temperature coefficient is the one that holds gm flat, so f0 holds without trimming.

## 1. Block diagram

The filter is a two-integrator loop of three identical OTAs and two grounded MIM capacitors.

```
          gm1                 gm2
 vin ──►(+)──┐          n1 ──►(+)──┐
 vout ─►(−)──┴──► n1    vcm ─►(−)──┴──► vout
                  │                     │  ◄──(out)── gm3: (+) vcm, (−) vout
                 C1 20 pF              C2 7.5 pF + 2 pF load
 ptat_ref ══ nbias ══► bias_mirror ══ pbias ══► tails of gm1, gm2 and gm3
```

The blocks are listed below. Each is one hand-written SPICE subcircuit in `spice/`, and the two drawn blocks also have a layout drawn by `layout/draw.py`.

| Block | Ports | Content | View in the filter benches |
|---|---|---|---|
| `hopsack_biquad` | vdd vss vin vcm vout | top level, C1 and C2 as arrays of 1.25 pF MIM units | schematic, estimated wire loads |
| `ptat_ref` | vdd vss nbias | weak-inversion NMOS pair 1:8 with resistor-biased cascodes, series res_high_po (0.69 µm) and res_generic_po (2 µm), cascoded PMOS mirror, switched start-up | schematic, estimated wire loads |
| `bias_mirror` | vdd vss vcm nbias pbias | cascoded NMOS sink into a PMOS tail replica held at the tails' common-source voltage by a replica pair device | extracted layout, capacitance only |
| `ota` | vdd vss inp inn out pbias | PMOS pair at about 33 nA/sq, NMOS mirror load, wide weak-inversion PMOS tail | extracted layout, capacitance only |

The three OTAs of the filter are three instances of the one drawn `ota`. The drawn cells are listed below, with the figures of `signoff run signoff/ota.toml` and `signoff run signoff/bias_mirror.toml` of 2026-12-23.

| Cell | Size | Arrangement | DRC (KLayout, Magic) | LVS | Wiring capacitance |
|---|---|---|---|---|---|
| `ota` | 1891 µm² (46.5 × 40.7 µm) | pair 2 × 4 fingers in common centroid (ABBA over BAAB), seven tail units in a row, interdigitated NMOS mirror, dummies with all terminals on one net, n-well tie and substrate guard rings | 0 errors | match | 199 fF |
| `bias_mirror` | 2136 µm² (52.3 × 40.9 µm) | five replica tail units and six replica pair fingers drawn from the OTA's units, sink, cascode and cascode bias, the same rings | 0 errors | match | 184 fF |

The pictures are `doc/ota_layout.png` and `doc/bias_mirror_layout.png`, made by `make layout-png`.

## 2. Results

The table below gives the locked rows of the specification. The figures come from `signoff run signoff/hopsack_biquad.toml` of 2026-12-23, run by `.ci/run` on a clean clone, on the extracted core: `ota` and `bias_mirror` simulated from their extracted layouts (capacitance only), with the reference, the MIM capacitors and the top-level wiring from the schematic. The sign-off command labels such runs "schematic", because some blocks stay schematic. A range gives the worst value over the corners tt, ss_cold and ff_hot and over the nine temperatures of each. The model rows come from the `model` bench of the same run, whose real-number model is fed from block runs of the extracted core. The full datasheet is `doc/datasheet.rst`, with the plots in `doc/`.

| Figure | Limit | Result (extracted core) | Status |
|---|---|---|---|
| f0 at tt, 27 °C | 194 to 206 kHz | 197.4 kHz | met |
| Q at tt, 27 °C | 0.672 to 0.742 | 0.711 | met |
| f0 over corners and temperature | 140 to 260 kHz | 153.9 to 267.8 kHz | missed at ff_hot, out of reach |
| Q over corners and temperature | 0.64 to 0.78 | 0.699 to 0.727 | met |
| f0 TC_eff, every corner | ≤ 400 ppm/°C | 250 (tt), 286 (ss_cold), 295 (ff_hot) | met |
| f0 TC_eff at tt (stretch) | ≤ 100 ppm/°C | 250 ppm/°C | missed |
| DC gain | 0 ± 0.5 dB | −0.048 dB worst | met |
| Q σ/mean, 30 mismatch samples at tt | ≤ 3 % | 1.10 % | met |
| Output offset, \|mean\| + 3σ | ≤ 15 mV | 4.73 mV | met |
| Bias settling 20 µs after a 10 µs ramp | ≤ 1 % | 0.0012 % worst | met |
| Step overshoot | ≤ 10 % | 4.63 % worst | met |
| Supply current at tt, 1.8 V, 27 °C | ≤ 40 µA | 13.6 µA | met |
| Model f0 against transistors | ≤ 2 % | 1.49 % worst (ff_hot) | met |
| Model THD at 200 mVpp, f0/10 (stretch) | ≤ −46 dBc | −42.5 (tt), −33.0 (ss_cold), −51.7 (ff_hot) dBc | missed at tt and ss_cold |

The project's own rows are listed below. They come from the same run, and the rows of ota alone and bias_mirror alone from `signoff run signoff/ota.toml` and `signoff run signoff/bias_mirror.toml`, all on the extracted core.

| Figure | Limit | Result | Worst at |
|---|---|---|---|
| Tail VSD with the input at its 0.5 V peak | ≥ 40 mV | 42.2 mV | ss_cold |
| Start-up branch current after release | ≤ 1.5 nA | 0.0046 nA | ff_hot |
| Settled supply current, every corner | ≥ 6 µA | 9.86 µA | ss_cold |
| f0 TC_eff under mismatch, \|mean\| + 3σ | ≤ 400 ppm/°C | 335 ppm/°C | tt |
| f0 TC_eff with the high_po heads drifting like the body | ≤ 400 ppm/°C | 297 ppm/°C | ff_hot |
| OTA open-loop gain | ≥ 40 dB | 46.0 dB | ff_hot |
| Reference coefficient at 42.5 °C | 1950 to 2300 ppm/K | 2079 to 2104 ppm/K | |
| Gain of the fundamental at 200 mVpp, 20 kHz | 0 ± 0.5 dB | −0.045 dB | ff_hot |
| f0 line sensitivity, 1.62 to 1.98 V | ≤ 2 %/V | 0.67 %/V | ff_hot |
| Tail current kick after a 50 mV supply step | ≤ 15 % | 8.3 % | ff_hot |
| OTA gain, ota alone (its own configuration) | ≥ 40 dB | 46.0 dB | ff_hot |
| Tail over reference current, bias_mirror alone (its own configuration) | 1.30 to 1.45 | 1.340 to 1.383 | |
| Model f0 at tt, 27 °C | 194 to 206 kHz | 199.8 kHz | tt only |

Three planted faults are patches applied by the sign-off command to a copy of the project. `no_startup` wires the reference's start-up injector off and fails `bias_startup` at every corner. `ota_drain_contacts` leaves out the contact column of one drain strip of the OTA's pair, so that finger's drain is open and LVS of `ota` fails. `ref_resistor_short` makes the reference's generic_po segment 10 % short in its schematic, so the model, fed from the block runs, puts f0 at tt at 214.6 kHz and fails the model's nominal row (checked by hand in a patched copy, and by the faults check of the sign-off run).

THD of vout for 200 mVpp at 20 kHz is −42.7 dBc at tt, −32.7 dBc at ss_cold and −51.3 dBc at ff_hot (extracted core, `large` bench of the same run). It has no row. The model gives −42.5, −33.0 and −51.7 dBc at the same signal, within 0.42 dB of the transistors. The compensated model f0 drifts by 254 to 299 ppm/°C, and the same OTAs on a flat bias (every tail held at its 27 °C current) by 2289 to 2411 ppm/°C. The pairs' linear range (1 % from linear) is about 18 mV, narrowest when cold, against the ±100 mV that gm2 and gm3 see.

Three further records were run once outside CI, all on the schematic before the core was drawn. The corner crossings (`runs/crossings`) show every block working at each crossing, with the tail headroom at ss, 1.62 V, −40 °C at 37.7 mV (typical passives) and 33.2 mV (res and cap low), below the project's 40 mV row, while gain and THD at 200 mVpp still hold there. The mismatch runs at the extreme corners (`runs/mismatch`) give TC_eff under mismatch of 408 ppm/°C (|mean| + 3σ) at ss_cold, with every one of the 30 samples under 400. The three attempts on the f0 range are in `runs/f0_range`. Two records were run on the extracted core: the linear input range at 20 kHz (`runs/linear_range`, 226, 148 and 313 mVpp at tt, ss_cold and ff_hot for −40 dBc THD) and the stop-band floor of about −40 dB above 3 MHz (`runs/stopband`), which the datasheet gives among its caveats.

The following items are open and printed by CI from `signoff/pending`.
- f0_range at ff_hot: 267.8 kHz on the extracted core against 260 kHz, out of reach after three recorded attempts (best 265.9 kHz). The kit moves its resistors and MIM capacitors together, so the res-low and cap-low corner raises f0 by 30 % at 27 °C, and the residual bow of gm over temperature adds about 5 %. The analysis is in the design failure notes, section 1.
- The stretch row of f0 TC_eff at tt, 250 against 100 ppm/°C, set by the bow of gm over temperature (design failure notes, section 2).
- The model's THD stretch row, missed at tt and ss_cold as above.
- The tail headroom at the ss, 1.62 V, −40 °C crossings, as above.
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
| `layout/` | `draw.py`, which draws `ota` and `bias_mirror` with klayout.db into `build/layout` |
| `benches/` | ngspice decks, one a bench, their shared fixtures, and `model.py`, the command bench that feeds the model from block runs |
| `model/` | the real-number SystemVerilog model and its testbench, built by `make model` for Icarus and Verilator |
| `gztc/` | the gm temperature-compensation tool (Python, numpy and scipy) |
| `tests/` | pytest tests, own inputs in `tests/cases/`, fault patches in `tests/faults/` |
| `signoff/` | the locked limits copy, the configurations of the filter and of each drawn cell, and `pending` |
| `runs/` | recorded results of the long make targets and of the runs outside CI |
| `doc/` | the datasheet, design review table, design-failure notes, and the plots with `plots.py`, which `make plots` runs on a sign-off run folder |

The pfet sweeps that placed the pairs are rerun with `make gztc-runs` and recorded in `runs/gztc/`.
