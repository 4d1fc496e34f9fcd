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
without a trim. Two curvature branches in the reference bend its current
toward both ends of the range, which takes out the bow that a straight PTAT
current leaves in gm.

1.1 Block diagram
-----------------

The filter is a two-integrator loop of three identical OTAs and two grounded
MIM capacitors, fed through an RC pole. gm2 and gm3 take the filtered input
(vinf) as their reference, so at DC every pair sits balanced at any input level
and gm2 and gm3 see only the loop's error.

::

     input_pole             gm1                    gm2
   vin ──19 kΩ──┬── vinf    vinf ──►(+)──┐         n1 ───►(+)──┐
                │           vout ──►(−)──┴──► n1   vinf ──►(−)──┴──► vout
                │                             │                      │  ◄──(out)── gm3: (+) vinf, (−) vout
              7 pF                          C1 20 pF               C2 8 pF + 2 pF load
                │
               vss

   ptat_ref (curvature branches) ══ nbias ══► bias_mirror (replica gate on vcm) ══ pbias ══► tails of gm1, gm2 and gm3
   well_bias (four, level on vinf) ══► n-well of each OTA pair and of the replica pair
   well_charge ══ charge, run ══► every well_bias, at start-up

The connections of the three OTAs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 50

   * - OTA
     - + input
     - − input
     - Output
   * - gm1
     - vinf
     - vout
     - n1, with C1 to vss
   * - gm2
     - n1
     - vinf
     - vout, with C2 and the load to vss
   * - gm3
     - vinf
     - vout
     - vout (damping)

C1 is 20 and C2 is 8 units of 1 pF MIM. With C2' = C2 + Cload + Cpar,
gm1 = gm2 = gm3 = gm and P(s) the input pole, the transfer function is

   H(s) = P(s)·gm1·gm2 / (C1·C2'·s² + gm3·C1·s + gm1·gm2).

The vin terms of gm2 and gm3 cancel when the two match. f0 and Q are the
natural frequency and the quality factor of the complex pole pair, the roots
of the quadratic, so f0 = gm/(2π·√(C1·C2')) and Q = √(C2'/C1). The pair gates,
drains and wiring on vout add about 0.4 pF, so C2' is about 10.4 pF and
√(C2'/C1) is 0.72. The gate coupling of vinf to vout and n1 and the OTAs' lag
raise Q a little further (section 12). At DC gm1 integrates until vout equals
vin, so the DC gain is 1 − 1/A1 and the output offset is that of gm1 alone.

Every bench that reads f0 and Q fits a rational function to the AC response
of vout against the source from 100 Hz to 2 MHz, to within 2·10⁻⁴ of the
response, and takes the complex pole pair of lowest frequency
(``benches/pole_pair.py``). The fit also holds the input pole and the poles
and zeros of the OTAs' internal nodes, so the pair is read apart from them.

The pole (``input_pole``) is a res_high_po of 0.69 × 40 µm (about 19 kΩ) and
seven 1 pF MIM units. In the fit of the ``ac`` bench at 27 C it lies at
1.03 MHz (tt), 0.83 MHz (ss_cold) and 1.32 MHz (ff_hot), so at 200 kHz it
takes 0.16 dB and 11° at tt, and the filter is second order in its pass band.
It sits ahead of all three input connections, which must stay on the one node
vinf. It keeps two things out of the pairs: the capacitive path from the input
through each pair's common-source node into vout, and interferers above the
pass band, which the pairs rectify (section 2.2). The driver's source
resistance adds to the pole's resistor and moves only the pole. The resistor
is kept low because the pair gates on vinf couple it to vout and n1, so a
larger resistor raises Q and ties the pole into the loop.

1.2 Blocks
----------

The blocks are listed below. Each is one hand-written SPICE subcircuit in
``spice/``.

.. list-table::
   :header-rows: 1
   :widths: 14 22 44 20

   * - Block
     - Ports
     - Content
     - View in the filter benches
   * - ``hopsack_biquad``
     - vdd vss vin vcm vout
     - top level, C1 (20 units) and C2 (8 units) as 1 pF MIM arrays
       (22.21 × 22.21 µm) with the bottom plate on vss
     - schematic, estimated wire loads
   * - ``input_pole``
     - vss in out
     - res_high_po 0.69/40 µm and seven 1 pF MIM units
     - schematic, estimated wire loads
   * - ``ptat_ref``
     - vdd vss nbias
     - weak-inversion NMOS pair 1:8 (units of 35/5.6) with cascodes, series
       res_high_po and res_generic_po (3 % and 97 % of R), cascoded PMOS
       mirror (four 28/14 units a branch, output copy four 25.7/14), output
       diode of two 4/20 in series, switched start-up, hot and cold
       curvature branches
     - schematic, estimated wire loads
   * - ``bias_mirror``
     - vdd vss vcm nbias pbias well
     - two stacks of 4/20 over 4/20 under a 64/1.5 cascode, sinking twice the
       reference current from a tail replica of ten 42/3 units, held at the
       tails' common-source voltage by a replica pair device (twelve fingers
       of 8.2/1.4, gate on vcm)
     - extracted layout, capacitance only
   * - ``ota``
     - vdd vss inp inn out pbias well
     - PMOS pair of four fingers a side of 8.2/1.4 with its n-well on the
       well port, NMOS mirror load of 6/9, PMOS tail of seven units of 42/3
       in weak inversion
     - extracted layout, capacitance only
   * - ``well_bias``
     - vdd vss pbias level well charge run
     - sink of about 0.4 nA copied from pbias, clamp device (20/2, gate on
       level) and bleed into the well, and a switch from the well to charge
       that is on until run rises
     - schematic, estimated wire loads
   * - ``well_charge``
     - vdd vss pbias nbias level charge run
     - two timers on pbias, sixteen copies of the clamp fed with about sixteen
       sinks' worth, and a follower that drives charge at their level until
       run rises
     - schematic, estimated wire loads

The filter holds four ``well_bias`` instances, one for each OTA's pair and one
for the replica pair, all with level on vinf, and one ``well_charge``. The
bias chain was sized for f0's spread under mismatch (section 4): the nbias
diode and the sink run in strong inversion as long stacks, and the tail and
replica units are large for their current. The output copy of the reference
is 0.918 of a core unit, so the tails carry about 8 % less than the core and
the pairs sit at the density that holds the pole pair's f0 flat.

1.3 Ports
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
     - ground, also the bottom plate of every MIM capacitor
   * - vin
     - input
     - signal input at a 0.4 V common mode, into the 19 kΩ of the input pole,
       from a driver of 0 to 1 kΩ source resistance
   * - vcm
     - input
     - 0.4 V reference from the host, gate of the bias mirror's replica pair
       device only
   * - vout
     - output
     - filtered output at the input's DC level, for the ADC's 2 pF with up to
       50 fF of routing (2.00 to 2.05 pF)

The load is part of C2', and the driver's source resistance is part of the
input pole. Over the source range of 0 to 1 kΩ and the load range of 2.00 to
2.05 pF, f0 moves by 0.23 to 0.29 % (section 2.4), and f0 and Q are held at
both ends by rows. vcm sets only the common-source voltage that the replica
copies into the tails, and it does not reach gm2 and gm3.

1.4 Well bias
-------------

With the pair's gates at 0.5 V, the input's peak and a legal quasi-static
level, and vdd at 1.62 V, a pair at its design density leaves its
weak-inversion tail too little VSD when cold. Each pair's n-well is therefore
forward-biased below its common source by a bias that falls with temperature.

A sink of about 0.4 nA, copied from pbias, reaches the well through a clamp
device whose gate is on the input level. When hot, the pair's source junction
takes the sink and sets its own forward voltage (5.9 mV at tt and 6.2 mV at
ff_hot, 125 C, ``levels`` bench). When cold, the clamp limits, and the well
sits about 0.23 V below the common source, which follows neither vdd nor the
input level. The junction current is at most the sink, under 0.04 % of the
tail against the 0.1 % allowed for it (record Well forward bias of the input
pairs, section 2, schematic). The replica pair takes the same bias, so pbias
tracks the tails.

The wells are charged only by sub-nanoamp currents, so after a cold power-up
they would take about 2 ms to settle. ``well_charge`` holds every well at a
copy of the clamp's level from the moment the bias chain runs: sixteen copies
of the clamp, fed with about sixteen sinks' worth, give that level, and a
push-pull follower drives it onto the charge bus, which each ``well_bias``
connects to its well until run rises. A timer on pbias releases the wells once
the filter's own operating point has settled, and everything in the block is
then off and parked (section 5). Section 2.3 gives the tail current with the
input held at 0.5 V, and section 14.3 the effects that the kit's model leaves
out.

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

Unless a table says otherwise, every figure of this section comes from the
sign-off run ``signoff run signoff/hopsack_biquad.toml`` of 2026-12-24, on the
extracted core: ``ota`` and ``bias_mirror`` are simulated from their extracted
layouts (capacitance only), and ``ptat_ref``, ``well_bias``, ``well_charge``,
``input_pole``, the MIM capacitors and the top-level wiring from the
schematic. The sign-off command labels such runs "schematic" because some
blocks stay schematic. A range gives the worst value over the three corners
and the nine temperatures of each. The benches drive vin from a 1 kΩ source
and vcm through 5 kΩ, with 2 pF on vout, and the ``drive`` bench adds a stiff
source with 2.00 pF and a 1 kΩ source with 2.05 pF.

The run was made by ``.ci/run`` on a clean clone and ended ``SIGNOFF OPEN``.
Every row of the specification is met, the two stretch rows included. Of the
project's own rows, ``f0_sigma`` is not met and is listed in
``signoff/pending`` (section 4). Both planted faults of the filter were
caught.

The rows of the specification are given in the table below. f0, Q and TC_eff
are those of the complex pole pair (section 1.1). The model rows come from the
``model`` bench of the same run (section 12).

.. list-table::
   :header-rows: 1
   :widths: 34 20 26 20

   * - Figure
     - Limit
     - Result (extracted core)
     - Status
   * - f0 at tt, 27 C
     - 194 to 206 kHz
     - 195.69 kHz (nominal part, ±3σ 191.3 to 200.1 kHz)
     - met on the nominal part (section 14.1)
   * - Q at tt, 27 C
     - 0.672 to 0.742
     - 0.730
     - met
   * - f0 over corners and temperature
     - 140 to 260 kHz
     - 150.56 to 256.33 kHz (nominal part, +3σ 262.0 kHz at ff_hot)
     - met on the nominal part (section 14.1)
   * - Q over corners and temperature
     - 0.64 to 0.78
     - 0.717 to 0.746
     - met
   * - f0 TC_eff, every corner
     - ≤ 400 ppm/C
     - 61.1 (tt), 87.8 (ss_cold), 54.9 (ff_hot)
     - met
   * - f0 TC_eff at tt (stretch)
     - ≤ 100 ppm/C
     - 61.1 ppm/C
     - met
   * - DC gain
     - 0 ± 0.5 dB
     - −0.037 to −0.046 dB
     - met
   * - Q σ/mean, 30 mismatch samples at tt
     - ≤ 3 %
     - 0.63 %
     - met
   * - Output offset, \|mean\| + 3σ
     - ≤ 15 mV
     - 3.84 mV
     - met
   * - Bias settling 20 µs after a 10 µs ramp
     - ≤ 1 %
     - 0.150 % worst (tt)
     - met
   * - Step overshoot
     - ≤ 10 %
     - 5.65 % worst (ff_hot)
     - met
   * - Supply current at tt, 1.8 V, 27 C
     - ≤ 40 µA
     - 14.28 µA
     - met
   * - Model f0 against transistors (model)
     - ≤ 2 %
     - 0.036 % worst (ff_hot)
     - met
   * - Model THD at 200 mVpp, f0/10 (model, stretch)
     - ≤ −46 dBc
     - −71.7 (tt), −62.1 (ss_cold), −66.5 (ff_hot)
     - met

The project's own rows follow, from the same run. The rows of ota alone and
bias_mirror alone come from the drawn cells' own sign-off runs of the same
``.ci/run`` (``signoff run signoff/ota.toml`` and ``signoff run
signoff/bias_mirror.toml``), also on the extracted layouts. The model row is
that of section 12.

.. list-table::
   :header-rows: 1
   :widths: 40 18 22 20

   * - Figure
     - Limit
     - Result
     - Worst at
   * - f0 σ/mean at 27 C, 30 mismatch samples at tt
     - ≤ 0.7 %
     - 0.755 %, not met
     - tt
   * - f0 at both driver and load ends, -40, 27 and 125 C
     - 140 to 260 kHz
     - 150.22 to 256.35 kHz
     - ff_hot, stiff driver, -40 C
   * - Q at both driver and load ends
     - 0.64 to 0.78
     - 0.717 to 0.748
     -
   * - f0 at tt, 27 C, at both driver and load ends
     - 194 to 206 kHz
     - 195.21 to 195.71 kHz
     - 1 kΩ with 2.05 pF
   * - f0 30 µs after the supply ramp starts, against settled
     - ±1 %
     - −0.57 to −0.05 %
     - ss_cold
   * - Pre-charge current once released
     - ≤ 1 nA
     - 0.195 nA
     - ff_hot
   * - Tail VSD with the input at its 0.5 V peak
     - ≥ 40 mV
     - 94.8 mV
     - ss_cold
   * - f0 change with vin held at 0.3 and 0.5 V, -40, 27 and 125 C
     - ≤ 2 %
     - 1.57 %
     - ss_cold, -40 C
   * - Q with vin held at 0.3, 0.4 and 0.5 V, -40, 27 and 125 C
     - 0.64 to 0.78
     - 0.716 to 0.747
     -
   * - Tail current change with vin held at 0.5 V, -40, 27 and 125 C
     - ≤ 2 %
     - 1.77 %
     - ss_cold
   * - Overshoot of a 10 mV step from a 0.3 V and a 0.5 V base
     - ≤ 10 %
     - 5.67 %
     - ff_hot
   * - Start-up branch current after release
     - ≤ 1.5 nA
     - 0.0046 nA
     - ff_hot
   * - Settled supply current, every corner
     - ≥ 6 µA
     - 10.11 µA
     - ss_cold
   * - f0 TC_eff under mismatch, \|mean\| + 3σ
     - ≤ 400 ppm/C
     - 97.0 ppm/C
     - tt
   * - f0 TC_eff with the high_po heads drifting like the body
     - ≤ 400 ppm/C
     - 84.7 ppm/C
     - ss_cold
   * - OTA open-loop gain
     - ≥ 40 dB
     - 46.4 dB
     - ff_hot
   * - Reference coefficient at 42.5 C
     - 1950 to 2300 ppm/K
     - 2024 to 2050 ppm/K
     -
   * - Bend of the reference current about 42.5 C
     - −6.5 to −4.1 ppm/K²
     - −6.19 to −5.55 ppm/K²
     - ff_hot
   * - Reference settles in its running state
     - at every corner
     - at every corner
     -
   * - Gain of the fundamental at 200 mVpp, 20 kHz
     - 0 ± 0.5 dB
     - −0.043 dB
     - ff_hot
   * - THD at 200 mVpp, 20 kHz
     - ≤ −55 dBc
     - −59.6 dBc
     - ss_cold
   * - Largest gain from 5 to 100 MHz, -40, 27 and 125 C
     - ≤ −45 dB
     - −51.2 dB
     - ff_hot, -40 C
   * - f0 line sensitivity, 1.62 to 1.98 V
     - ≤ 2 %/V
     - 0.33 %/V
     - ff_hot
   * - Tail current kick after a 50 mV supply step
     - ≤ 15 %
     - 3.5 %
     - ff_hot
   * - OTA gain, ota alone
     - ≥ 40 dB
     - 46.4 dB
     - ff_hot
   * - Tail over reference current, bias_mirror alone
     - 1.30 to 1.45
     - 1.362 to 1.367
     -
   * - Model f0 at tt, 27 C (model)
     - 194 to 206 kHz
     - 195.64 kHz
     - tt only

The 40 mV headroom row stays, but it is the tail-current row of section 2.3
that shows whether a tail holds its current, because a tail can pass 40 mV of
VSD while losing over 10 % of its current. The bend row holds the reference's
curvature where the branches put it.

2.1 Frequency response
----------------------

The magnitude response at 27 C is shown below for the three corners, from the
``ac`` bench of the sign-off run. The table after it gives figures read off
the same response data.

.. figure:: response_27c.png

   Magnitude of vout against the source, 27 C, extracted core.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure at 27 C
     - tt
     - ss_cold
     - ff_hot
   * - -3 dB frequency (kHz)
     - 194.9
     - 148.0
     - 257.1
   * - Gain at 100 kHz (dB)
     - −0.23
     - −0.80
     - −0.02
   * - Gain at 400 kHz (dB)
     - −13.8
     - −18.9
     - −9.0
   * - Gain at 1 MHz (dB)
     - −35.8
     - −44.6
     - −28.6

A notch lies at 1.3 MHz (ss_cold) to 2.0 MHz (ff_hot), where the capacitive
path from the input into vout cancels the loop's response. Above it the
response rises to −52.3 (ss_cold) to −49.3 dB (ff_hot) near 2 to 3 MHz and
then falls. From 5 to 100 MHz it stays below −51.2 dB (section 2.2).

2.2 Stop band and interferer
----------------------------

The ``stopband`` bench sweeps vin from 1 kHz to 100 MHz at -40, 27 and 125 C
and reports the largest \|H\| from 5 to 100 MHz. Its figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Largest \|H\|, 5 to 100 MHz (dB)
     - tt
     - ss_cold
     - ff_hot
   * - -40 C
     - −55.0
     - −59.8
     - −51.2
   * - 27 C
     - −55.9
     - −60.0
     - −52.1
   * - 125 C
     - −55.3
     - −58.9
     - −52.0

Before the input pole was added, the response of the third revision levelled
off at about −33 dB above 3 MHz (record Stop band and interferer, section 2),
through a capacitive path from each pair's gates through its common-source
node into vout. The pole near 1 MHz holds that floor under the −45 dB of the
row.

The ``interferer`` bench applies 200 mVpp at 1 MHz and then at 10 MHz about
0.4 V on vin and reports ``interferer_dc_mv``, the shift of vout's average from
20 to 30 µs against its value at rest. The shift comes from the pairs
rectifying what reaches their gates. The figure has no row. The sign-off run
leaves out benches without a row, so ``.ci/run`` prints it at every corner with
``signoff sim``. The figures below come from that run of the same ``.ci/run``.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - interferer_dc_mv (mV)
     - tt
     - ss_cold
     - ff_hot
   * - 200 mVpp at 1 MHz
     - −0.318
     - −0.503
     - −0.397
   * - 200 mVpp at 10 MHz
     - −0.092
     - −0.108
     - −0.057

2.3 Input level
---------------

gm2 and gm3 take vinf as their reference, so a quasi-static input away from
0.4 V leaves every pair balanced. The ``levels`` bench holds vin at 0.3, 0.4 and
0.5 V at -40, 27 and 125 C and reads f0, Q and the tail current of each OTA
(through sense replicas of the tails). It also applies a 10 mV step from a
0.3 V and from a 0.5 V base. Its figures are given below. The f0 values at
27 C were read from the bench's response files with ``benches/pole_pair.py``.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - f0 at 27 C, vin at 0.3 / 0.4 / 0.5 V (kHz)
     - 195.5 / 195.7 / 195.6
     - 150.6 / 150.6 / 150.2
     - 253.6 / 254.0 / 254.1
   * - Worst f0 change against 0.4 V (%)
     - 0.28
     - 1.57
     - 0.37
   * - Q over the levels and temperatures
     - 0.728 to 0.732
     - 0.716 to 0.719
     - 0.743 to 0.747
   * - Worst tail current change at 0.5 V (%)
     - 0.27
     - 1.77
     - 0.17
   * - Step overshoot from 0.3 / 0.5 V (%)
     - 4.97 / 5.02
     - 4.56 / 4.60
     - 5.54 / 5.67
   * - Tail VSD at the 0.5 V peak, ``headroom`` bench (mV)
     - 401.1
     - 94.8
     - 686.9

The worst changes are at ss_cold and -40 C, where a tail carries 1.77 % less
at 0.5 V than at 0.4 V and f0 reads 149.7 kHz against 152.0 kHz. The step
overshoot follows from Q, since a second-order step with Q = 0.73 overshoots
about 5 %.

2.4 Driver and load
-------------------

The ``drive`` bench runs the f0 sweep at -40, 27 and 125 C at the two ends of
the driver and load window: a stiff source (1 mΩ, since ngspice refuses a
resistor of zero) with 2.00 pF, and a 1 kΩ source with 2.05 pF. Its figures
are given below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - f0 at -40 / 27 / 125 C (kHz)
     - tt
     - ss_cold
     - ff_hot
   * - stiff source, 2.00 pF
     - 197.68 / 195.71 / 196.98
     - 152.05 / 150.57 / 152.75
     - 256.35 / 254.04 / 254.10
   * - 1 kΩ source, 2.05 pF
     - 197.18 / 195.21 / 196.47
     - 151.70 / 150.22 / 152.40
     - 255.62 / 253.33 / 253.37
   * - Q over the three temperatures, both ends
     - 0.729 to 0.733
     - 0.717 to 0.720
     - 0.745 to 0.748

The two ends part by 0.26 % (tt), 0.23 % (ss_cold) and 0.29 % (ff_hot) at
27 C. The 50 fF of load is about 0.5 % of C2', which accounts for about
0.24 % of f0, and the source moves only the input pole. More load lowers f0
further and must be counted against the nominal window.

3. Temperature behaviour
========================

f0 over temperature is given below for each corner (kHz, extracted core,
sign-off run of 2026-12-24). TC_eff is (max − min)/(f0 at 27 C × 165 C).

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
     - 197.7
     - 197.2
     - 196.2
     - 195.7
     - 196.3
     - 196.9
     - 197.2
     - 197.1
     - 197.0
     - 61.1
   * - ss_cold
     - 152.0
     - 151.5
     - 150.7
     - 150.6
     - 151.2
     - 151.9
     - 152.4
     - 152.6
     - 152.7
     - 87.8
   * - ff_hot
     - 256.3
     - 256.1
     - 254.9
     - 254.0
     - 254.6
     - 255.1
     - 255.1
     - 254.6
     - 254.1
     - 54.9

.. figure:: f0_temperature.png

   f0 of the pole pair against temperature, extracted core, from the ``ac``
   bench of the same sign-off run.

Under a tail current that is linear in temperature, gm of the pair sags in
mid-range, so f0(T) is a U. The tail current that holds gm flat is concave in
temperature, while the PTAT reference over poly resistors is nearly straight.
Two branches in ``ptat_ref`` therefore sink from nbias a current that grows
toward each end of the range. In each, a diode stack fed from a copy of the
reference current drives stacked nfets in weak inversion, so only part of the
threshold's drift sets the slope. Neither feeds back into the reference's
core, so the start-up is unchanged. The resistor is almost all generic_po
(3 % high_po), whose larger coefficient sets the reference's coefficient that
the pairs of 8.2/1.4 need. What is left of the U puts f0 at -40 C 1.01 % (tt),
0.99 % (ss_cold) and 0.91 % (ff_hot) above its value at 27 C. The attempts on
the stretch row are recorded under ``runs/f0_tc_typical``.

The correction follows neither the passive corner nor the skew of pfet
against nfet. The passive crossings read 199.5 and 200.4 ppm/C, the fs crossing
279.8 ppm/C, and the sf crossing 440.0 ppm/C, above the 400 ppm/C of the
specification (section 14.2). Q stays within 0.730 to 0.731 (tt), 0.717 to
0.718 (ss_cold) and 0.745 to 0.746 (ff_hot) over temperature.

The supporting block figures are given below (same run). The OTA figures are
those of the ``ota`` bench on the extracted OTA.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Reference current at 27 C (µA)
     - 1.506
     - 1.285
     - 1.752
   * - Reference coefficient at 42.5 C (ppm/K)
     - 2036
     - 2024
     - 2050
   * - Bend of the reference current at 42.5 C (ppm/K²)
     - −5.86
     - −5.55
     - −6.19
   * - OTA tail current at 27 C (µA)
     - 2.06
     - 1.75
     - 2.39
   * - OTA gm over temperature (µS)
     - 17.44 to 17.61
     - 14.92 to 15.12
     - 20.23 to 20.42
   * - OTA open-loop gain over temperature (dB)
     - 46.5 to 47.6
     - 46.5 to 47.3
     - 46.4 to 47.8

4. Mismatch
===========

When gm2 and gm3 differ by ε, the vin terms no longer cancel, and the
numerator of H(s) becomes P(s)·(gm1·gm2 + (gm3 − gm2)·C1·s). The extra term is
about ε/Q of the response at f0, so the vin reference doubles Q's sensitivity
to gm3. The pole pair itself does not move with that term.

f0's spread comes from the bias chain, which is common to all three OTAs. A
run with one group's mismatch at a time ranked the terms on the schematic of
this design before its output copy was narrowed, with 30 seeds at tt (record
Mismatch at the extreme corners, section 5.2). The reference gave 0.60 % of
f0, most of it from its PMOS mirror (0.52 %) and its pair (0.37 %), the three
OTAs 0.34 % and ``bias_mirror`` 0.27 %.

The mismatch rows run 30 fixed-seed samples of the ``match`` bench at tt
(sign-off run of 2026-12-24, extracted core), each read on its pole pair.
f0 σ/mean at 27 C is 0.755 %, against the 0.7 % of the project's ``f0_sigma``
row, which is therefore not met. Q σ/mean is 0.63 %, the output offset's
\|mean\| + 3σ 3.84 mV, and TC_eff's \|mean\| + 3σ 97.0 ppm/C. The same 30
seeds were run once outside CI at the three corners with ``signoff sim
signoff/hopsack_biquad.toml match --corner tt,ss_cold,ff_hot -j 3`` on
2026-12-24, on the extracted core (record Mismatch at the extreme corners,
section 5.1). Its tt figures equal those of the sign-off run. The results are
given below.

.. list-table::
   :header-rows: 1
   :widths: 16 18 20 16 30

   * - Corner
     - f0 σ/mean (%)
     - Offset \|mean\| + 3σ (mV)
     - Q σ/mean (%)
     - TC_eff \|mean\| + 3σ (ppm/C)
   * - tt
     - 0.755
     - 3.84
     - 0.63
     - 97.0
   * - ss_cold
     - 0.778
     - 4.00
     - 0.64
     - 131.6
   * - ff_hot
     - 0.735
     - 3.68
     - 0.62
     - 110.9

f0 with its ±3σ spread is given below, from the nominal figures of section 3
and the σ of each corner, together with the range of the 30 samples.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - f0 (kHz)
     - tt
     - ss_cold
     - ff_hot
   * - ± 3σ at 27 C
     - 191.3 to 200.1
     - 147.0 to 154.1
     - 248.4 to 259.6
   * - ± 3σ over -40 to 125 C
     - 191.3 to 202.1
     - 147.0 to 156.3
     - 248.4 to 262.0
   * - the 30 samples at 27 C
     - 191.9 to 198.8
     - 147.6 to 153.0
     - 249.1 to 258.0

Neither window holds at ±3σ. A −3σ part at tt sits 1.4 % below the 194 kHz
of the nominal window, 1.6 % below (190.8 kHz) at the 1 kΩ, 2.05 pF end, and a +3σ part at ff_hot and -40 C reaches 262.0 kHz,
above the 260 kHz of the f0 range. Of the 30 samples, one at tt reads
191.9 kHz at 27 C, and the highest at ff_hot reads 262.06 kHz over
temperature.

Three attempts to bring f0 σ/mean under 0.7 % each enlarged the reference's
PMOS mirror or pair, and each broke the reference's start-up or its running
state at ss_cold (record Mismatch at the extreme corners, section 5.2). The
row stays unmet with 0.755 % until the reference's start-up can carry a
larger mirror.

5. Start-up
===========

The ``startup`` bench ramps vdd from 0 in 10 µs and compares each bias current
30 µs after the ramp starts with the settled operating point, solved from
nodesets in the running state, and the current at 200 µs with that operating
point. The ``settle`` bench applies a 10 mV step on vin 30 µs after the ramp
starts and the same step from the settled operating point, and compares the
times at which vout crosses half of each step. Because the filter still
drifts from its power-up by up to 1.5 mV at 30 µs at ss_cold, the bench
subtracts the same power-up without the step before it reads the crossing.
The figures are from the sign-off run of 2026-12-24 on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Worst bias error at 30 µs (%)
     - 0.150
     - 0.076
     - 0.032
   * - f0 at 30 µs against settled (%)
     - −0.35
     - −0.57
     - −0.05
   * - Power-up drift of vout at the step, subtracted (mV)
     - 0.001
     - −1.498
     - 0.043
   * - gm1's well forward bias at 30 µs / settled (mV)
     - 257.3 / 231.3
     - 259.9 / 230.3
     - 16.9 / 6.2
   * - Start-up branch current at 200 µs (nA)
     - 2.6 × 10⁻⁵
     - 4.9 × 10⁻⁸
     - 0.0046
   * - Pre-charge current at 170 to 190 µs (nA)
     - 0.059
     - 0.017
     - 0.195
   * - Reference current at 200 µs, corner temperature (µA)
     - 1.506
     - 1.050
     - 2.055

The switched start-up injects current until the reference passes about a
third of its final value and then releases. The planted fault ``no_startup``,
which wires the injector off, fails the settling row at every corner, and the
sign-off run caught it.

6. Supply
=========

The supply figures are given below (sign-off run of 2026-12-24, extracted
core). The supply current is the average of the last 20 µs of the start-up
transient. The line sensitivity is the change of f0 between 1.62 and 1.98 V
against f0 at the corner's own supply, taken at the corner's own temperature
(27 C at tt, -40 C at ss_cold and 125 C at ff_hot). The kick is the worst tail
current excursion after a 50 mV supply step with a 100 ns edge.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Supply current (µA)
     - 14.28
     - 10.11
     - 19.61
   * - f0 line sensitivity (%/V)
     - 0.28
     - 0.18
     - 0.33
   * - Tail current kick (%)
     - 1.1
     - 1.8
     - 3.5

7. Distortion
=============

The ``large`` bench drives a 200 mVpp sine at 20 kHz through the 1 kΩ source
and reads THD of vout (harmonics 2 to 9) and the gain of the fundamental over
the last of six periods with ngspice ``fourier``. The figures are from the
sign-off run of 2026-12-24 on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - THD at 200 mVpp, 20 kHz (dBc)
     - −69.3
     - −59.6
     - −64.1
   * - Gain of the fundamental (dB)
     - −0.039
     - −0.041
     - −0.043

Each pair sees only the loop's error, so what is left of the distortion comes
from the pairs' common level, the load mirrors' output currents, and the
nonlinear gate capacitance on vinf behind the pole's resistor. The model
carries the specification's THD stretch row at f0/10 (section 12).

8. Noise
========

The output noise is an estimate from ngspice ``.noise`` about the operating
point, with the kit's device noise models. It is referred to vout, with the
input source as the noise input, and includes the thermal noise of the bench's
1 kΩ source resistor (4.1 nV/√Hz at 27 C) and 5 kΩ vcm resistor. The figures
come from ``signoff sim signoff/hopsack_biquad.toml noise --corner tt`` of
2026-12-24 on the extracted core. The bench has no row, so the sign-off run
does not run it, and it was not run at ss_cold or ff_hot for this revision.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - tt
   * - Output noise density at 1 kHz (nV/√Hz)
     - 201
   * - Output noise density at 20 kHz (nV/√Hz)
     - 88
   * - Output noise, 10 Hz to 200 kHz (µVrms)
     - 48.3

Flicker noise dominates at 1 kHz. The pole's resistor (about 19 kΩ) adds about
18 nV/√Hz at the input, which the filter passes in its pass band. A 200 mVpp
sine (70.7 mVrms) over 48.3 µVrms gives about 63 dB of dynamic range at tt.

The estimate rests on the poly resistors making thermal noise in ngspice. A
deck that held each of res_generic_po (w = 2 µm), res_high_po (w = 0.69 µm,
short) and res_high_po (w = 0.69 µm, l = 300 µm) alone, fed by a current
source, was run once outside CI at -40, 27 and 125 C at each corner. Every
resistor gave 4kTR within 1 ppm of its own operating-point resistance, so
neither resistor is silent in ``.noise`` (record Thermal noise of the poly
resistors). The pole's res_high_po is of the same kind.

9. Linear input range
=====================

The linear input range was taken as the amplitude of a 20 kHz sine on vin at
which THD of vout reaches −40 dBc (record Linear input range, section 1). That
record was made on the vcm-referenced filter, where gm2 and gm3 carried the
signal's level, and it does not describe this revision. It was not run again.
With THD at 200 mVpp between −59.6 and −69.3 dBc at every corner (section 7),
the −40 dBc point lies above 200 mVpp, but its value is not known.

10. Output impedance
====================

The output impedance is \|vout\| for a 1 A AC current into vout with the input
source at AC zero and the 2 pF load in place. The figures come from
``signoff sim signoff/hopsack_biquad.toml zout --corner tt`` of 2026-12-24 on
the extracted core. The bench has no row, so the sign-off run does not run it,
and it was not run at ss_cold or ff_hot for this revision.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Frequency
     - tt (kΩ)
   * - 1 kHz
     - 0.48
   * - 20 kHz
     - 8.30
   * - 200 kHz
     - 59.2
   * - 1 MHz
     - 15.9

In the pass band the loop holds vout, and the impedance rises with frequency
like an inductance. Near f0 it peaks at about 1/gm3, and above f0 it falls with
the capacitance on vout. A load other than 2 pF of capacitance moves f0 and Q.

11. Layout
==========

``ota`` and ``bias_mirror`` are drawn by a klayout.db script on the kit's
layers (``layout/kit.py`` for the layers and shared primitives,
``layout/ota.py`` and ``layout/bias_mirror.py`` for the cells, ``layout/draw.py``
as the command line) and checked by the sign-off command (DRC in the kit's
KLayout deck and Magic's rules, LVS with netgen, capacitance-only extraction).
The three OTAs of the filter are three instances of the one drawn ``ota``. The
cells are listed below, with the figures of ``signoff run signoff/ota.toml``
and ``signoff run signoff/bias_mirror.toml`` of 2026-12-24 (``.ci/run`` on a
clean clone), both of which ended ``SIGNOFF PASS``.

.. list-table::
   :header-rows: 1
   :widths: 14 20 34 10 8 14

   * - Cell
     - Size
     - Arrangement
     - DRC (KLayout, Magic)
     - LVS
     - Wiring capacitance
   * - ``ota``
     - 4628.5 µm² (77.3 × 59.9 µm)
     - pair 2 × 4 fingers of 8.2/1.4 in common centroid (ABBA over BAAB) in
       a well of its own on the well port, seven tail units of 42/3 in two
       wells of four and three units, interdigitated NMOS mirror of 6/9,
       dummies with all terminals on one net, n-well tie rings and a
       substrate guard ring
     - 0 and 0 errors
     - match, 17 devices and 7 ports
     - 396.8 fF
   * - ``bias_mirror``
     - 5677.9 µm² (90.6 × 62.7 µm)
     - ten replica tail units in two wells of five and twelve replica pair
       fingers drawn from the OTA's units, the replica pair in a well of its
       own, the cascode and two rows of sink devices, the same rings
     - 0 and 0 errors
     - match, 27 devices and 6 ports
     - 514.6 fF

The tail and replica units are split into two wells each, because a single
well of 42 µm units left the middle of the row more than 15 µm from its tap
ring. The planted layout fault ``ota_drain_contacts`` leaves out the contact
column of one drain strip of the pair and fails LVS of ``ota``, and the
``ota`` run caught it.

The reference, ``well_bias``, ``well_charge``, ``input_pole``, the MIM arrays
and the top level are not drawn yet. The MIM in all is 35 units of 1 pF
(C1 20, C2 8 and the pole 7), and the pole's resistor is a 0.69 × 40 µm
res_high_po body.

.. figure:: ota_layout.png
   :width: 60 %

   ``ota``, drawn layout (``make layout-png``).

.. figure:: bias_mirror_layout.png
   :width: 60 %

   ``bias_mirror``, drawn layout (``make layout-png``).

12. Behavioural model
=====================

The model (``model/hopsack_biquad.sv``) is real-number SystemVerilog that runs
in Icarus and Verilator. It carries the input pole (vinf) and the two nodes of
the loop as three states, advanced by a fourth-order Runge-Kutta step of
10 ns. Their capacitances form one matrix, because the pair gates couple vinf
to vout (Co) and to n1 (Cn), and each OTA's lag Lk enters it as a
transcapacitance Mk = Tk'(0)·Lk from the OTA's inputs to its output,

   (vin − v(vinf))/R = (Cf + Co + Cn)·dv(vinf)/dt − Cn·dv(n1)/dt − Co·dv(vout)/dt

   T1(v(vinf) − vout − Vos1) − O1(v(n1) − Vo1) = (C1 + Cn)·dv(n1)/dt + M1·(dv(vinf)/dt − dv(vout)/dt) − Cn·dv(vinf)/dt

   T2(v(n1) − v(vinf) − Vos2) + T3(v(vinf) − vout − Vos3) − O2(vout − Vo2) − O3(vout − Vo3) = (C2 + Co)·dv(vout)/dt − Co·dv(vinf)/dt + M2·(dv(n1)/dt − dv(vinf)/dt) + M3·(dv(vinf)/dt − dv(vout)/dt)

where Tk is the large-signal output current of OTA k against its differential
input (a table of 601 points over ±0.3 V, interpolated by a cubic spline), Ok
its output current against its own output voltage about Vok (a cubic with its
output conductance and the square and cube terms of its load mirror), Vosk its
offset, R the pole's resistor with the source, and Cf, C1 and C2 the node
capacitances to ground. f0 and Q are those of the complex pole pair of the
model linearised at its rest point, from the characteristic cubic of its
3 × 3 Jacobian, and THD is taken over whole periods of a settled sine.
Icarus and Verilator give the same figures to 12 digits. The model's own
description (hopsack-biquad real-number model, sections 1 to 5) gives its
equations, its parameter file and how to run it.

The ``model`` bench is a command bench (``benches/model.py``) that makes the
parameters at each corner from block runs of the netlist under sign-off, so a
change of the circuit reaches the model. At each of the nine temperatures it
runs the real bias chain, with its well bias, loaded by three OTAs wired at
their inputs as in the filter, and records each OTA's output current against
its input, against its output voltage, its offset and its lag. A second set of
three OTAs is run on a pbias that is set at each temperature so that every
tail carries its 27 C current (flat bias). The capacitances, the couplings and
the pole's resistor come from the nodal admittance of the transistor filter
near its f0, found with a test current into each of vinf, n1 and vout, with
gm3's own transconductance taken out of the vout admittance (design failure
notes, sections 18 and 25). The bench then runs the model on each parameter
file and compares it with the transistor filter of the same run, whose f0 is
read on its pole pair as in the ``ac`` bench and whose THD comes from the deck
of the ``large`` bench run at the corner.

The figures below come from the model bench of the sign-off run of
2026-12-24, with the model fed from the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (model)
     - tt
     - ss_cold
     - ff_hot
   * - Worst \|model f0 / transistor f0 − 1\| (%), limit 2
     - 0.029
     - 0.033
     - 0.036
   * - f0 at 27 C (kHz)
     - 195.64
     - 150.53
     - 253.94
   * - Q at 27 C
     - 0.729
     - 0.717
     - 0.744
   * - DC gain at 27 C (dB)
     - −0.038
     - −0.039
     - −0.038
   * - Output offset at 27 C, no mismatch (mV)
     - 1.00
     - 1.05
     - 0.95
   * - f0 TC_eff (ppm/C)
     - 61.1
     - 88.8
     - 55.4
   * - f0 TC_eff with flat bias (ppm/C)
     - 2295
     - 2238
     - 2342
   * - THD at 200 mVpp, 20 kHz (dBc), stretch limit −46
     - −71.7
     - −62.1
     - −66.5
   * - THD of the transistor filter, same run (dBc)
     - −69.3
     - −59.6
     - −64.1
   * - THD difference, model minus transistors (dB)
     - −2.5
     - −2.5
     - −2.4
   * - OTA linear range, 1 % from linear, worst OTA (mV)
     - 19.5
     - 19.3
     - 19.6

The model's f0 and Q lie within 0.04 % and 0.1 % of the transistors' pair.
With every lag set to zero, the model's pair read 1.9 % below the
transistors' at tt and 27 C, on the same circuit before the reference's output
copy was narrowed (model description, section 6). The model meets the THD stretch row at every corner,
but it reads about 2.5 dB lower than the transistors. Its tables are taken at
one common level and carry only the output terms, and its gate couplings are
linear, so the model's THD is a lower bound on the transistors'.

The compensation holds the model's f0 within TC_eff of 55 to 89 ppm/C, while
the same OTAs on a flat bias drift by 2238 to 2342 ppm/C, about 25 to 42 times
as much. The plot below gives both, in percent of the 27 C value.

.. figure:: model_f0_drift.png

   Model f0 against temperature with the PTAT bias and with flat bias, at the
   three corners, from the model bench of the sign-off run (model fed from the
   extracted core).

The planted fault ``ref_resistor_short`` makes the reference's generic_po
segment 15 % short in its schematic, which stays schematic in every run. The
model's f0 at tt then reads 230.4 kHz, outside the window of 194 to 206 kHz
that the project row ``model_f0_nominal`` holds, and the sign-off run's faults
check caught it.

13. Reproducing the figures
===========================

The plots of this datasheet are made by ``doc/plots.py``, which ``make plots``
runs on a sign-off run folder (``PLOTS_RUN``, by default
``build/signoff/hopsack_biquad``) after redrawing the layout pictures. Each
plot names in its footer the run folder, the bench and the netlist source. The
response, f0 and drift plots were made from the sign-off run of 2026-12-24 by
``make plots`` on the run folder of the clean clone that ``.ci/run`` used.

14. Caveats
===========

14.1 The f0 window
------------------

f0_range's ceiling over f0_nominal's floor is 260 / 194 = 1.340. In this
design f0 at ff_hot and -40 C with a stiff driver and 2.00 pF (256.35 kHz)
over f0 at tt and 27 C with a 1 kΩ driver and 2.05 pF (195.21 kHz) is 1.313,
so the nominal has about 2.0 % of window. It sits at 195.69 kHz (bench
conditions), 0.6 % above the floor at the 1 kΩ, 2.05 pF end and 1.4 % below
the ceiling at the stiff end. Of the factors, the corner of process, supply
and passives is the largest (ff_hot over tt, ×1.298 at 27 C), the bow at
ff_hot is ×1.009, and the driver and load ends ×1.003.

With the mismatch spread of section 4, neither window holds at ±3σ. A −3σ
part at tt sits 1.4 % below the nominal window, and a +3σ part at ff_hot
reaches 262.0 kHz, 0.8 % above the f0 range. Both rows are held on the nominal
part, so both are met, while the project's ``f0_sigma`` row is not.

14.2 Corner crossings
---------------------

Each block's shortest bench was run once outside CI at seven crossings, on
2026-12-24, with ``signoff sim runs/crossings/crossings.toml BENCH`` on the
extracted core (``ota`` and ``bias_mirror`` extracted, the rest schematic),
for the benches ac, drive, ref, startup, settle, levels and headroom. f0 and Q
are read on the pole pair as in the sign-off configuration. A range runs over
the swept temperatures, and the drive figures over both driver and load ends.
The results are given below (record Corner crossings, section 7).

.. list-table::
   :header-rows: 1
   :widths: 26 16 12 12 12 11 11

   * - Crossing
     - f0, ac and drive (kHz)
     - TC_eff (ppm/C)
     - f0 at 30 µs (%)
     - Tail change at 0.5 V (%)
     - f0 change at 0.3 and 0.5 V (%)
     - tc_ref (ppm/K)
   * - ss, 1.62 V, -40 C
     - 193.6 to 197.9
     - 117.8
     - −0.52
     - 2.12
     - 1.92
     - 2000
   * - ss, 1.98 V, -40 C
     - 193.8 to 198.0
     - 115.6
     - −0.21
     - 0.18
     - 0.30
     - 1999
   * - ff, 1.62 V, 125 C
     - 196.3 to 198.9
     - 64.5
     - −0.14
     - 1.22
     - 1.02
     - 2078
   * - ss, 1.62 V, -40 C, res and cap low
     - 248.1 to 257.0
     - 200.4
     - −0.56
     - 2.57
     - 2.35
     - 1976
   * - ff, 1.98 V, 125 C, res and cap high
     - 150.6 to 156.0
     - 199.5
     - −0.07
     - 0.17
     - 0.25
     - 2107
   * - sf, 1.8 V
     - 180.4 to 194.7
     - 440.0
     - −0.43
     - 0.31
     - 0.26
     - 2315
   * - fs, 1.8 V
     - 197.9 to 207.6
     - 279.8
     - −0.31
     - 0.23
     - 0.30
     - 1900

Every block starts and works at every crossing, and the bias error 30 µs after
the ramp stays at 0.18 % or less. f0 stays inside the f0 range at every
crossing and at both driver and load ends, with its highest value of
257.0 kHz at ss, 1.62 V, -40 C with res and cap low. Three crossings miss a
row, and these misses are listed in ``signoff/pending``:

- At ss, 1.62 V, -40 C the tails lose 2.12 % of their current with the input
  held at 0.5 V, and 2.57 % with res and cap low, against the 2 % of
  ``tail_hold``, and f0 moves 2.35 % there against the 2 % of ``f0_level``.
  The locked ss_cold corner pairs ss with res and cap high and reads 1.77 and
  1.57 %.
- TC_eff exceeds 400 ppm/C at the sf crossing. There the cold curvature
  branch follows the pfet against the nfet and overcorrects the cold end.
- At sf and fs the reference's coefficient (2315 and 1900 ppm/K) and bend
  (−8.76 and −3.95 ppm/K²) leave the windows of the ``tc_ref`` and
  ``ref_bend`` rows, which hold them at the locked corners.

14.3 Well bias effects outside the kit's model
----------------------------------------------

The forward-biased p+ source and the n-well of each pair form the
emitter-base junction of a vertical PNP to the substrate. The kit's MOS model
has no such device, so the simulation books the junction current as well
current, while in silicon a multiple of it (the PNP's gain) leaves the pair's
source for the substrate. At 125 C, with under 1 nA of junction current, a gain
of 10 would cost about 0.5 % of the tail. At 27 C and below the junction
carries at most about 12 pA, and the effect vanishes (record Well forward bias
of the input pairs, section 3, schematic).

The kit's model has no n-well to substrate leakage either. That leakage adds
to the sink, so a hot well that leaks more than the sink would raise the
forward bias above the figures of section 1.4. The cold clamp level rests on
the bleed into the well being far above every leakage of the well node.

The ``levels`` bench of the sign-off run prints the forward bias of gm1's pair
at 5.9 to 6.2 mV at 125 C on the extracted core, against about 45 mV in the
schematic well-current record. The extracted pair has its real diffusion and
its dummies on cs in the same n-well, so its source junctions are larger and
carry the sink at a lower voltage. That explanation comes from the record's
caveats and was not checked by a separate run.

14.4 Untempered high_po head in the kit's model
-----------------------------------------------

In the kit's ngspice model, the head of res_high_po carries no temperature
coefficient, while its body has about +514 ppm/K. Leaning on the heads would
hide real drift, so the reference's resistor is almost all generic_po, with
one short high_po segment (3 % of R). The ``ac_heads`` bench gives the head the
body's coefficient, the likely behaviour of real silicon, and its project row
holds TC_eff of f0 under 400 ppm/C. The figures below are from the sign-off run
of 2026-12-24 on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - TC_eff of f0 (ppm/C)
     - tt
     - ss_cold
     - ff_hot
   * - kit's model, ``ac`` bench
     - 61.1
     - 87.8
     - 54.9
   * - head drifting like the body, ``ac_heads`` bench
     - 63.1
     - 84.7
     - 59.3

The two differ by at most 4.4 ppm/C, so the missing coefficient of the head
moves the drift little in this design.
