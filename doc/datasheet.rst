==========================
hopsack-biquad datasheet
==========================

1. Design
=========

hopsack-biquad is an untrimmed second-order gm-C low-pass filter IP for SKY130,
placed as the anti-alias filter ahead of the ADC of an automotive
pressure-sensor interface. Its corner frequency is 200 kHz with a Q of 0.707.
It drives 2 pF, takes its input at a 0.4 V common mode and runs from 1.62 to
1.98 V over -40 to 125 C. Each transconductor is current-biased from a PTAT
reference, and each PMOS input pair sits at the inversion level where the
reference's temperature coefficient holds gm flat, so f0 holds over temperature
without a trim.

1.1 Block diagram
-----------------

The filter is a two-integrator loop of three identical OTAs and two grounded
MIM capacitors.

::

            gm1                 gm2
   vin ──►(+)──┐          n1 ──►(+)──┐
   vout ─►(−)──┴──► n1    vcm ─►(−)──┴──► vout
                    │                     │  ◄──(out)── gm3: (+) vcm, (−) vout
                   C1 20 pF              C2 7.5 pF + 2 pF load
   ptat_ref ══ nbias ══► bias_mirror ══ pbias ══► tails of gm1, gm2 and gm3

With C2' = C2 + Cload + Cpar (about 10 pF) and gm1 = gm2 = gm3 = gm, the
transfer function is

   H(s) = gm1·gm2 / (C1·C2'·s² + gm3·C1·s + gm1·gm2),

so ω0 = gm/√(C1·C2') and Q = √(C2'/C1). f0 = 200 kHz needs gm = 17.8 µS. At
DC gm1 integrates until vout equals vin, so the DC gain is 1 − 1/A1 and the
output offset is that of gm1 alone.

The blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 22 44 20

   * - Block
     - Ports
     - Content
     - View in the filter benches
   * - ``hopsack_biquad``
     - vdd vss vin vcm vout
     - top level, C1 and C2 as arrays of 1.25 pF MIM units
     - schematic, estimated wire loads
   * - ``ptat_ref``
     - vdd vss nbias
     - weak-inversion NMOS pair 1:8 with cascodes, series res_high_po and
       res_generic_po, cascoded PMOS mirror, switched start-up
     - schematic, estimated wire loads
   * - ``bias_mirror``
     - vdd vss vcm nbias pbias
     - cascoded NMOS sink into a PMOS tail replica held at the tails'
       common-source voltage by a replica pair device
     - extracted layout, capacitance only
   * - ``ota``
     - vdd vss inp inn out pbias
     - PMOS pair at about 33 nA/sq, NMOS mirror load, wide weak-inversion
       PMOS tail
     - extracted layout, capacitance only

1.2 Ports
---------

The IP has no digital logic and no enable. Its ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - supply
     - ground, also the bottom plate of C1 and C2
   * - vin
     - input
     - signal input at a 0.4 V common mode, CMOS gate only
   * - vcm
     - input
     - 0.4 V reference from the host, gates of gm2, gm3 and the bias mirror's
       replica pair device
   * - vout
     - output
     - filtered output at the input's DC level, for a 2 pF load

2. Electrical characteristics
=============================

The conditions are the three corners of the specification, given below. Each
temperature bench sweeps -40, -20, 0, 27, 45, 65, 85, 105 and 125 C inside the
deck at each corner, with the corner's process, supply and passives.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 20 36

   * - Corner
     - Process
     - vdd
     - Bench temperature
     - Resistors and MIM capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 125 C
     - low

Unless a table says otherwise, every figure of this section comes from the sign-off run of
2026-12-23 (``signoff run signoff/hopsack_biquad.toml`` on a clean clone), on
the extracted core: ``ota`` and ``bias_mirror`` are simulated from their
extracted layouts (capacitance only), and the reference, the MIM capacitors and
the top-level wiring from the schematic. The sign-off command labels such runs
"schematic" because some blocks stay schematic. A range gives the worst value
over the three corners and the nine temperatures of each. The benches drive vin
from a 1 kΩ source and vcm through 5 kΩ, with 2 pF on vout.

The rows of the specification are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 34 20 26 20

   * - Figure
     - Limit
     - Result (extracted core)
     - Status
   * - f0 at tt, 27 C
     - 194 to 206 kHz
     - 197.4 kHz
     - met
   * - Q at tt, 27 C
     - 0.672 to 0.742
     - 0.711
     - met
   * - f0 over corners and temperature
     - 140 to 260 kHz
     - 153.9 to 267.8 kHz
     - missed at ff_hot, out of reach (section 14.1)
   * - Q over corners and temperature
     - 0.64 to 0.78
     - 0.699 to 0.727
     - met
   * - f0 TC_eff, every corner
     - ≤ 400 ppm/C
     - 250 (tt), 286 (ss_cold), 295 (ff_hot)
     - met
   * - f0 TC_eff at tt (stretch)
     - ≤ 100 ppm/C
     - 250 ppm/C
     - missed
   * - DC gain
     - 0 ± 0.5 dB
     - −0.048 dB worst
     - met
   * - Q σ/mean, 30 mismatch samples at tt
     - ≤ 3 %
     - 1.10 %
     - met
   * - Output offset, \|mean\| + 3σ
     - ≤ 15 mV
     - 4.73 mV
     - met
   * - Bias settling 20 µs after a 10 µs ramp
     - ≤ 1 %
     - 0.0012 % worst
     - met
   * - Step overshoot
     - ≤ 10 %
     - 4.63 % worst
     - met
   * - Supply current at tt, 1.8 V, 27 C
     - ≤ 40 µA
     - 13.6 µA
     - met
   * - Model f0 against transistors (model)
     - ≤ 2 %
     - 1.49 % worst (ff_hot)
     - met
   * - Model THD at 200 mVpp, f0/10 (model, stretch)
     - ≤ −46 dBc
     - −42.5 (tt), −33.0 (ss_cold), −51.7 (ff_hot)
     - missed at tt and ss_cold

The project's own rows follow. The rows of ota alone and bias_mirror alone
come from the drawn cells' own sign-off runs of the same day (``signoff run
signoff/ota.toml`` and ``signoff run signoff/bias_mirror.toml``), also on the
extracted layouts. The model rows come from the model bench (section 12).

.. list-table::
   :header-rows: 1
   :widths: 40 18 22 20

   * - Figure
     - Limit
     - Result
     - Worst at
   * - Tail VSD with the input at its 0.5 V peak
     - ≥ 40 mV
     - 42.2 mV
     - ss_cold
   * - Start-up branch current after release
     - ≤ 1.5 nA
     - 0.0046 nA
     - ff_hot
   * - Settled supply current, every corner
     - ≥ 6 µA
     - 9.86 µA
     - ss_cold
   * - f0 TC_eff under mismatch, \|mean\| + 3σ
     - ≤ 400 ppm/C
     - 335 ppm/C
     - tt
   * - f0 TC_eff with the high_po heads drifting like the body
     - ≤ 400 ppm/C
     - 297 ppm/C
     - ff_hot
   * - OTA open-loop gain
     - ≥ 40 dB
     - 46.0 dB
     - ff_hot
   * - Reference coefficient at 42.5 C
     - 1950 to 2300 ppm/K
     - 2079 to 2104 ppm/K
     -
   * - Gain of the fundamental at 200 mVpp, 20 kHz
     - 0 ± 0.5 dB
     - −0.045 dB
     - ff_hot
   * - f0 line sensitivity, 1.62 to 1.98 V
     - ≤ 2 %/V
     - 0.67 %/V
     - ff_hot
   * - Tail current kick after a 50 mV supply step
     - ≤ 15 %
     - 8.3 %
     - ff_hot
   * - OTA gain, ota alone
     - ≥ 40 dB
     - 46.0 dB
     - ff_hot
   * - Tail over reference current, bias_mirror alone
     - 1.30 to 1.45
     - 1.340 to 1.383
     -
   * - Model f0 at tt, 27 C (model)
     - 194 to 206 kHz
     - 199.8 kHz
     - tt only

2.1 Frequency response
----------------------

The magnitude response at 27 C is shown below for the three corners. It comes
from ``signoff sim signoff/hopsack_biquad.toml ac --corner tt,ss_cold,ff_hot -j 1``
of 2026-12-23 on the extracted core, whose printed figures are the same as
those of the sign-off run. From its response data, the -3 dB frequency at 27 C
is 199.5 kHz (tt), 154.9 kHz (ss_cold) and 263.0 kHz (ff_hot).

.. figure:: response_27c.png

   Magnitude of vout against the source, 27 C, extracted core.

Note that the stop band does not fall below about −40 dB. A notch lies at
1.5 MHz (ss_cold) to 2.2 MHz (ff_hot), and above it the response stays at −38
to −41 dB up to 10 MHz. Signals above about 2 MHz are therefore attenuated by
about 40 dB at most, instead of falling further at 40 dB a decade (section
14.4).

3. Temperature behaviour
========================

f0 over temperature is given below for each corner (kHz, extracted core,
sign-off run of 2026-12-23). TC_eff is (max − min)/(f0 at 27 C × 165 C).

.. list-table::
   :header-rows: 1
   :widths: 16 9 9 9 9 9 9 9 9 9 13

   * - Corner
     - -40 C
     - -20 C
     - 0 C
     - 27 C
     - 45 C
     - 65 C
     - 85 C
     - 105 C
     - 125 C
     - TC_eff (ppm/C)
   * - tt
     - 205.5
     - 201.6
     - 199.0
     - 197.4
     - 197.4
     - 198.2
     - 199.8
     - 202.0
     - 204.6
     - 250
   * - ss_cold
     - 159.3
     - 156.6
     - 154.8
     - 153.9
     - 154.2
     - 155.2
     - 156.8
     - 158.8
     - 161.2
     - 286
   * - ff_hot
     - 267.8
     - 262.3
     - 258.6
     - 255.8
     - 255.3
     - 255.9
     - 257.4
     - 259.7
     - 262.9
     - 295

.. figure:: f0_temperature.png

   f0 against temperature, extracted core, from the same ``signoff sim`` run
   of the ac bench as section 2.1.

f0(T) is a U with its minimum near 27 to 45 C, so TC_eff is set by the bow of
gm over temperature, not by a slope. Under a tail current that is linear in
temperature gm of the pair sags in mid-range, while the PTAT reference over
poly resistors is close to linear. Q stays within 0.711 to 0.713 (tt), 0.699 to
0.701 (ss_cold) and 0.725 to 0.727 (ff_hot) over temperature.

The supporting block figures are given below (sign-off run of 2026-12-23). The
OTA figures are those of the ``ota`` bench on the extracted OTA.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Reference current at 27 C (µA)
     - 1.502
     - 1.296
     - 1.752
   * - Reference coefficient at 42.5 C (ppm/K)
     - 2092
     - 2104
     - 2079
   * - OTA gm over temperature (µS)
     - 17.76 to 18.52
     - 15.32 to 16.04
     - 20.68 to 21.72
   * - OTA gm spread, (max − min)/(gm at 27 C × 165 C) (ppm/C)
     - 261
     - 287
     - 305

4. Mismatch
===========

The mismatch rows run 30 fixed-seed samples of the ``match`` bench at tt
(sign-off run of 2026-12-23, extracted core). Q σ/mean is 1.10 %, the output
offset \|mean\| + 3σ is 4.73 mV and TC_eff of f0 \|mean\| + 3σ is 335 ppm/C.

The same 30 samples were also run once outside CI at the extreme corners
(``signoff sim signoff/hopsack_biquad.toml match --corner ss_cold,ff_hot
--samples 30``, 2026-12-23), on the schematic before the core was drawn, with
the reference resistance then 1 % higher (record Mismatch at the extreme
corners, section 1). Their results are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 28 20 36

   * - Corner
     - Offset \|mean\| + 3σ (mV)
     - Q σ/mean (%)
     - TC_eff \|mean\| + 3σ, worst sample (ppm/C)
   * - tt
     - 4.85
     - 1.25
     - 341, 325
   * - ss_cold
     - 5.04
     - 1.28
     - 408, 376
   * - ff_hot
     - 4.58
     - 1.21
     - 394, 367

At ss_cold TC_eff under mismatch exceeds 400 ppm/C at mean plus three sigma,
although every sample lies under it. A normal distribution with that mean and
sigma puts about 0.3 % of parts above 400 ppm/C at ss_cold. No row holds this
corner, so it is a yield risk.

5. Start-up
===========

The start-up bench ramps vdd from 0 in 10 µs and compares each bias current at
30 µs with its value at 200 µs, and the 200 µs value with the running
operating point. The figures are from the sign-off run of 2026-12-23 on the
extracted core.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Worst bias error at 30 µs (%)
     - 0.00033
     - 0.0012
     - 0.000024
   * - Start-up branch current at 200 µs (nA)
     - 2.5 × 10⁻⁵
     - 4.8 × 10⁻⁸
     - 0.0046
   * - Reference current at 200 µs, corner temperature (µA)
     - 1.502
     - 1.098
     - 2.107

The switched start-up injects current until the reference passes about a third
of its final value and then releases. The planted fault ``no_startup``, which
wires the injector off, fails the settling row at every corner.

6. Supply
=========

The supply figures are given below (sign-off run of 2026-12-23, extracted
core). The supply current is the average of the last 20 µs of the start-up
transient. The line sensitivity is the change of f0 at 27 C between 1.62 and
1.98 V against f0 at the corner's own supply, and the kick is the worst tail
current excursion after a 50 mV supply step with a 100 ns edge.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Supply current (µA)
     - 13.6
     - 9.86
     - 19.3
   * - f0 line sensitivity (%/V)
     - 0.35
     - 0.65
     - 0.67
   * - Tail current kick (%)
     - 3.4
     - 5.6
     - 8.3

7. Distortion
=============

The ``large`` bench drives a 200 mVpp sine at 20 kHz through the 1 kΩ source
and reads THD of vout and the gain of the fundamental over the last of six
periods with ngspice ``fourier``. The figures are from the sign-off run of
2026-12-23 on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - THD at 200 mVpp, 20 kHz (dBc)
     - −42.7
     - −32.7
     - −51.3
   * - Gain of the fundamental (dB)
     - −0.028
     - −0.0002
     - −0.045

THD has no row of its own. The model, fed from the same netlist, gives −42.5,
−33.0 and −51.7 dBc at the same signal, within 0.42 dB of the transistors at
every corner (section 12), and it carries the stretch row of −46 dBc at f0/10,
which is missed at tt and ss_cold. The pairs' linear range (1 % from linear) is
about 18 mV, narrowest when cold, while gm2 and gm3 see about ±100 mV at
200 mVpp.

8. Noise
========

The output noise is an estimate from ngspice ``.noise`` about the operating
point, with the kit's device noise models. It is referred to vout, with the
input source as the noise input, and includes the thermal noise of the bench's
1 kΩ source resistor (4.1 nV/√Hz at 27 C) and 5 kΩ vcm resistor. The figures
come from ``signoff sim signoff/hopsack_biquad.toml noise --corner CORNER`` at
each corner, 2026-12-23, on the extracted core. The bench has no row, so the
sign-off run does not run it.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Output noise density at 1 kHz (nV/√Hz)
     - 253
     - 246
     - 241
   * - Output noise density at 20 kHz (nV/√Hz)
     - 96.4
     - 91.8
     - 95.3
   * - Output noise, 10 Hz to 200 kHz (µVrms)
     - 49.7
     - 47.2
     - 47.7

Flicker noise dominates at 1 kHz. The dynamic range, taken as the rms value of
the sine at the linear input range of section 9 over the noise from 10 Hz to
200 kHz, is about 64 dB (tt), 61 dB (ss_cold) and 67 dB (ff_hot).

The estimate rests on the poly resistors of the reference making thermal noise
in ngspice. A deck that held each of res_generic_po (w = 2 µm, l = 1219 µm),
res_high_po (w = 0.69 µm, l = 34.6 µm) and res_high_po (w = 0.69 µm,
l = 300 µm) alone, fed by a current source, was run once outside CI at
-40, 27 and 125 C at each corner. Every resistor gave 4kTR within 1 ppm of its
own operating-point resistance, so neither resistor is silent in ``.noise``
(record Thermal noise of the poly resistors).

9. Linear input range
=====================

The linear input range is the amplitude of a 20 kHz sine on vin at which THD of
vout reaches −40 dBc. It was found with the ``large`` bench, whose amplitude is
the parameter ``amp``, by ``signoff sim signoff/hopsack_biquad.toml large
--corner CORNER --at amp=...`` at four to seven amplitudes per corner on
2026-12-23, on the extracted core, and interpolated between the two amplitudes
that bracket −40 dBc (record Linear input range, section 1).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Amplitude at −40 dBc (mV peak)
     - 113
     - 74
     - 156
   * - Amplitude at −40 dBc (mVpp)
     - 226
     - 148
     - 313

The range is narrowest at ss_cold, where the 200 mVpp of section 7 lies beyond
it. At ff_hot THD rises steeply above 160 mV peak (−29.2 dBc at 200 mV peak) and the
gain of the fundamental starts to fall.

10. Output impedance
====================

The output impedance is \|vout\| for a 1 A AC current into vout with the input
source at AC zero and the 2 pF load in place. The figures come from
``signoff sim signoff/hopsack_biquad.toml zout --corner CORNER`` at each corner,
2026-12-23, on the extracted core. The bench has no row, so the sign-off run
does not run it.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Frequency
     - tt (kΩ)
     - ss_cold (kΩ)
     - ff_hot (kΩ)
   * - 1 kHz
     - 0.47
     - 0.62
     - 0.34
   * - 20 kHz
     - 8.02
     - 11.3
     - 4.94
   * - 200 kHz
     - 57.0
     - 61.2
     - 43.7
   * - 1 MHz
     - 16.4
     - 14.9
     - 18.1

In the pass band the loop holds vout, and the impedance rises with frequency
like an inductance. Near f0 it peaks at about 1/gm3, and above f0 it falls with
the capacitance on vout. A load other than 2 pF of capacitance moves f0 and Q.

11. Layout
==========

``ota`` and ``bias_mirror`` are drawn by a klayout.db script on the kit's
layers and checked by the sign-off command (DRC in the kit's KLayout deck and
Magic's rules, LVS with netgen, capacitance-only extraction). The three OTAs of
the filter are three instances of the one drawn ``ota``. The cells are listed
below, with the figures of ``signoff run signoff/ota.toml`` and
``signoff run signoff/bias_mirror.toml`` of 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 14 20 34 10 8 14

   * - Cell
     - Size
     - Arrangement
     - DRC
     - LVS
     - Wiring capacitance
   * - ``ota``
     - 1891 µm² (46.5 × 40.7 µm)
     - pair 2 × 4 fingers in common centroid (ABBA over BAAB), seven tail
       units in a row, interdigitated NMOS mirror, dummies with all terminals
       on one net, n-well tie and substrate guard rings
     - 0 errors
     - match
     - 199 fF
   * - ``bias_mirror``
     - 2136 µm² (52.3 × 40.9 µm)
     - five replica tail units and six replica pair fingers drawn from the
       OTA's units, sink, cascode and cascode bias, the same rings
     - 0 errors
     - match
     - 184 fF

The reference, the MIM arrays and the top level are not drawn yet. The planted
layout fault ``ota_drain_contacts`` leaves out the contact column of one drain
strip of the pair and fails LVS of ``ota``.

.. figure:: ota_layout.png
   :width: 60 %

   ``ota``, drawn layout (``make layout-png``).

.. figure:: bias_mirror_layout.png
   :width: 60 %

   ``bias_mirror``, drawn layout (``make layout-png``).

12. Behavioural model
=====================

The model (``model/hopsack_biquad.sv``) is real-number SystemVerilog that runs
in Icarus and Verilator. It advances the two nodes of the loop with a
fourth-order Runge-Kutta step of 10 ns,

   C1 · dv(n1)/dt = T1(vin − vout − Vos1) − go1 · (v(n1) − Vo1)

   C2 · dv(vout)/dt = T2(v(n1) − vcm − Vos2) + T3(vcm − vout − Vos3) − (go2 · (vout − Vo2) + go3 · (vout − Vo3))

where Tk is the large-signal output current of OTA k against its differential
input (a table of 601 points over ±0.3 V, interpolated by a cubic spline),
gok its output conductance about the output voltage Vok at which the table was
taken, Vosk its offset and C1 and C2 the node capacitances. f0 is taken from
the model's time response to a 1 mV sine at the −90° crossing, Q as
\|H(f0)\|/\|H(DC)\|, and THD over whole periods of a settled sine. Icarus and
Verilator give the same figures to 12 digits. The model's own description
(hopsack-biquad real-number model, sections 2 and 3) gives its parameter file
and how to run it.

The ``model`` bench is a command bench (``benches/model.py``) that makes the
parameters at each corner from block runs of the netlist under sign-off, so a
change of the circuit reaches the model. At each of the nine temperatures it
runs the real bias chain loaded by three OTAs, wired at their inputs as in the
filter, and records each OTA's output current against its input, its output
conductance and its offset. A second set of three OTAs is run on a pbias that
is set at each temperature so that every tail carries its 27 C current (flat
bias). The node capacitances come from an AC two-port of the transistor filter
at its f0, with gm3's own transconductance taken out of the vout admittance
(the design failure notes, section 18). The bench then runs the model on each
parameter file and compares it with the transistor filter of the same run,
whose THD comes from the deck of the ``large`` bench run at the corner.

The figures below come from ``signoff sim signoff/hopsack_biquad.toml model
--corner tt,ss_cold,ff_hot`` of 2026-12-23, with the model fed from the
extracted core.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (model)
     - tt
     - ss_cold
     - ff_hot
   * - Worst \|model f0 / transistor f0 − 1\| (%), limit 2
     - 1.30
     - 1.16
     - 1.49
   * - f0 at 27 C (kHz)
     - 199.8
     - 155.6
     - 259.5
   * - Q at 27 C
     - 0.694
     - 0.685
     - 0.705
   * - DC gain at 27 C (dB)
     - −0.038
     - −0.039
     - −0.038
   * - Output offset at 27 C, no mismatch (mV)
     - 1.01
     - 1.06
     - 0.96
   * - f0 TC_eff (ppm/C)
     - 254
     - 289
     - 299
   * - f0 TC_eff with flat bias (ppm/C)
     - 2353
     - 2289
     - 2411
   * - THD at 200 mVpp, 20 kHz (dBc), stretch limit −46
     - −42.5
     - −33.0
     - −51.7
   * - THD of the transistor filter, same run (dBc)
     - −42.7
     - −32.7
     - −51.3
   * - THD difference, model minus transistors (dB)
     - +0.23
     - −0.24
     - −0.42
   * - OTA linear range, 1 % from linear, worst OTA (mV)
     - 18.7
     - 18.4
     - 18.8

The model's f0 lies 1.10 to 1.49 % above the transistors' and its Q 2.0 to
3.0 % below, over every corner and temperature. Each OTA's transconductance lags by about 14 ns, which the model's
instantaneous tables cannot carry. The transistor DC gain at 27 C in the ``ac``
bench of the same day is −0.041 dB (tt), −0.041 dB (ss_cold) and −0.040 dB
(ff_hot). The model offset is the systematic offset of gm1 alone, because the
block runs carry no mismatch.

The compensation holds f0 within TC_eff of 254 to 299 ppm/C, while the same
OTAs on a flat bias drift by 2289 to 2411 ppm/C, about nine times as much. The
plot below gives both, in percent of the 27 C value.

.. figure:: model_f0_drift.png

   Model f0 against temperature with the PTAT bias and with flat bias, at the
   three corners, from ``signoff sim`` of the model bench (model fed from the
   extracted core).

The planted fault ``ref_resistor_short`` makes the reference's generic_po
segment 10 % short in its schematic, which stays schematic in every run. The
model's f0 at tt then reads 214.6 kHz (transistors 211.9 kHz) and fails the
project row that holds the model's f0 at tt within 194 to 206 kHz. This was
run once by hand in a patched copy of the project, and the sign-off run
repeats it in its faults check.

13. Reproducing the figures
===========================

The plots of this datasheet are made by ``doc/plots.py``, which ``make plots``
runs on a sign-off run folder (``PLOTS_RUN``, by default
``build/signoff/hopsack_biquad``) after redrawing the layout pictures. Each
plot names in its footer the run folder, the bench and the netlist source. The
committed response, f0 and drift plots were made from the ``signoff sim``
folders of the ``ac`` and ``model`` benches at the three corners
(``build/signoff/hopsack_biquad.sim.ac`` and ``.sim.model``) by
``doc/plots.py FOLDER --plot NAME``.

14. Caveats
===========

14.1 f0 spread over process
---------------------------

f0 at ff_hot reaches 267.8 kHz at -40 C on the extracted core, above the
260 kHz of the specification's f0 range, and the row is out of reach for this
architecture. The kit moves its resistors and MIM capacitors together. The
res-low corner lowers the reference resistance by 13.6 % (generic_po, 2 µm
wide), which raises the reference current and gm almost in proportion in weak
inversion, and cap-low lowers the MIM capacitance by 11 % while the 2 pF load
stays. At 27 C the corner alone raises f0 from 197.4 to 255.8 kHz (+30 %), and
the bow of gm over temperature adds about 5 %. With the nominal at its lowest
allowed value (194 kHz) the corner alone reaches about 261 kHz at 27 C, so the
row is missed even with no bow (the design failure notes, section 1).

Three attempts are recorded, each at ff_hot, and are given below.

.. list-table::
   :header-rows: 1
   :widths: 50 24 26

   * - Attempt
     - f0 max at ff_hot
     - Netlist
   * - 1, first design (four pair fingers, 25 % high_po, generic_po 0.5 µm)
     - 279.7 kHz
     - schematic
   * - 2, pair density and resistor mix, best variant
     - 274.6 kHz
     - schematic
   * - 3, generic_po 2 µm wide, cascoded reference pair, mix retuned
     - 265.9 kHz
     - schematic
   * - the same, on the extracted core, nominal recentred to 197.4 kHz
     - 267.8 kHz
     - extracted core

A system that uses the IP must allow for f0 up to 268 kHz at the res-low and
cap-low corner. At ss_cold f0 stays above 140 kHz (153.9 kHz at worst).

14.2 Tail headroom at the ss, 1.62 V, -40 C crossings
-----------------------------------------------------

Each block's shortest bench was run once outside CI at the crossings that the
specification's ranges allow, on the schematic before the core was drawn
(2026-12-23, record Corner crossings, section 1). At ss, 1.62 V and -40 C the tail
VSD of the OTAs with the input at its 0.5 V peak is 37.7 mV with typical
passives and 33.2 mV with res and cap low, below the project's 40 mV row,
which the ss_cold corner (res and cap high) meets with 42.2 mV. The filter
still works there: the gain at 200 mVpp is within 0.02 dB of unity, and THD is
−36.7 and −40.7 dBc. This crossing stays listed as open. The same crossing with
res and cap low also reaches 264.8 kHz, by the mechanism of section 14.1.

14.3 Untempered high_po head in the kit's model
-----------------------------------------------

In the kit's ngspice model, the head of res_high_po carries no temperature
coefficient, while its body has about +514 ppm/K. Leaning on the heads would
hide real drift, so the reference uses one long high_po segment whose head is
about 0.9 % of the resistance. The ``ac_heads`` bench gives the head the body's
coefficient, the likely behaviour of real silicon, and its project row holds
TC_eff of f0 under 400 ppm/C. The figures below are from the sign-off run of
2026-12-23 on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - TC_eff of f0 (ppm/C)
     - tt
     - ss_cold
     - ff_hot
   * - kit's model, ``ac`` bench
     - 250
     - 286
     - 295
   * - head drifting like the body, ``ac_heads`` bench
     - 253
     - 283
     - 297

The two differ by at most 3 ppm/C, so the missing coefficient of the head
moves the drift little in this design. A design with more or shorter high_po
segments would depend on it far more.

14.4 Stop-band floor
--------------------

The attenuation stops growing at about 40 dB above 3 MHz. A run of the ``ac``
deck at tt on the extracted core with every tail switched off (pbias shorted
to vdd) still passes vin to vout at a flat −46.3 dB from 1 to 9 MHz, so a
capacitive path through the OTAs' input devices couples the two pins (record
Stop-band floor). The floor does not move with the bench's source and vcm
resistors. A system that needs more than 40 dB of alias rejection above 2 MHz
must add a pole of its own ahead of the ADC.
