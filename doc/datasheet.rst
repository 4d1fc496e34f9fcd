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
MIM capacitors, fed through an RC pole. gm2 and gm3 take the filtered input
(vinf) as their reference, so at DC every pair sits balanced at any input level
and gm2 and gm3 see only the loop's error.

::

     input_pole             gm1                    gm2
   vin ──52 kΩ──┬── vinf    vinf ──►(+)──┐         n1 ───►(+)──┐
                │           vout ──►(−)──┴──► n1   vinf ──►(−)──┴──► vout
                │                             │                      │  ◄──(out)── gm3: (+) vinf, (−) vout
            6.25 pF                         C1 17.5 pF             C2 3.75 pF + 2 pF load
                │
               vss

   ptat_ref ══ nbias ══► bias_mirror (replica gate on vcm) ══ pbias ══► tails of gm1, gm2 and gm3
   well_bias (four, level on vinf) ══► n-well of each OTA pair and of the replica pair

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

C1 is 14 and C2 is 3 units of 1.25 pF MIM (17.5 and 3.75 pF). With C2' = C2 +
Cload + Cpar, gm1 = gm2 = gm3 = gm and P(s) the input pole, the transfer
function is

   H(s) = P(s)·gm1·gm2 / (C1·C2'·s² + gm3·C1·s + gm1·gm2).

The vin terms of gm2 and gm3 cancel when the two match. f0 is read where the
phase of vout crosses −90° and Q as \|H(f0)\|/\|H(DC)\|, as the specification
defines them, so the pole's phase (about 23° at f0, tt) is part of both. The C1
and C2 counts and the reference current were chosen with the pole in place. At
DC gm1 integrates until vout equals vin, so the DC gain is 1 − 1/A1 and the
output offset is that of gm1 alone.

The pole (``input_pole``) is a res_high_po of 0.69 × 110 µm (about 52 kΩ) and
five 1.25 pF MIM units (6.25 pF), near 490 kHz at tt and 27 C. It sits ahead
of all three input connections, which must stay on the one node vinf. It keeps
two things out of the pairs: the capacitive path from the input through each
pair's common-source node into vout, which set the former stop-band floor, and
interferers above the pass band, which the pairs rectify (section 2.2).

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
     - top level, C1 (14 units) and C2 (3 units) as 1.25 pF MIM arrays with
       the bottom plate on vss
     - schematic, estimated wire loads
   * - ``input_pole``
     - vss in out
     - res_high_po 0.69/110 µm and five 1.25 pF MIM units
     - schematic, estimated wire loads
   * - ``ptat_ref``
     - vdd vss nbias
     - weak-inversion NMOS pair 1:8 with cascodes, series res_high_po and
       res_generic_po, cascoded PMOS mirror, switched start-up
     - schematic, estimated wire loads
   * - ``bias_mirror``
     - vdd vss vcm nbias pbias well
     - cascoded NMOS sink into a PMOS tail replica (five units of 29.4/2.1)
       held at the tails' common-source voltage by a replica pair device (six
       fingers of 8.2/1.06, gate on vcm)
     - extracted layout, capacitance only
   * - ``ota``
     - vdd vss inp inn out pbias well
     - PMOS pair of four fingers a side of 8.2/1.06 with its n-well on the
       well port, NMOS mirror load, PMOS tail of seven units of 29.4/2.1 in
       weak inversion
     - extracted layout, capacitance only
   * - ``well_bias``
     - vdd vss pbias level well
     - sink of about 0.4 nA copied from pbias, clamp device (20/2, gate on
       level) and bleed into the well
     - schematic, estimated wire loads

The filter holds four ``well_bias`` instances, one for each OTA's pair and one
for the replica pair, all with level on vinf. Each tail's seven units of 29.4/2.1
(432 µm²) have twice the area of the former 21/1.5 units at the same W/L,
because the vin reference doubles Q's sensitivity to a gm2–gm3 mismatch
(section 4). The pair has half
the former gate area (35 µm² a side at the same W/L and density), which lowers
the capacitive path from the input into vout.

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
     - signal input at a 0.4 V common mode, into the 52 kΩ of the input pole
   * - vcm
     - input
     - 0.4 V reference from the host, gate of the bias mirror's replica pair
       device only
   * - vout
     - output
     - filtered output at the input's DC level, for a 2 pF load

vcm sets only the common-source voltage that the replica copies into the
tails. It no longer reaches gm2 and gm3. With the replica's gate on the input
instead, a trial gave f0 a line sensitivity of 2.06 %/V at ff_hot on the
extracted core, because the signal reached pbias, so the gate stays on vcm.

1.4 Well bias
-------------

With the pair's gates at 0.5 V, the input's peak and a legal quasi-static
level, and vdd at 1.62 V, a pair at its design density leaves its
weak-inversion tail too little VSD when cold, and all three tails see this now
that every OTA's common mode follows the input. Each pair's n-well is therefore
forward-biased below its common source by a bias that falls with temperature.

A sink of about 0.4 nA, copied from pbias, reaches the well through a clamp
device whose gate is on the input level. When hot, the pair's source junction
takes the sink and sets its own forward voltage (about 45 mV at 125 C). When
cold, the clamp limits, and the well sits near one low-density VSG above the
input, about 0.24 V of forward bias, which follows neither vdd nor the input
level. The junction current is at most the sink, under 0.04 % of the tail
against the 0.1 % allowed for it (record Well forward bias of the input pairs,
section 2, schematic). The replica pair takes the same bias, so pbias tracks the
tails. Section 2.3 gives the tail current with the input held at 0.5 V, and
section 14.3 the effects that the kit's model leaves out.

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
sign-off run ``signoff run signoff/hopsack_biquad.toml`` of 2026-12-23, on the
extracted core: ``ota`` and ``bias_mirror`` are simulated from their extracted
layouts (capacitance only), and ``ptat_ref``, ``well_bias``, ``input_pole``,
the MIM capacitors and the top-level wiring from the schematic. The sign-off
command labels such runs "schematic" because some blocks stay schematic. A
range gives the worst value over the three corners and the nine temperatures
of each. The benches drive vin from a 1 kΩ source and vcm through 5 kΩ, with
2 pF on vout.

The run was made by ``.ci/run`` on a clean clone and ended ``SIGNOFF PASS``,
with every row met and both planted faults caught. The stretch row of f0
TC_eff at tt is missed, which gates nothing.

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
     - 194.36 kHz
     - met, 0.19 % margin (section 14.1)
   * - Q at tt, 27 C
     - 0.672 to 0.742
     - 0.717
     - met
   * - f0 over corners and temperature
     - 140 to 260 kHz
     - 152.79 to 259.88 kHz
     - met, 0.05 % margin at ff_hot, -40 C (section 14.1)
   * - Q over corners and temperature
     - 0.64 to 0.78
     - 0.705 to 0.734
     - met
   * - f0 TC_eff, every corner
     - ≤ 400 ppm/C
     - 170.5 (tt), 183.1 (ss_cold), 201.4 (ff_hot)
     - met
   * - f0 TC_eff at tt (stretch)
     - ≤ 100 ppm/C
     - 170.5 ppm/C
     - missed
   * - DC gain
     - 0 ± 0.5 dB
     - −0.044 to −0.057 dB
     - met
   * - Q σ/mean, 30 mismatch samples at tt
     - ≤ 3 %
     - 1.24 %
     - met
   * - Output offset, \|mean\| + 3σ
     - ≤ 15 mV
     - 6.27 mV
     - met
   * - Bias settling 20 µs after a 10 µs ramp
     - ≤ 1 %
     - 0.195 % worst (tt)
     - met
   * - Step overshoot
     - ≤ 10 %
     - 0.78 % worst (ff_hot)
     - met
   * - Supply current at tt, 1.8 V, 27 C
     - ≤ 40 µA
     - 14.37 µA
     - met
   * - Model f0 against transistors (model)
     - ≤ 2 %
     - 0.56 % worst (ff_hot)
     - met
   * - Model THD at 200 mVpp, f0/10 (model, stretch)
     - ≤ −46 dBc
     - −72.2 (tt), −68.8 (ss_cold), −64.9 (ff_hot)
     - met

The project's own rows follow, from the same run. The rows of ota alone and
bias_mirror alone come from the drawn cells' own sign-off runs of the same day
(``signoff run signoff/ota.toml`` and ``signoff run signoff/bias_mirror.toml``),
also on the extracted layouts. The model row is that of section 12.

.. list-table::
   :header-rows: 1
   :widths: 40 18 22 20

   * - Figure
     - Limit
     - Result
     - Worst at
   * - Tail VSD with the input at its 0.5 V peak
     - ≥ 40 mV
     - 110.9 mV
     - ss_cold
   * - f0 change with vin held at 0.3 and 0.5 V, -40, 27 and 125 C
     - ≤ 2 %
     - 0.89 %
     - ss_cold
   * - Q with vin held at 0.3, 0.4 and 0.5 V, -40, 27 and 125 C
     - 0.64 to 0.78
     - 0.704 to 0.734
     -
   * - Tail current change with vin held at 0.5 V, -40, 27 and 125 C
     - ≤ 2 %
     - 1.35 %
     - ss_cold
   * - Overshoot of a 10 mV step from a 0.3 V and a 0.5 V base
     - ≤ 10 %
     - 0.80 %
     - ff_hot
   * - Start-up branch current after release
     - ≤ 1.5 nA
     - 0.0045 nA
     - ff_hot
   * - Settled supply current, every corner
     - ≥ 6 µA
     - 10.40 µA
     - ss_cold
   * - f0 TC_eff under mismatch, \|mean\| + 3σ
     - ≤ 400 ppm/C
     - 220.5 ppm/C
     - tt
   * - f0 TC_eff with the high_po heads drifting like the body
     - ≤ 400 ppm/C
     - 202.9 ppm/C
     - ff_hot
   * - OTA open-loop gain
     - ≥ 40 dB
     - 44.7 dB
     - ff_hot
   * - Reference coefficient at 42.5 C
     - 1950 to 2300 ppm/K
     - 2073 to 2097 ppm/K
     -
   * - Gain of the fundamental at 200 mVpp, 20 kHz
     - 0 ± 0.5 dB
     - −0.091 dB
     - ss_cold
   * - THD at 200 mVpp, 20 kHz
     - ≤ −55 dBc
     - −62.5 dBc
     - ff_hot
   * - Largest gain from 5 to 100 MHz, -40, 27 and 125 C
     - ≤ −45 dB
     - −55.8 dB
     - ff_hot, -40 C
   * - f0 line sensitivity, 1.62 to 1.98 V
     - ≤ 2 %/V
     - 0.40 %/V
     - ss_cold
   * - Tail current kick after a 50 mV supply step
     - ≤ 15 %
     - 4.3 %
     - ff_hot
   * - OTA gain, ota alone
     - ≥ 40 dB
     - 44.7 dB
     - ff_hot
   * - Tail over reference current, bias_mirror alone
     - 1.30 to 1.45
     - 1.342 to 1.383
     -
   * - Model f0 at tt, 27 C (model)
     - 194 to 206 kHz
     - 195.2 kHz
     - tt only

The 40 mV headroom row stays, but it is the tail-current row of section 2.3
that shows whether a tail holds its current, because a tail can pass 40 mV of
VSD while losing over 10 % of its current.

2.1 Frequency response
----------------------

The magnitude response at 27 C is shown below for the three corners, from the
``ac`` bench of the sign-off run. From its response data, the -3 dB frequency
at 27 C is 197.9 kHz (tt), 151.9 kHz (ss_cold) and 263.1 kHz (ff_hot).

.. figure:: response_27c.png

   Magnitude of vout against the source, 27 C, extracted core.

A notch lies at 1.7 MHz (ss_cold) to 2.6 MHz (ff_hot), where the capacitive
path from the input into vout cancels the loop's response. Above it the
response stays below −55 dB (section 2.2).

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
     - −58.4
     - −61.4
     - −55.8
   * - 27 C
     - −59.3
     - −62.1
     - −56.7
   * - 125 C
     - −59.6
     - −62.2
     - −57.6

Before the input pole and the smaller pair the response levelled off at about
−39 dB above 3 MHz (vcm-referenced filter, extracted core) and at about −33 dB
in the vin-referenced filter (schematic, record Stop band and interferer,
section 2). The floor came from a capacitive path through each pair's
common-source node into vout. The pole attenuates the input ahead of every
pair, and the halved gate area lowers the coupling itself.

The ``interferer`` bench applies 200 mVpp at 1 MHz and then at 10 MHz about
0.4 V on vin and reports ``interferer_dc_mv``, the shift of vout's average from
20 to 30 µs against its value at rest. The shift comes from the pairs
rectifying what reaches their gates. The figure has no row. The sign-off run
leaves out benches without a row, so ``.ci/run`` prints it at every corner with
``signoff sim``. The figures below come from ``signoff sim
signoff/hopsack_biquad.toml interferer --corner tt,ss_cold,ff_hot`` of
2026-12-23 on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - interferer_dc_mv (mV)
     - tt
     - ss_cold
     - ff_hot
   * - 200 mVpp at 1 MHz
     - −0.125
     - −0.142
     - −0.190
   * - 200 mVpp at 10 MHz
     - −0.013
     - −0.015
     - −0.013

Before the pole the shift at ss_cold was −1.75 mV at 1 MHz and −11.55 mV at
10 MHz (vin-referenced filter, schematic, same record, section 2).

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
     - 194.1 / 194.4 / 194.4
     - 152.7 / 152.8 / 152.6
     - 251.1 / 251.5 / 251.6
   * - Worst f0 change against 0.4 V (%)
     - 0.43
     - 0.89
     - 0.52
   * - Q over the levels and temperatures
     - 0.716 to 0.721
     - 0.704 to 0.709
     - 0.730 to 0.734
   * - Worst tail current change at 0.5 V (%)
     - 0.32
     - 1.35
     - 0.23
   * - Step overshoot from 0.3 / 0.5 V (%)
     - 0.49 / 0.51
     - 0.32 / 0.34
     - 0.73 / 0.80
   * - Tail VSD at the 0.5 V peak, ``headroom`` bench (mV)
     - 426
     - 110.9
     - 710

The worst tail change is at ss_cold and -40 C, where a tail carries 1.35 % less
at 0.5 V than at 0.4 V. Before the vin reference, f0 at tt fell to 141 kHz with
vin at 0.5 V, and a 10 mV step from a 0.5 V base overshot by 17.8 %
(vcm-referenced filter, extracted core, as recorded in the design review
table).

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
     - 199.8
     - 196.8
     - 195.0
     - 194.4
     - 195.1
     - 196.0
     - 196.9
     - 197.8
     - 198.9
     - 170.5
   * - ss_cold
     - 156.3
     - 154.1
     - 152.9
     - 152.8
     - 153.6
     - 154.5
     - 155.4
     - 156.4
     - 157.4
     - 183.1
   * - ff_hot
     - 259.9
     - 255.6
     - 252.9
     - 251.5
     - 252.2
     - 252.9
     - 253.7
     - 254.6
     - 255.8
     - 201.4

.. figure:: f0_temperature.png

   f0 against temperature, extracted core, from the ``ac`` bench of the same
   sign-off run.

f0(T) is a U with its minimum near 27 C, so TC_eff is set by the bow of gm
over temperature, not by a slope. Under a tail current that is linear in
temperature gm of the pair sags in mid-range, while the PTAT reference over
poly resistors is close to linear. The cold end is the higher one, so f0 at
ff_hot and -40 C sets the top of the f0 range. Q stays within 0.717 to 0.721
(tt), 0.705 to 0.709 (ss_cold) and 0.731 to 0.734 (ff_hot) over temperature.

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
     - 1.583
     - 1.366
     - 1.847
   * - Reference coefficient at 42.5 C (ppm/K)
     - 2086
     - 2097
     - 2073
   * - OTA gm over temperature (µS)
     - 18.30 to 19.47
     - 15.76 to 16.96
     - 21.32 to 22.50
   * - OTA open-loop gain over temperature (dB)
     - 44.9 to 46.5
     - 45.0 to 46.3
     - 44.7 to 46.8

4. Mismatch
===========

When gm2 and gm3 differ by ε, the vin terms no longer cancel, and the
numerator of H(s) becomes P(s)·(gm1·gm2 + (gm3 − gm2)·C1·s). The extra term is
about 1.41·ε of the response at f0, so the vin reference doubles Q's
sensitivity to gm3 (−2 % of Q for +1 % of gm3, against −1 % with the vcm
reference) and gives f0 a sensitivity to gm3 that it did not have. A schematic
trial at tt with one tail 1 % up gave f0 +0.98 % and Q −1.96 %. The tails were
given twice their former area for this. In 30-sample schematic runs at tt
before the input pole, Q σ/mean was 2.59 % with the former tails and 2.19 %
with the larger ones, and with the pole in place it fell to about 1.05 %
(the last two from record Stop band and interferer, section 4). The cause of that
last fall was not analysed.

The mismatch rows run 30 fixed-seed samples of the ``match`` bench at tt
(sign-off run of 2026-12-23, extracted core). Q σ/mean is 1.24 %. The output
offset has a mean of 0.97 mV and σ of 1.77 mV, so \|mean\| + 3σ is 6.27 mV.
TC_eff of f0 has \|mean\| + 3σ of 220.5 ppm/C.

The same 30 samples were run once outside CI at the extreme corners with
``signoff sim signoff/hopsack_biquad.toml match --corner ss_cold,ff_hot
--samples 30`` on 2026-12-23, on the extracted core. The results of the three
corners are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 28 20 36

   * - Corner
     - Offset \|mean\| + 3σ (mV)
     - Q σ/mean (%)
     - TC_eff \|mean\| + 3σ (ppm/C)
   * - tt
     - 6.27
     - 1.24
     - 220.5
   * - ss_cold
     - 6.41
     - 1.32
     - 275.7
   * - ff_hot
     - 6.13
     - 1.17
     - 269.7

Every corner meets the limits of the tt rows. The offset is higher than the
4.73 mV of the vcm-referenced filter, because the pair's gate area was halved.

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
     - 0.195
     - 0.150
     - 0.148
   * - Start-up branch current at 200 µs (nA)
     - 2.5 × 10⁻⁵
     - 4.7 × 10⁻⁸
     - 0.0045
   * - Reference current at 200 µs, corner temperature (µA)
     - 1.583
     - 1.158
     - 2.220

The bias error at 30 µs is over a hundred times that of the second revision
(0.0012 % at worst), and a fifth of the 1 % limit. The cause was not
isolated. The switched start-up injects current until the reference passes
about a third of its final value and then releases. The planted fault
``no_startup``, which wires the injector off, fails the settling row at every
corner.

6. Supply
=========

The supply figures are given below (sign-off run of 2026-12-23, extracted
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
     - 14.37
     - 10.40
     - 20.29
   * - f0 line sensitivity (%/V)
     - 0.24
     - 0.40
     - 0.21
   * - Tail current kick (%)
     - 2.3
     - 3.2
     - 4.3

7. Distortion
=============

The ``large`` bench drives a 200 mVpp sine at 20 kHz through the 1 kΩ source
and reads THD of vout (harmonics 2 to 9) and the gain of the fundamental over
the last of six periods with ngspice ``fourier``. THD now has a project row of
−55 dBc at every corner. The figures are from the sign-off run of 2026-12-23 on
the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - THD at 200 mVpp, 20 kHz (dBc)
     - −68.3
     - −62.8
     - −62.5
   * - Gain of the fundamental (dB)
     - −0.076
     - −0.091
     - −0.069

With gm2 and gm3 referenced to vcm, their pairs carried the signal's whole
level (±100 mV at 200 mVpp), and THD was −42.7, −32.7 and −51.3 dBc on the
extracted core of the second revision. Each pair now sees only the loop's
error. The model carries the specification's THD stretch row at f0/10
(section 12).

8. Noise
========

The output noise is an estimate from ngspice ``.noise`` about the operating
point, with the kit's device noise models. It is referred to vout, with the
input source as the noise input, and includes the thermal noise of the bench's
1 kΩ source resistor (4.1 nV/√Hz at 27 C) and 5 kΩ vcm resistor. The figures
come from ``signoff sim signoff/hopsack_biquad.toml noise --corner tt`` of
2026-12-23 on the extracted core. The bench has no row, so the sign-off run
does not run it, and it was not run at ss_cold or ff_hot for this revision.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - tt
   * - Output noise density at 1 kHz (nV/√Hz)
     - 268
   * - Output noise density at 20 kHz (nV/√Hz)
     - 102
   * - Output noise, 10 Hz to 200 kHz (µVrms)
     - 48.8

Flicker noise dominates at 1 kHz. The pole's resistor (about 52 kΩ) adds about
29.5 nV/√Hz at the input, which the filter passes in its pass band. A schematic
run at tt with that resistor made noiseless gave 46.9 µVrms against 48.4 µVrms,
so the resistor contributes about 11.8 µVrms in quadrature (record Stop band
and interferer, section 5). A 200 mVpp sine (70.7 mVrms) over the 48.8 µVrms
of the extracted core gives about 63 dB of dynamic range at tt.

The estimate rests on the poly resistors making thermal noise in ngspice. A
deck that held each of res_generic_po (w = 2 µm, l = 1219 µm), res_high_po
(w = 0.69 µm, l = 34.6 µm) and res_high_po (w = 0.69 µm, l = 300 µm) alone, fed
by a current source, was run once outside CI at -40, 27 and 125 C at each
corner. Every resistor gave 4kTR within 1 ppm of its own operating-point
resistance, so neither resistor is silent in ``.noise`` (record Thermal noise
of the poly resistors). The pole's res_high_po is of the same kind.

9. Linear input range
=====================

The linear input range was taken as the amplitude of a 20 kHz sine on vin at
which THD of vout reaches −40 dBc (record Linear input range, section 1). That
record was made on the vcm-referenced filter, where gm2 and gm3 carried the
signal's level, and it does not describe this revision. It was not run again.
With THD at 200 mVpp between −62.5 and −68.3 dBc at every corner (section 7),
the −40 dBc point lies well above 200 mVpp, but its value is not known.

10. Output impedance
====================

The output impedance is \|vout\| for a 1 A AC current into vout with the input
source at AC zero and the 2 pF load in place. The figures come from
``signoff sim signoff/hopsack_biquad.toml zout --corner tt`` of 2026-12-23 on
the extracted core. The bench has no row, so the sign-off run does not run it,
and it was not run at ss_cold or ff_hot for this revision.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Frequency
     - tt (kΩ)
   * - 1 kHz
     - 0.43
   * - 20 kHz
     - 6.56
   * - 200 kHz
     - 51.1
   * - 1 MHz
     - 26.0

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
and ``signoff run signoff/bias_mirror.toml`` of 2026-12-23, both of which ended
``SIGNOFF PASS``.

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
     - 2290 µm² (50.6 × 45.3 µm)
     - pair 2 × 4 fingers of 8.2/1.06 in common centroid (ABBA over BAAB) in
       a well of its own on the well port, seven tail units of 29.4/2.1 in a
       row, interdigitated NMOS mirror, dummies with all terminals on one net,
       n-well tie rings and a substrate guard ring
     - 0 and 0 errors
     - match, 17 devices and 7 ports
     - 235 fF
   * - ``bias_mirror``
     - 2609 µm² (53.0 × 49.3 µm)
     - five replica tail units and six replica pair fingers drawn from the
       OTA's units, the replica pair in a well of its own, sink, cascode and
       cascode bias, the same rings
     - 0 and 0 errors
     - match, 18 devices and 6 ports
     - 218 fF

Both cells grew from the second revision (1891 and 2136 µm²) with the larger
tails and the separate pair well. The planted layout fault
``ota_drain_contacts`` leaves out the contact column of one drain strip of the
pair and fails LVS of ``ota``, and the ``ota`` run caught it.

The reference, ``well_bias``, ``input_pole``, the MIM arrays and the top level
are not drawn yet. The MIM in all is 22 units of 1.25 pF (C1 14, C2 3 and the
pole 5), and the pole's own parts take about 3088 µm² of MIM and a 0.69 × 110 µm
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
in Icarus and Verilator. It carries the input pole as one RC state (vinf) and
advances it with the two nodes of the loop by a fourth-order Runge-Kutta step
of 10 ns,

   tau · dv(vinf)/dt = vin − v(vinf)

   C1 · dv(n1)/dt = T1(v(vinf) − vout − Vos1) − O1(v(n1) − Vo1)

   C2 · dv(vout)/dt = T2(v(n1) − v(vinf) − Vos2) + T3(v(vinf) − vout − Vos3) − O2(vout − Vo2) − O3(vout − Vo3)

where Tk is the large-signal output current of OTA k against its differential
input (a table of 601 points over ±0.3 V, interpolated by a cubic spline), Ok
its output current against its own output voltage about Vok (a cubic with its
output conductance and the square and cube terms of its load mirror), Vosk its
offset, C1 and C2 the node capacitances and tau the pole's time constant. f0 is
taken from the model's time response to a 1 mV sine at the −90° crossing of
vout, Q as \|H(f0)\|/\|H(DC)\|, and THD over whole periods of a settled sine.
Icarus and Verilator give the same figures to 12 digits. The model's own
description (hopsack-biquad real-number model, sections 1 to 3) gives its
parameter file and how to run it.

The ``model`` bench is a command bench (``benches/model.py``) that makes the
parameters at each corner from block runs of the netlist under sign-off, so a
change of the circuit reaches the model. At each of the nine temperatures it
runs the real bias chain, with its well bias, loaded by three OTAs wired at
their inputs as in the filter, and records each OTA's output current against
its input, against its output voltage and its offset. A second set of three
OTAs is run on a pbias that is set at each temperature so that every tail
carries its 27 C current (flat bias). The node capacitances come from an AC
two-port of the transistor filter at its f0, with gm3's own transconductance
taken out of the vout admittance (the design failure notes, section 18), and
tau from the phase of vinf against the source at the same f0. The bench then
runs the model on each parameter file and compares it with the transistor
filter of the same run, whose THD comes from the deck of the ``large`` bench
run at the corner.

The figures below come from ``signoff sim signoff/hopsack_biquad.toml model
--corner tt,ss_cold,ff_hot -j 3`` of 2026-12-23, with the model fed from the
extracted core. The model rows of the sign-off run of the same day read the
same.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (model)
     - tt
     - ss_cold
     - ff_hot
   * - Worst \|model f0 / transistor f0 − 1\| (%), limit 2
     - 0.51
     - 0.47
     - 0.56
   * - f0 at 27 C (kHz)
     - 195.2
     - 153.4
     - 252.8
   * - Q at 27 C
     - 0.705
     - 0.695
     - 0.716
   * - DC gain at 27 C (dB)
     - −0.045
     - −0.045
     - −0.044
   * - Output offset at 27 C, no mismatch (mV)
     - 1.22
     - 1.27
     - 1.17
   * - f0 TC_eff (ppm/C)
     - 169
     - 187
     - 200
   * - f0 TC_eff with flat bias (ppm/C)
     - 1680
     - 1630
     - 1737
   * - THD at 200 mVpp, 20 kHz (dBc), stretch limit −46
     - −72.2
     - −68.8
     - −64.9
   * - THD of the transistor filter, same run (dBc)
     - −68.3
     - −62.7
     - −62.5
   * - THD difference, model minus transistors (dB)
     - −4.0
     - −6.1
     - −2.4
   * - OTA linear range, 1 % from linear, worst OTA (mV)
     - 19.3
     - 19.3
     - 19.2

The model's f0 lies 0.47 to 0.56 % above the transistors' and its Q about
1.6 % below at tt. The lag of each OTA's transconductance, which the model's
instantaneous tables cannot carry, is the larger part of both. The model meets
the THD stretch row at every corner, but it reads 2.4 to 6.1 dB lower than the
transistors. In the filter every OTA's differential input stays within a few
millivolts, so what is left of the distortion comes from the pairs' common
level and the load mirrors' output currents, which follow the signal. The
model's tables are taken at one common level and carry only the output terms,
so the model's THD is a lower bound on the transistors'.

The compensation holds the model's f0 within TC_eff of 169 to 200 ppm/C, while
the same OTAs on a flat bias drift by 1630 to 1737 ppm/C, about nine to ten times as
much. The plot below gives both, in percent of the 27 C value.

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
response and f0 plots were made from the sign-off run of 2026-12-23 by
``doc/plots.py build/signoff/hopsack_biquad --plot NAME``. The drift plot of
section 12 was made from the ``signoff sim`` folder of the ``model`` bench
(``build/signoff/hopsack_biquad.sim.model``).

14. Caveats
===========

14.1 Thin f0 margins
--------------------

Both f0 rows are met with little room on the extracted core. f0 at tt and 27 C
is 194.36 kHz against the lower limit of 194 kHz (0.19 %), and f0 at ff_hot
and -40 C is 259.88 kHz against the upper limit of 260 kHz (0.05 %). The two
limits pull the nominal in opposite directions, so any change that moves f0 at
the corners (a redrawn cell, more wiring on n1 or vout, a different pole) must
be checked against both rows.

The kit moves its resistors and MIM capacitors together. At ff_hot the res-low
corner raises the reference current and gm almost in proportion in weak
inversion, and cap-low lowers the MIM capacitance by 11 % while the 2 pF load
stays. With the 2 µm wide generic_po this gives about +30 % at 27 C (197.4 to
255.8 kHz on the extracted core of the second revision), so a 194 kHz nominal
reaches 194 × 255.8 / 197.4 = 251.4 kHz at 27 C, not the 261 kHz that earlier
editions of this datasheet gave. The f0 range is therefore reachable, and it is
now met. In this revision the nominal of 194.36 kHz becomes 251.52 kHz at
ff_hot and 27 C, and the bow over temperature adds 3.3 % at -40 C.

The corner crossings of section 14.2 leave less room still: at ss, 1.62 V and
-40 C with res and cap low, f0 reaches 261.4 kHz.

14.2 Corner crossings
---------------------

Each block's shortest bench was run once outside CI at the crossings that the
specification's ranges allow, on 2026-12-23, with ``signoff sim
runs/crossings/crossings.toml BENCH`` on the extracted core (``ota`` and
``bias_mirror`` extracted, the rest schematic). The benches ref, ota, ac and
startup ran at all four crossings, and headroom, large, levels, step and
stopband at the two ss, 1.62 V, -40 C crossings, which are the cold headroom
cases. A range runs over the swept temperatures. The results are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 19

   * - Figure
     - ss, 1.62 V, -40 C, typical passives
     - ff, 1.62 V, 125 C, typical passives
     - ss, 1.62 V, -40 C, res and cap low
     - ff, 1.98 V, 125 C, res and cap high
   * - f0 (kHz)
     - 194.8 to 200.4
     - 193.7 to 198.9
     - 252.7 to 261.4
     - 152.0 to 156.9
   * - TC_eff (ppm/C)
     - 173.7
     - 162.8
     - 208.2
     - 194.3
   * - Q
     - 0.717 to 0.721
     - 0.717 to 0.720
     - 0.731 to 0.734
     - 0.705 to 0.709
   * - Bias settling at 30 µs (%)
     - 0.20
     - 0.22
     - 0.37
     - 0.27
   * - Supply current (µA)
     - 12.05
     - 17.38
     - 14.05
     - 15.17
   * - Reference coefficient at 42.5 C (ppm/K)
     - 2084
     - 2090
     - 2069
     - 2100
   * - Tail VSD at the 0.5 V input (mV)
     - 104.8
     - not run
     - 98.4
     - not run
   * - Worst tail current change at 0.5 V (%)
     - 1.55
     - not run
     - 1.81
     - not run
   * - Worst f0 change at 0.3 and 0.5 V (%)
     - 1.06
     - not run
     - 1.29
     - not run
   * - THD at 200 mVpp, 20 kHz (dBc)
     - −64.7
     - not run
     - −66.1
     - not run
   * - Step overshoot, 0.4 V base (%)
     - 0.53
     - not run
     - 0.83
     - not run
   * - Largest \|H\|, 5 to 100 MHz (dB)
     - −59.7 to −58.8
     - not run
     - −57.4 to −56.4
     - not run

Every block starts and works at every crossing, and the reference runs at each
of them. The OTA's open-loop gain stays within 44.8 to 47.0 dB. The tails hold
their current at 0.5 V within the 2 % of the ``tail_hold`` row at both cold
crossings, with 1.81 % at res and cap low the closest. f0 at ss, 1.62 V, -40 C
with res and cap low reaches 261.4 kHz, above the 260 kHz of the f0 range. No
locked corner pairs slow devices with low passives, so no row holds this case.
It is listed here as a miss of the f0 range at that crossing.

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
as 220 to 236 mV at -40 and 27 C but about 7 mV at 125 C on the extracted core,
against about 45 mV in the schematic well-current record at 125 C. The
difference was not examined.

14.4 Untempered high_po head in the kit's model
-----------------------------------------------

In the kit's ngspice model, the head of res_high_po carries no temperature
coefficient, while its body has about +514 ppm/K. Leaning on the heads would
hide real drift, so the reference uses one long high_po segment whose head is
a small part of the resistance. The ``ac_heads`` bench gives the head the
body's coefficient, the likely behaviour of real silicon, and its project row
holds TC_eff of f0 under 400 ppm/C. The figures below are from the sign-off run
of 2026-12-23 on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - TC_eff of f0 (ppm/C)
     - tt
     - ss_cold
     - ff_hot
   * - kit's model, ``ac`` bench
     - 170.5
     - 183.1
     - 201.4
   * - head drifting like the body, ``ac_heads`` bench
     - 171.9
     - 180.9
     - 202.9

The two differ by at most 2.2 ppm/C, so the missing coefficient of the head
moves the drift little in this design.
