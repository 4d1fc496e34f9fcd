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
   vin ──76 kΩ──┬── vinf    vinf ──►(+)──┐         n1 ───►(+)──┐
                │           vout ──►(−)──┴──► n1   vinf ──►(−)──┴──► vout
                │                             │                      │  ◄──(out)── gm3: (+) vinf, (−) vout
            3.75 pF                         C1 18.75 pF            C2 3.75 pF + 2 pF load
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

C1 is 15 and C2 is 3 units of 1.25 pF MIM (18.75 and 3.75 pF). With C2' = C2 +
Cload + Cpar, gm1 = gm2 = gm3 = gm and P(s) the input pole, the transfer
function is

   H(s) = P(s)·gm1·gm2 / (C1·C2'·s² + gm3·C1·s + gm1·gm2).

The vin terms of gm2 and gm3 cancel when the two match. f0 is read where the
phase of vout crosses −90° and Q as \|H(f0)\|/\|H(DC)\|, as the specification
defines them, so the pole's phase at f0 is part of both, and Q is set by the
ratio of C1 to C2' together with the pole's frequency. At DC gm1 integrates
until vout equals vin, so the DC gain is 1 − 1/A1 and the output offset is that
of gm1 alone.

The pole (``input_pole``) is a res_high_po of 0.69 × 160 µm (about 76 kΩ) and
three 1.25 pF MIM units (3.75 pF), near 490 kHz at tt and 27 C. It sits ahead
of all three input connections, which must stay on the one node vinf. It keeps
two things out of the pairs: the capacitive path from the input through each
pair's common-source node into vout, and interferers above the pass band,
which the pairs rectify (section 2.2). The driver's source resistance adds to
the pole's resistor, so the resistor is made large against it. The pair gates
on vinf couple it to vout (about 0.17 pF, through gm1 and gm3) and to n1
(about 0.08 pF, through gm2), which raises Q, and C1 holds one unit more than
the ratio alone would need. A larger resistor on a smaller capacitor would cut
the driver's term further, but 205 kohm on one unit let the gates' load droop
f0 by 2 % at 125 C and carried the wells' recovery after start-up into vinf
(design failure notes, section 24).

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
     - top level, C1 (15 units) and C2 (3 units) as 1.25 pF MIM arrays with
       the bottom plate on vss
     - schematic, estimated wire loads
   * - ``input_pole``
     - vss in out
     - res_high_po 0.69/160 µm and three 1.25 pF MIM units
     - schematic, estimated wire loads
   * - ``ptat_ref``
     - vdd vss nbias
     - weak-inversion NMOS pair 1:8 (units of 35/5.6) with cascodes, series
       res_high_po and res_generic_po (18 % and 82 % of R), cascoded PMOS
       mirror (four 28/14 units a branch), output diode of two 4/20 in
       series, switched start-up, hot and cold curvature branches
     - schematic, estimated wire loads
   * - ``bias_mirror``
     - vdd vss vcm nbias pbias well
     - two stacks of 4/20 over 4/20 under a 64/1.5 cascode, sinking twice the
       reference current from a tail replica of ten 42/3 units, held at the
       tails' common-source voltage by a replica pair device (twelve fingers
       of 8.2/1.06, gate on vcm)
     - extracted layout, capacitance only
   * - ``ota``
     - vdd vss inp inn out pbias well
     - PMOS pair of four fingers a side of 8.2/1.06 with its n-well on the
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
diode and the sink run in strong inversion as long stacks, the tail and
replica units have twice the former area at the same W/L, and the reference's
pair and PMOS mirror have twice their former area.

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
     - signal input at a 0.4 V common mode, into the 76 kΩ of the input pole,
       from a driver of 0 to 1 kΩ source resistance
   * - vcm
     - input
     - 0.4 V reference from the host, gate of the bias mirror's replica pair
       device only
   * - vout
     - output
     - filtered output at the input's DC level, for the ADC's 2 pF with up to
       50 fF of routing (2.00 to 2.05 pF)

The driver's source resistance and the load are part of f0. Over the source
range of 0 to 1 kohm and the load range of 2.00 to 2.05 pF, f0 moves by about
0.5 % (section 2.4), and f0 and Q are held at both ends by rows. vcm sets only
the common-source voltage that the replica copies into the tails, and it does
not reach gm2 and gm3.

1.4 Well bias
-------------

With the pair's gates at 0.5 V, the input's peak and a legal quasi-static
level, and vdd at 1.62 V, a pair at its design density leaves its
weak-inversion tail too little VSD when cold. Each pair's n-well is therefore
forward-biased below its common source by a bias that falls with temperature.

A sink of about 0.4 nA, copied from pbias, reaches the well through a clamp
device whose gate is on the input level. When hot, the pair's source junction
takes the sink and sets its own forward voltage (about 7 mV at 125 C on the
extracted core). When cold, the clamp limits, and the well sits about 0.23 V
below the common source, which follows neither vdd nor the input level. The
junction current is at most the sink, under 0.04 % of the tail against the
0.1 % allowed for it (record Well forward bias of the input pairs, section 2,
schematic). The replica pair takes the same bias, so pbias tracks the tails.

The wells are charged only by sub-nanoamp currents, so after a cold power-up
they would take about 2 ms to settle, and f0 read about 1 % low 30 µs after
the ramp. ``well_charge`` holds every well at a copy of the clamp's level from
the moment the bias chain runs: sixteen copies of the clamp, fed with about
sixteen sinks' worth, give that level, and a push-pull follower drives it onto
the charge bus, which each ``well_bias`` connects to its well until run rises.
A timer on pbias releases the wells 19.7 µs (tt), 25.5 µs (ss_cold) and
16.5 µs (ff_hot) after the supply ramp starts, which is 3 to 10 µs after the
bias is up, and everything in the block is then off and parked (section 5).
Section 2.3 gives the tail current with the input held at 0.5 V, and section
14.3 the effects that the kit's model leaves out.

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

The run was made by ``.ci/run`` on a clean clone and ended ``SIGNOFF PASS``,
with every row met, the stretch rows included, and all three planted faults
caught.

The rows of the specification are given in the table below. The model rows
come from the ``model`` bench of the same run (section 12).

.. list-table::
   :header-rows: 1
   :widths: 34 20 26 20

   * - Figure
     - Limit
     - Result (extracted core)
     - Status
   * - f0 at tt, 27 C
     - 194 to 206 kHz
     - 196.60 kHz
     - met (section 14.1)
   * - Q at tt, 27 C
     - 0.672 to 0.742
     - 0.714
     - met
   * - f0 over corners and temperature
     - 140 to 260 kHz
     - 154.27 to 254.69 kHz
     - met (section 14.1)
   * - Q over corners and temperature
     - 0.64 to 0.78
     - 0.698 to 0.737
     - met
   * - f0 TC_eff, every corner
     - ≤ 400 ppm/C
     - 32.1 (tt), 58.1 (ss_cold), 59.0 (ff_hot)
     - met
   * - f0 TC_eff at tt (stretch)
     - ≤ 100 ppm/C
     - 32.1 ppm/C
     - met
   * - DC gain
     - 0 ± 0.5 dB
     - −0.042 to −0.053 dB
     - met
   * - Q σ/mean, 30 mismatch samples at tt
     - ≤ 3 %
     - 0.95 %
     - met
   * - Output offset, \|mean\| + 3σ
     - ≤ 15 mV
     - 6.22 mV
     - met
   * - Bias settling 20 µs after a 10 µs ramp
     - ≤ 1 %
     - 0.131 % worst (tt)
     - met
   * - Step overshoot
     - ≤ 10 %
     - 0.79 % worst (ff_hot)
     - met
   * - Supply current at tt, 1.8 V, 27 C
     - ≤ 40 µA
     - 15.21 µA
     - met
   * - Model f0 against transistors (model)
     - ≤ 2 %
     - 1.51 % worst (ff_hot)
     - met
   * - Model THD at 200 mVpp, f0/10 (model, stretch)
     - ≤ −46 dBc
     - −73.0 (tt), −67.2 (ss_cold), −65.8 (ff_hot)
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
     - 0.557 %
     - tt
   * - f0 at both driver and load ends, -40, 27 and 125 C
     - 140 to 260 kHz
     - 154.11 to 255.63 kHz
     - ff_hot, stiff driver, -40 C
   * - Q at both driver and load ends
     - 0.64 to 0.78
     - 0.698 to 0.740
     -
   * - f0 at tt, 27 C, at both driver and load ends
     - 194 to 206 kHz
     - 196.21 to 197.24 kHz
     - 1 kΩ with 2.05 pF
   * - f0 30 µs after the supply ramp starts, against settled
     - ±1 %
     - −0.32 to +0.48 %
     - ff_hot
   * - Pre-charge current once released
     - ≤ 1 nA
     - 0.34 nA
     - ff_hot
   * - Tail VSD with the input at its 0.5 V peak
     - ≥ 40 mV
     - 110.3 mV
     - ss_cold
   * - f0 change with vin held at 0.3 and 0.5 V, -40, 27 and 125 C
     - ≤ 2 %
     - 0.84 %
     - ss_cold
   * - Q with vin held at 0.3, 0.4 and 0.5 V, -40, 27 and 125 C
     - 0.64 to 0.78
     - 0.698 to 0.738
     -
   * - Tail current change with vin held at 0.5 V, -40, 27 and 125 C
     - ≤ 2 %
     - 1.24 %
     - ss_cold
   * - Overshoot of a 10 mV step from a 0.3 V and a 0.5 V base
     - ≤ 10 %
     - 0.81 %
     - ff_hot
   * - Start-up branch current after release
     - ≤ 1.5 nA
     - 0.0046 nA
     - ff_hot
   * - Settled supply current, every corner
     - ≥ 6 µA
     - 10.81 µA
     - ss_cold
   * - f0 TC_eff under mismatch, \|mean\| + 3σ
     - ≤ 400 ppm/C
     - 62.5 ppm/C
     - tt
   * - f0 TC_eff with the high_po heads drifting like the body
     - ≤ 400 ppm/C
     - 63.0 ppm/C
     - ff_hot
   * - OTA open-loop gain
     - ≥ 40 dB
     - 45.3 dB
     - ff_hot
   * - Reference coefficient at 42.5 C
     - 1950 to 2300 ppm/K
     - 2118 to 2147 ppm/K
     -
   * - Bend of the reference current about 42.5 C
     - −6.5 to −4.1 ppm/K²
     - −5.17 to −4.60 ppm/K²
     - ss_cold
   * - Gain of the fundamental at 200 mVpp, 20 kHz
     - 0 ± 0.5 dB
     - −0.094 dB
     - ss_cold
   * - THD at 200 mVpp, 20 kHz
     - ≤ −55 dBc
     - −62.7 dBc
     - ff_hot
   * - Largest gain from 5 to 100 MHz, -40, 27 and 125 C
     - ≤ −45 dB
     - −57.5 dB
     - ff_hot, -40 C
   * - f0 line sensitivity, 1.62 to 1.98 V
     - ≤ 2 %/V
     - 0.23 %/V
     - tt
   * - Tail current kick after a 50 mV supply step
     - ≤ 15 %
     - 3.1 %
     - ff_hot
   * - OTA gain, ota alone
     - ≥ 40 dB
     - 45.3 dB
     - ff_hot
   * - Tail over reference current, bias_mirror alone
     - 1.30 to 1.45
     - 1.362 to 1.366
     -
   * - Model f0 at tt, 27 C (model)
     - 194 to 206 kHz
     - 199.0 kHz
     - tt only

The 40 mV headroom row stays, but it is the tail-current row of section 2.3
that shows whether a tail holds its current, because a tail can pass 40 mV of
VSD while losing over 10 % of its current. The bend row holds the reference's
curvature where the branches put it, and it reads −3.2 to −3.7 ppm/K² with
the hot branch left out and about −2.2 ppm/K² with the cold branch left out
(scratch runs of the ``ref`` bench, 2026-12-24, schematic reference).

2.1 Frequency response
----------------------

The magnitude response at 27 C is shown below for the three corners, from the
``ac`` bench of the sign-off run. From its response data, the -3 dB frequency
at 27 C is 199.4 kHz (tt), 151.9 kHz (ss_cold) and 265.6 kHz (ff_hot).

.. figure:: response_27c.png

   Magnitude of vout against the source, 27 C, extracted core.

A notch lies at about 1.8 MHz (ss_cold) to 2.6 MHz (ff_hot), where the
capacitive path from the input into vout cancels the loop's response. Above it
the response stays below −57 dB (section 2.2).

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
     - −61.2
     - −66.6
     - −57.5
   * - 27 C
     - −62.0
     - −66.4
     - −58.5
   * - 125 C
     - −61.3
     - −65.1
     - −58.3

Before the input pole and the smaller pair of the third revision the response
levelled off at about −33 dB above 3 MHz (record Stop band and interferer,
section 2). The floor came from a capacitive path through each pair's
common-source node into vout.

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
     - −0.105
     - −0.134
     - −0.157
   * - 200 mVpp at 10 MHz
     - −0.019
     - −0.023
     - −0.017

2.3 Input level
---------------

gm2 and gm3 take vinf as their reference, so a quasi-static input away from
0.4 V leaves every pair balanced. The ``levels`` bench holds vin at 0.3, 0.4 and
0.5 V at -40, 27 and 125 C and reads f0, Q and the tail current of each OTA
(through sense replicas of the tails). It also applies a 10 mV step from a
0.3 V and from a 0.5 V base. Its figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - f0 at 27 C, vin at 0.3 / 0.4 / 0.5 V (kHz)
     - 196.1 / 196.6 / 196.7
     - 154.1 / 154.4 / 154.3
     - 252.5 / 253.3 / 253.5
   * - Worst f0 change against 0.4 V (%)
     - 0.59
     - 0.84
     - 0.71
   * - Q over the levels and temperatures
     - 0.713 to 0.721
     - 0.698 to 0.707
     - 0.730 to 0.738
   * - Worst tail current change at 0.5 V (%)
     - 0.25
     - 1.24
     - 0.16
   * - Step overshoot from 0.3 / 0.5 V (%)
     - 0.38 / 0.39
     - 0.21 / 0.22
     - 0.76 / 0.81
   * - Tail VSD at the 0.5 V peak, ``headroom`` bench (mV)
     - 423
     - 110.3
     - 709

The worst tail change is at ss_cold and -40 C, where a tail carries 1.24 % less
at 0.5 V than at 0.4 V.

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
     - 198.29 / 197.24 / 197.67
     - 155.50 / 154.83 / 156.21
     - 255.63 / 254.21 / 253.15
   * - 1 kΩ source, 2.05 pF
     - 197.25 / 196.21 / 196.67
     - 154.76 / 154.11 / 155.48
     - 254.14 / 252.74 / 251.72
   * - Q over the three temperatures, both ends
     - 0.713 to 0.723
     - 0.698 to 0.708
     - 0.730 to 0.740

The two ends part by 0.52 % (tt), 0.47 % (ss_cold) and 0.59 % (ff_hot). The
source term is about −0.3 %/kΩ and the load term about −0.2 % for the 50 fF,
because the load is about a third of C2'. A driver above 1 kΩ, or more load,
lowers f0 further and must be counted against the nominal window.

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
     - 197.6
     - 197.3
     - 196.7
     - 196.6
     - 197.1
     - 197.3
     - 197.2
     - 197.2
     - 197.0
     - 32.1
   * - ss_cold
     - 155.1
     - 154.7
     - 154.3
     - 154.4
     - 154.9
     - 155.3
     - 155.5
     - 155.6
     - 155.8
     - 58.1
   * - ff_hot
     - 254.7
     - 254.4
     - 253.7
     - 253.3
     - 253.7
     - 253.6
     - 253.2
     - 252.7
     - 252.2
     - 59.0

.. figure:: f0_temperature.png

   f0 against temperature, extracted core, from the ``ac`` bench of the same
   sign-off run.

Under a tail current that is linear in temperature, gm of the pair sags in
mid-range, so f0(T) was a U with a bow of 2.3 to 3.3 % at -40 C in the third
revision, and TC_eff was set by that bow (170.5 to 201.4 ppm/C). The tail
current that holds gm flat is concave in temperature, while the PTAT reference
over poly resistors is nearly straight. Two branches in ``ptat_ref`` therefore
sink from nbias a current that grows toward each end of the range. In each, a
diode stack fed from a copy of the reference current drives stacked nfets in
weak inversion, so only part of the threshold's drift sets the slope. The hot
branch takes about 0.2 % of the output at 27 C and about 2 % at 125 C, and the
cold branch about 2 % at 27 C and 7 % at -40 C. Neither feeds back into the
reference's core, so the start-up is unchanged. The resistor mix moved from
35 % to 18 % high_po, which narrows the resistor's corner (the reference
current rises 16.0 % at res low against 16.5 %), so the correction does not
widen f0's spread over the passive corner. The bow at -40 C is now +0.53 %
(tt), +0.43 % (ss_cold) and +0.56 % (ff_hot). The attempts on the stretch row
are recorded under ``runs/f0_tc_typical``.

The correction follows neither the passive corner nor the skew of pfet
against nfet. The slope that holds gm flat moves by about ±110 ppm/K with the
resistor corner, and the cold branch scales with the pfet's VSG against the
nfet's VGS, so the passive crossings read 148 to 164 ppm/C and the sf and fs
crossings 306.9 and 198.5 ppm/C (section 14.2). Q stays within 0.714 to 0.721
(tt), 0.698 to 0.707 (ss_cold) and 0.731 to 0.737 (ff_hot) over temperature.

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
     - 1.639
     - 1.408
     - 1.907
   * - Reference coefficient at 42.5 C (ppm/K)
     - 2131
     - 2118
     - 2147
   * - Bend of the reference current at 42.5 C (ppm/K²)
     - −4.88
     - −4.60
     - −5.17
   * - OTA gm over temperature (µS)
     - 18.91 to 19.70
     - 16.25 to 17.08
     - 21.98 to 22.72
   * - OTA open-loop gain over temperature (dB)
     - 45.5 to 46.8
     - 45.5 to 46.5
     - 45.3 to 47.0

4. Mismatch
===========

When gm2 and gm3 differ by ε, the vin terms no longer cancel, and the
numerator of H(s) becomes P(s)·(gm1·gm2 + (gm3 − gm2)·C1·s). The extra term is
about 1.41·ε of the response at f0, so the vin reference doubles Q's
sensitivity to gm3.

f0's spread comes from the bias chain, which is common to all three OTAs. A
run with one group's mismatch at a time ranked the terms on the extracted core
of the third revision (record Mismatch at the extreme corners, section 4):
the sink and the nbias diode (0.90 and 0.72 % of f0), the reference's PMOS
output copy (0.54 %), the tail replica (0.44 %), the OTAs' load mirrors
(0.40 %), the reference pair (0.38 %) and the tails (0.36 %). The nbias diode
and the sink are now long stacks in strong inversion (gm/ID about 7.5 /V
against 18.5), the replica and the tails have twice the area at the same W/L,
the load mirrors are 6/9, and the reference's pair and PMOS mirror have twice
their former area. f0 σ/mean fell from 1.49 % to 0.56 % at tt.

The mismatch rows run 30 fixed-seed samples of the ``match`` bench at tt
(sign-off run of 2026-12-24, extracted core). f0 σ/mean at 27 C is 0.557 %, Q
σ/mean 0.95 %, the output offset's \|mean\| + 3σ 6.22 mV, and TC_eff's
\|mean\| + 3σ 62.5 ppm/C. The same 30 samples were run once outside CI at
the extreme corners with ``signoff sim signoff/hopsack_biquad.toml match
--corner ss_cold,ff_hot --samples 30`` on 2026-12-24, on the extracted core.
The results of the three corners are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 18 20 16 30

   * - Corner
     - f0 σ/mean (%)
     - Offset \|mean\| + 3σ (mV)
     - Q σ/mean (%)
     - TC_eff \|mean\| + 3σ (ppm/C)
   * - tt
     - 0.557
     - 6.22
     - 0.95
     - 62.5
   * - ss_cold
     - 0.579
     - 6.38
     - 1.02
     - 97.1
   * - ff_hot
     - 0.540
     - 6.06
     - 0.89
     - 116.0

f0 with its ±3σ spread is given below, from the nominal figures of section 3
and the σ of each corner. The f0 range holds with ±3σ at every corner and
temperature. The nominal window at tt does not: a −3σ part sits 0.35 % below
194 kHz, and 0.55 % below with a 1 kΩ driver and 2.05 pF.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - f0 ± 3σ (kHz)
     - tt
     - ss_cold
     - ff_hot
   * - at 27 C
     - 193.3 to 199.9
     - 151.7 to 157.1
     - 249.2 to 257.4
   * - over -40 to 125 C
     - 193.3 to 200.9
     - 151.6 to 158.5
     - 248.1 to 258.8
   * - the 30 samples, over -40 to 125 C
     - 194.1 to 200.5
     - 152.1 to 157.5
     - 250.1 to 258.2

5. Start-up
===========

The ``startup`` bench ramps vdd from 0 in 10 µs and compares each bias current
30 µs after the ramp starts with the settled operating point, solved from
nodesets in the running state, and the current at 200 µs with that operating
point. The ``settle`` bench applies a 10 mV step on vin 30 µs after the ramp
starts and the same step from the settled operating point, and compares the
times at which vout crosses half of each step. The figures are from the
sign-off run of 2026-12-24 on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Worst bias error at 30 µs (%)
     - 0.131
     - 0.072
     - 0.020
   * - f0 at 30 µs against settled (%)
     - −0.18
     - −0.32
     - +0.48
   * - gm1's well forward bias at 30 µs / settled (mV)
     - 236.8 / 231.7
     - 238.7 / 220.1
     - 14.4 / 6.5
   * - Start-up branch current at 200 µs (nA)
     - 2.6 × 10⁻⁵
     - 4.9 × 10⁻⁸
     - 0.0046
   * - Pre-charge current at 170 to 190 µs (nA)
     - 0.16
     - 0.016
     - 0.34
   * - Reference current at 200 µs, corner temperature (µA)
     - 1.639
     - 1.149
     - 2.270

The switched start-up injects current until the reference passes about a
third of its final value and then releases. The planted fault ``no_startup``,
which wires the injector off, fails the settling row at every corner. Without
the pre-charge, f0 read −0.53 % (tt) and −1.06 % (ss_cold) at 30 µs with the
well at about 315 mV of forward bias (record Corner crossings, section 5, on
the design before the bias chain was resized). When hot, the follower holds
the wells below their junction level until release, and they recover with a
time constant of about 10 µs, which reads as f0 about 0.5 % high at 30 µs.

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
     - 15.21
     - 10.81
     - 21.12
   * - f0 line sensitivity (%/V)
     - 0.23
     - 0.19
     - 0.03
   * - Tail current kick (%)
     - 1.1
     - 1.6
     - 3.1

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
     - −68.6
     - −63.0
     - −62.7
   * - Gain of the fundamental (dB)
     - −0.075
     - −0.094
     - −0.063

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
     - 207
   * - Output noise density at 20 kHz (nV/√Hz)
     - 90
   * - Output noise, 10 Hz to 200 kHz (µVrms)
     - 45.1

Flicker noise dominates at 1 kHz. The pole's resistor (about 76 kΩ) adds about
35.5 nV/√Hz at the input, which the filter passes in its pass band, and about
14 µVrms in quadrature, scaled from the 11.8 µVrms of the 52 kΩ resistor
measured in the third revision (record Stop band and interferer, section 5).
The total fell from 48.8 µVrms in the third revision, and the cause was not
analysed. A
200 mVpp sine (70.7 mVrms) over 45.1 µVrms gives about 64 dB of dynamic range
at tt.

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
With THD at 200 mVpp between −62.7 and −68.6 dBc at every corner (section 7),
the −40 dBc point lies well above 200 mVpp, but its value is not known.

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
     - 0.41
   * - 20 kHz
     - 6.52
   * - 200 kHz
     - 50.4
   * - 1 MHz
     - 26.5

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
     - 4567 µm² (76.3 × 59.9 µm)
     - pair 2 × 4 fingers of 8.2/1.06 in common centroid (ABBA over BAAB) in
       a well of its own on the well port, seven tail units of 42/3 in two
       wells of four and three units, interdigitated NMOS mirror of 6/9,
       dummies with all terminals on one net, n-well tie rings and a
       substrate guard ring
     - 0 and 0 errors
     - match, 17 devices and 7 ports
     - 388 fF
   * - ``bias_mirror``
     - 5380 µm² (85.8 × 62.7 µm)
     - ten replica tail units in two wells of five and twelve replica pair
       fingers drawn from the OTA's units, the replica pair in a well of its
       own, the cascode and two rows of sink devices, the same rings
     - 0 and 0 errors
     - match, 27 devices and 6 ports
     - 504 fF

Both cells doubled in area from the third revision (2290 and 2609 µm²) with
the larger tail and replica units, which are split into two wells each
because a single well of 42 µm units left the middle of the row more than
15 µm from its tap ring. The planted layout fault ``ota_drain_contacts``
leaves out the contact column of one drain strip of the pair and fails LVS of
``ota``, and the ``ota`` run caught it.

The reference, ``well_bias``, ``well_charge``, ``input_pole``, the MIM arrays
and the top level are not drawn yet. The MIM in all is 21 units of 1.25 pF
(C1 15, C2 3 and the pole 3), and the pole's resistor is a 0.69 × 160 µm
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
to vout (Co) and to n1 (Cn),

   (vin − v(vinf))/R = (Cf + Co + Cn)·dv(vinf)/dt − Cn·dv(n1)/dt − Co·dv(vout)/dt

   T1(v(vinf) − vout − Vos1) − O1(v(n1) − Vo1) = (C1 + Cn)·dv(n1)/dt − Cn·dv(vinf)/dt

   T2(v(n1) − v(vinf) − Vos2) + T3(v(vinf) − vout − Vos3) − O2(vout − Vo2) − O3(vout − Vo3) = (C2 + Co)·dv(vout)/dt − Co·dv(vinf)/dt

where Tk is the large-signal output current of OTA k against its differential
input (a table of 601 points over ±0.3 V, interpolated by a cubic spline), Ok
its output current against its own output voltage about Vok (a cubic with its
output conductance and the square and cube terms of its load mirror), Vosk its
offset, R the pole's resistor with the source, and Cf, C1 and C2 the node
capacitances to ground. f0 is taken from the model's time response to a 1 mV
sine at the −90° crossing of vout, Q as \|H(f0)\|/\|H(DC)\|, and THD over
whole periods of a settled sine. Icarus and Verilator give the same figures to
12 digits. The model's own description (hopsack-biquad real-number model,
sections 1 to 3) gives its parameter file and how to run it.

The ``model`` bench is a command bench (``benches/model.py``) that makes the
parameters at each corner from block runs of the netlist under sign-off, so a
change of the circuit reaches the model. At each of the nine temperatures it
runs the real bias chain, with its well bias, loaded by three OTAs wired at
their inputs as in the filter, and records each OTA's output current against
its input, against its output voltage and its offset. A second set of three
OTAs is run on a pbias that is set at each temperature so that every tail
carries its 27 C current (flat bias). The capacitances, the couplings and the
pole's resistor come from the nodal admittance of the transistor filter at its
f0, found with a test current into each of vinf, n1 and vout, with gm3's own
transconductance taken out of the vout admittance (design failure notes,
sections 18 and 25). The bench then runs the model on each parameter file and
compares it with the transistor filter of the same run, whose THD comes from
the deck of the ``large`` bench run at the corner.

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
     - 1.38
     - 1.28
     - 1.51
   * - f0 at 27 C (kHz)
     - 199.0
     - 156.1
     - 256.8
   * - Q at 27 C
     - 0.686
     - 0.675
     - 0.698
   * - DC gain at 27 C (dB)
     - −0.043
     - −0.043
     - −0.042
   * - Output offset at 27 C, no mismatch (mV)
     - 1.15
     - 1.20
     - 1.10
   * - f0 TC_eff (ppm/C)
     - 32
     - 68
     - 51
   * - f0 TC_eff with flat bias (ppm/C)
     - 1722
     - 1669
     - 1781
   * - THD at 200 mVpp, 20 kHz (dBc), stretch limit −46
     - −73.0
     - −67.2
     - −65.8
   * - THD of the transistor filter, same run (dBc)
     - −68.6
     - −63.0
     - −62.7
   * - THD difference, model minus transistors (dB)
     - −4.4
     - −4.2
     - −3.1
   * - OTA linear range, 1 % from linear, worst OTA (mV)
     - 19.5
     - 19.5
     - 19.4

The model's f0 lies 1.3 to 1.5 % above the transistors' and its Q about 4 %
below at tt. The lag of each OTA's transconductance, which the model's
instantaneous tables cannot carry, is the larger part of both, and the 6/9 load
mirror of this revision lags more than the former 4/6 (0.56 % in the third
revision). The model meets the THD stretch row at every corner, but it reads
3.1 to 4.4 dB lower than the transistors. Its tables are taken at one common
level and carry only the output terms, and its gate couplings are linear, so
the model's THD is a lower bound on the transistors'.

The compensation holds the model's f0 within TC_eff of 32 to 68 ppm/C, while
the same OTAs on a flat bias drift by 1669 to 1781 ppm/C, about 25 to 50 times
as much. The plot below gives both, in percent of the 27 C value.

.. figure:: model_f0_drift.png

   Model f0 against temperature with the PTAT bias and with flat bias, at the
   three corners, from the model bench of the sign-off run (model fed from the
   extracted core).

The planted fault ``ref_resistor_short`` makes the reference's generic_po
segment 15 % short in its schematic, which stays schematic in every run. The
model's f0 at tt then leaves the window of 194 to 206 kHz that the project row
``model_f0_nominal`` holds, and the sign-off run's faults check catches it.

13. Reproducing the figures
===========================

The plots of this datasheet are made by ``doc/plots.py``, which ``make plots``
runs on a sign-off run folder (``PLOTS_RUN``, by default
``build/signoff/hopsack_biquad``) after redrawing the layout pictures. Each
plot names in its footer the run folder, the bench and the netlist source. The
response, f0 and drift plots were made from the sign-off run of 2026-12-24 by
``doc/plots.py`` on the run folder of the clean clone that ``.ci/run`` used.

14. Caveats
===========

14.1 The f0 window
------------------

f0_range's ceiling over f0_nominal's floor is 260 / 194 = 1.340. In this
revision f0 at ff_hot and -40 C with a stiff driver and 2.00 pF (255.63 kHz)
over f0 at tt and 27 C with a 1 kΩ driver and 2.05 pF (196.21 kHz) is 1.303,
against about 1.34 in the third revision, so the nominal has about 2.8 % of
window. It was placed at 196.6 kHz (bench conditions), 1.1 % above the floor
at the 1 kΩ, 2.05 pF end and 1.7 % below the ceiling at the stiff end. Of the
factors, the kit's passive corner (resistors and MIM capacitors low together,
about ×1.29 at 27 C) is the largest, the bow at ff_hot is ×1.006, and the
driver and load ends ×1.006.

With the mismatch spread of section 4, the f0 range holds at ±3σ at every
corner, but a −3σ part at tt sits 0.35 % below the nominal window (0.55 %
with the 1 kΩ, 2.05 pF end). The nominal cannot move up by that much without
bringing +3σ at ff_hot (258.8 kHz) and the ss, 1.62 V, -40 C crossing with res
and cap low (259.5 kHz at the stiff end) to the ceiling.

14.2 Corner crossings
---------------------

Each block's shortest bench was run once outside CI at seven crossings, on
2026-12-24, with ``signoff sim runs/crossings/crossings.toml BENCH`` on the
extracted core (``ota`` and ``bias_mirror`` extracted, the rest schematic).
A range runs over the swept temperatures. The results are given below (record
Corner crossings, section 6).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Crossing
     - f0 (kHz)
     - TC_eff (ppm/C)
     - f0 at 30 µs (%)
     - Tail change at 0.5 V (%)
     - tc_ref (ppm/K)
   * - ss, 1.62 V, -40 C
     - 196.7 to 199.1
     - 73.5
     - −0.34
     - 1.44
     - 2095
   * - ss, 1.98 V, -40 C
     - 196.8 to 199.2
     - 73.9
     - −0.09
     - 0.17
     - 2095
   * - ff, 1.62 V, 125 C
     - 195.7 to 197.2
     - 47.1
     - +0.72
     - 0.89
     - 2174
   * - ss, 1.62 V, -40 C, res and cap low
     - 251.6 to 258.5
     - 164.0
     - −0.38
     - 1.70
     - 2071
   * - ff, 1.98 V, 125 C, res and cap high
     - 152.2 to 156.0
     - 147.5
     - +0.50
     - 0.16
     - 2201
   * - sf, 1.8 V
     - 186.0 to 195.7
     - 306.9
     - −0.16
     - 0.29
     - 2393
   * - fs, 1.8 V
     - 197.8 to 204.3
     - 198.5
     - −0.12
     - 0.22
     - 2002

Every block starts and works at every crossing, f0 stays inside the f0 range
(at most 259.5 kHz at the stiff driver end of the ss, 1.62 V, -40 C crossing
with res and cap low), and TC_eff stays under the specification's 400 ppm/C.
At sf and fs the cold branch follows the pfet against the nfet, so the
reference's coefficient (2393 ppm/K at sf) and bend (−7.39 ppm/K² at sf,
−3.22 at fs) leave the windows of the ``tc_ref`` and ``ref_bend`` rows, which
hold them at the locked corners. These misses are listed in ``signoff/pending``.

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
at about 6 mV at 125 C on the extracted core, against about 45 mV in the
schematic well-current record. The extracted pair has its real diffusion and
its dummies on cs in the same n-well, so its source junctions are larger and
carry the sink at a lower voltage. That explanation comes from the record's
caveats and was not checked by a separate run.

14.4 Untempered high_po head in the kit's model
-----------------------------------------------

In the kit's ngspice model, the head of res_high_po carries no temperature
coefficient, while its body has about +514 ppm/K. Leaning on the heads would
hide real drift, so the reference uses one long high_po segment whose head is
a small part of the resistance. The ``ac_heads`` bench gives the head the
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
     - 32.1
     - 58.1
     - 59.0
   * - head drifting like the body, ``ac_heads`` bench
     - 33.6
     - 55.2
     - 63.0

The two differ by at most 4.0 ppm/C, so the missing coefficient of the head
moves the drift little in this design, whose high_po segment is 16 µm long.
