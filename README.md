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

The blocks are listed below. Each is one hand-written SPICE subcircuit in `spice/`.

| Block | Ports | Content |
|---|---|---|
| `hopsack_biquad` | vdd vss vin vcm vout | top level, C1 and C2 as arrays of 1.25 pF MIM units |
| `ptat_ref` | vdd vss nbias | weak-inversion NMOS pair 1:8, series res_high_po and res_generic_po, cascoded PMOS mirror, switched start-up |
| `bias_mirror` | vdd vss vcm nbias pbias | cascoded NMOS sink into a PMOS tail replica held at the tails' common-source voltage by a replica pair device |
| `ota` | vdd vss inp inn out pbias | PMOS pair at about 33 nA/sq, NMOS mirror load, wide weak-inversion PMOS tail |

## 2. Results

The table below gives the figures of `signoff run signoff/hopsack_biquad.toml` of 2026-12-23. Every figure comes from the schematic (ngspice on the SPICE netlists with estimated wire loads). No block is drawn yet, and nothing is from an extracted layout or from the model. A range gives the worst value over the corners tt, ss_cold and ff_hot and over the nine temperatures of each.

| Figure | Limit | Result | Status |
|---|---|---|---|
| f0 at tt, 27 °C | 194 to 206 kHz | 198.1 kHz | met |
| Q at tt, 27 °C | 0.672 to 0.742 | 0.709 | met |
| f0 over corners and temperature | 140 to 260 kHz | 147.6 to 279.7 kHz | missed at ff_hot |
| Q over corners and temperature | 0.64 to 0.78 | 0.697 to 0.725 | met |
| f0 TC_eff, every corner | ≤ 400 ppm/°C | 231 (tt) to 332 (ss_cold) | met |
| f0 TC_eff at tt (stretch) | ≤ 100 ppm/°C | 231 ppm/°C | missed |
| DC gain | 0 ± 0.5 dB | −0.048 dB worst | met |
| Q σ/mean, 30 mismatch samples at tt | ≤ 3 % | 1.24 % | met |
| Output offset, \|mean\| + 3σ | ≤ 15 mV | 6.05 mV | met |
| Bias settling 20 µs after a 10 µs ramp | ≤ 1 % | 0.001 % worst | met |
| Step overshoot | ≤ 10 % | 4.55 % worst | met |
| Supply current at tt, 1.8 V, 27 °C | ≤ 40 µA | 13.6 µA | met |
| Model f0 against transistors | ≤ 2 % | model not built | open |

The project's own rows are listed below. They come from the same run.

| Figure | Limit | Result |
|---|---|---|
| Tail VSD with the input at its 0.5 V peak | ≥ 40 mV | 44.0 mV (ss_cold) |
| Start-up branch current after release | ≤ 1.5 nA | 0.0046 nA (ff_hot) |
| Settled supply current, every corner | ≥ 6 µA | 9.36 µA (ss_cold) |
| f0 TC_eff under mismatch, \|mean\| + 3σ | ≤ 400 ppm/°C | 315 ppm/°C |
| f0 TC_eff with the high_po heads drifting like the body | ≤ 400 ppm/°C | 233 ppm/°C at tt |
| OTA open-loop gain | ≥ 40 dB | 46.1 dB worst |
| Reference coefficient at 42.5 °C | 1950 to 2300 ppm/K | 2065 to 2158 ppm/K |

The f0 range at ff_hot is open. The kit moves its resistors and MIM capacitors together, so the res-low and cap-low corner raises f0 by 35 % at 27 °C, and the residual bow of gm over temperature adds about 5 %. The analysis is in the design failure notes, section 1.

Each block's shortest bench was also run once at the crossings of the specification's ranges (ss at 1.62 V and -40 °C, ff at 1.62 V and 125 °C, and the two passive crossings), with the results in `runs/crossings`. Every block starts and works there, and f0 stays within 161 to 253 kHz. The tail headroom at the 0.5 V input peak falls to 34.4 mV at ss, 1.62 V, -40 °C with res and cap low, below the project's 40 mV row, and is listed as open.

## 3. Getting started

The project needs the sign-off command `signoff`, ngspice 45 and the sky130A kit under `$PDK_ROOT`, as found on the team's machines. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`.

On a fresh machine, the first command sets up the Python environment and runs the main job, the filter's response over temperature at the typical corner. The second runs the tests.

```
make setup ac
make test
```

`.ci/run` installs what is missing, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## 4. Repository

The folders are listed below.

| Path | Holds |
|---|---|
| `spice/` | one subcircuit a file |
| `benches/` | ngspice decks, one a bench, and the shared temperature sweep |
| `gztc/` | the gm temperature-compensation tool (Python, numpy and scipy) |
| `tests/` | pytest tests, own inputs in `tests/cases/`, fault patches in `tests/faults/` |
| `signoff/` | the locked limits copy, the configuration and `pending` |
| `runs/` | recorded results of the long make targets |
| `doc/` | design review table and design-failure notes |

The pfet sweeps that placed the pairs are rerun with `make gztc-runs` and recorded in `runs/gztc/`.
