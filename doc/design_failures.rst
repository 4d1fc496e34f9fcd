=======================================
hopsack-biquad design failure notes
=======================================

Each note gives what failed while the filter was built, its cause and its fix.
Figures are from the schematic unless a note says otherwise.

1. f0 at ff_hot above its range
===============================

f0 reached 275 to 285 kHz at ff_hot against the 260 kHz limit in every variant
of the first design (``runs/tuning``). At 27 C the res-low and cap-low corner
alone moved f0 from 198.1 to 266.9 kHz (+35 %). The reference current rises
16.8 % with a 0.5 um generic_po and 1.7 % with the transistors, gm follows the
current almost linearly in weak inversion, and the MIM capacitors fall 11 %
with the 2 pF load fixed. The residual bow of gm over temperature then adds 4
to 6 %. The plan's budget assumed a gm exponent of 0.6 to 0.95 and a resistor
corner of 15 %. The pairs cannot run deeper in inversion at 1.62 V with a
0.4 V input.

Drawing the generic_po 2 um wide (-13.6 % at res low) and cascoding the
reference pair brought the top down to 265.9 kHz (schematic), with f0 at ff_hot
still 30 % above tt at 27 C. The three attempts are recorded in
``runs/f0_range``. The row was then declared out of reach on the argument that
a 194 kHz nominal alone reaches 261 kHz at 27 C, which was an arithmetic slip:
with the wide resistor the corner gives 194 x 255.8 / 197.4 = 251.4 kHz, which
leaves room for a bow of about 3 %. With the input pole, the well bias and the
retune of the third revision (notes 19 to 22) the bow at ff_hot fell to 3.3 %,
and the row is met on the extracted core at 259.9 kHz with f0 at tt at
194.4 kHz. Both margins are under 0.2 %.

2. Bow of f0 over temperature
=============================

Under a tail current that is linear in temperature, gm of the pair sags in
mid-range. The sweeps of ``runs/gztc`` give a peak-to-peak bow of 2.4 to 6.9 %,
largest at 10 to 30 nA/sq. The required tail current is strongly concave
(0.806, 1 and 1.156 of its 27 C value at -40, 27 and 125 C), while the PTAT
reference over poly resistors is close to linear. The bow, not the slope, sets
TC_eff at 231 to 332 ppm/C. A slope fix alone cannot go below about 230 ppm/C.
Moving the pairs from 26 to 33 nA/sq trimmed it a little and brought the best
resistor mix back inside its range. The fourth revision bends the reference
instead, with two curvature branches that sink from nbias a current that
grows toward each end of the range (notes 30 to 32), and meets the stretch
row of 100 ppm/C at tt.

3. Effective mobility exponent of the fit
=========================================

Fitting the all-region model with one slope factor per temperature over 1 to
300 nA/sq gives alpha_mu of -6.5 to -7.3. That is an effective value, and the
model misses the kit's required coefficient by up to 430 ppm/K. In the kit's
models the required coefficient changes strongly even in weak inversion (800 to
2800 ppm/K over 3 to 100 nA/sq), which one slope factor cannot follow. The pair
level is therefore taken from the ngspice gm sweeps, and the solver keeps its
role for the plan and its tests.

4. Zero-current state in the bias mirror
========================================

The cascode bias of the sink was first fed from PMOS copies on pbias. For one
sizing an op found a zero-current state, because the loop gain through pbias
was about 1. The cascode bias is now fed from series copies of the nbias device
through a PMOS mirror, with no loop through pbias.

5. Ratio drift of the sink
==========================

The sink device sat at 0.12 to 0.21 V of VDS while the reference's diode sits at
0.6 V. Its ratio moved from 0.937 to 0.970 over temperature and Gm came out
4.5 % low. A wider cascode raised the sink's drain to 0.20 to 0.35 V, and the
7:5 tail ratio absorbs the remaining 2.7 %.

6. Mismatch of a minimum-length diode
=====================================

A 0.42/0.15 cascode-bias diode held the sink's drain flat over temperature, but
its VGS had a sigma of 47 mV. One of 30 samples gave -19 % of tail current. The
diode is now 0.42/4 (sigma 3.9 mV), which costs a 2.7 % ratio rise over
temperature instead of 1.8 %.

7. Replica pair device out of saturation when hot
=================================================

At ff, 1.98 V and high temperature, pbias rises above the replica's source less
its VDSAT, because tail VSG plus pair VSG is less than VDD less vcm. The tails
are then far above their knee and their current errs by 0.3 %. It is left as
it is and noted in the netlist.

8. Spread of the reference coefficient under mismatch
=====================================================

Mirror devices of 30/4 in the reference gave a sigma of 37 ppm/K on TC_ref. The
PMOS mirror dominated, so each branch now has four 20/10 units (800 um2), which
gives 25.5 ppm/K.

9. Start-up left on at high supply
==================================

With a sense ratio of 0.12, the injector stayed partly on (up to 130 nA) at
1.98 V, -40 C and res high, and I_ref read 14 % high, because the pull-up
current grows 2.7 times from 1.62 to 1.98 V. The sense device is now 0.16 of
the diode unit. The injector releases at about a third of the final current.

10. Drain voltage of the K device
=================================

The K device's drain followed VDD and the falling PMOS VSG, which added 28 to
92 ppm/K to TC_ref depending on the corner and gave f0 a line sensitivity of 4.5
to 8.1 %/V. A cascode whose gate sits on a diode stack would hold the drain at
n1, about 0.6 V, which does not fit at ss_cold and 1.62 V. The pair now has
cascodes whose gates are biased by the unit branch's current through 141 kohm
above n1, as the PMOS side is biased by xrc. Both pair drains then sit 0.15 to
0.26 V above ground whatever VDD does, the K device keeps about 4.5 phi_t of
VDS, and its cascode keeps 0.19 V at ss, 1.62 V, -40 C with res low. The line
sensitivity is now 0.35 to 0.68 %/V. Because the drains no longer differ, the
reference carries 3 to 4 % more current at 1.62 V than before, which costs
1.3 mV of tail headroom at the ss crossings.

11. Model bins of pfet_01v8
===========================

0.42/20 is a fatal model error at ss, 0.55/8 to 0.55/15 fails at ff, no bin
exists above L = 20 um, and L = 2 um warns of a negative eta0 at ss. The
reference uses stacked 0.5/20 devices and 1.5 um cascodes, each checked at tt,
ss and ff.

12. Testbench traps
===================

A control-loop variable named ``temp`` collides with ngspice's own option and
stops the run, so the sweeps use ``celsius``. ``meas`` prints its result as
``name = value``, which the sign-off command reads as a figure, so each figure
has its own name, and the reference's bench reads vectors directly. Vectors
made after an analysis belong to its plot and vanish from the next, so every
accumulator is made in the constant plot first. The current of a supply
source that charges capacitors rings from point to point under trapezoidal
integration, which gave tail currents 25 % off in single points, so supply
currents are averaged over a window.

13. Block bench fed by an ideal current
=======================================

The OTA's bench first fed the bias mirror from an ideal current source that
stood in for the reference, while the reference was being designed. It now
takes nbias from the reference itself, so no ideal source stands in for a
block of the IP.

14. Tail current read from a follower
=====================================

The tails of a drawn ota cannot be probed by device name, so each is read from
a replica unit on pbias whose drain is held at that OTA's cs by a voltage
follower. The follower's own current read 2.5 % low and drifted 1 % between 30
and 200 us while the real tail did not, because it also carries the replica
drain's capacitive current, which rings from point to point under trapezoidal
integration. The benches read the replica's channel current instead, which
agrees with the device probe of the schematic to five digits.

15. Wire loads in a drawn block's schematic
===========================================

The estimated wire loads of ota (cw_cs and cw_mir) made LVS fail, because the
comparison refuses ideal capacitors in the schematic. A drawn block's
subcircuit now holds its devices only, and its wiring comes from the
extraction.

16. Control-section syntax errors
=================================

A malformed ``if`` in a draft of the supply bench made ngspice print
``PPerror: syntax error`` and skip the block, taking the condition as false.
The sign-off command accepted the run and its figures. The guards of the large
and supply benches were checked by making each measure fail once by hand, and
CI fails on any ``PPerror`` in the sign-off run logs.

17. f0 of the extracted core
============================

With ota and bias_mirror simulated from their extracted layouts, f0 at tt and
27 C fell from 196.0 to 195.2 kHz and Q rose from 0.708 to 0.711, because the
extracted wiring of the OTA pins on vout and n1 adds about 70 and 40 fF there
(the top level keeps its own estimated loads), while the estimated wire loads
inside both blocks are gone. Finding R6 of the design review centres the
nominal at 196 to 198 kHz.
Both reference resistor lengths were scaled by 0.99, which keeps the mix and
TC_ref and brings f0 back to 197.4 kHz on the extracted core. A MIM unit of
1.25 pF is too coarse a step for this trim.

The reference's cascode, the wide resistor and the extracted core left THD at
200 mVpp where it was (-42.7, -32.7 and -51.3 dBc at tt, ss_cold and ff_hot on
the extracted core, against -42.8, -31.9 and -51.8 dBc on the first design), so
no change of this round improved it.


18. Model f0 above the transistors'
===================================

The first cut of the model bench took both node capacitances as Im(Y)/ω of
the filter's node admittance at f0. The model's f0 then lay 2.3 to 3.0 % above
the transistors' (model bench, extracted core), against the 2 % of the
model_f0 row. Each OTA's transconductance lags by about 14 ns at f0, and gm3
is wired from vout to vout, so its lag sits inside the vout admittance and
reads there as about −0.24 pF. The model's tables have no lag, so that term
does not belong in C2.
C2 is now the vout admittance less gm3's own AC transconductance from the
block run, divided by ω, which is the node's total capacitance (9.94 pF at tt,
27 C). The error fell to 1.16 to 1.49 %. What is left is the lag of gm1 and
gm2, which lowers the transistor filter's −90° crossing and which the
parameter file cannot carry. The same lag puts the model's Q 2.0 to 3.0 % low.
The parameter file now carries each OTA's lag (note 38).

19. f0 and Q following the input's level
========================================

gm2 and gm3 took vcm as their reference, so an input held away from 0.4 V
steered both pairs away from balance. At tt f0 fell from 197.4 kHz at 0.4 V to
140.9 kHz at 0.5 V (Q 1.01), and at ss_cold and -40 C to 89.9 kHz, and a 10 mV
step from 0.5 V overshot 17.8 % (extracted core). Every bench held the input
at 0.4 V, so no row saw it. The same pairs carried the output's whole swing
(about ±100 mV at 200 mVpp, against a 1 % linear range of about 12 mV), which
set the THD at -42.7, -32.7 and -51.3 dBc.
gm2's − input and gm3's + input now take the input, so the pairs see only the
loop's error. The ``levels`` bench holds f0, Q, the tails and the step with the
input at 0.3 and 0.5 V at every corner. THD is -68.3, -62.8 and -62.5 dBc on
the extracted core.

20. Stop band levelling off at -39 dB
=====================================

From 3 to 100 MHz the response stayed near -39 dB at tt (-33 dB once gm3 also
took the input), because the input moves each pair's common-source node
through its gate capacitance and that node moves vout through the other
device's gate. The pairs also rectify what reaches their gates: a 200 mVpp
interferer at 10 MHz shifted vout's DC level by -11.6 mV at ss_cold
(schematic). A capacitor on the common-source nodes lowered the floor but made
the shift several times worse. An RC pole (52 kohm and 6.25 pF) ahead of all
three input connections and a pair of half the gate area at the same density
brought the worst stop band to -55.8 dB and the shift to a fraction of a
millivolt. The pole's phase at f0 (about 23 degrees) was taken up by C1 and C2
(14 and 3 units, from 16 and 6) and by the reference current.

21. Headroom row passing a starved tail
=======================================

The headroom row asked for 40 mV of tail VSD with the input at 0.5 V and read
42.2 mV at ss_cold, while that tail carried 12.9 % less than at rest. A
weak-inversion tail needs about 4 phi_t, about 78 mV at -40 C, and its
geometry does not move that knee. The requirement is now held on the current
(``tail_hold`` ≤ 2 %), and each pair's n-well is forward-biased below its
common source by a bias that falls with temperature, which gives the tails
111 mV at ss_cold. The first clamp of the well bias (1/8) gave too little when
cold once the bias replica's gate went back to vcm: tail_hold read 2.18 and
2.68 % at the ss, 1.62 V, -40 C crossings. A clamp of 20/2 gives about 0.24 V
of forward bias when cold and brings them to about 1.5 and 1.8 %.
The wells settle slowly after power-up, because they are charged by
sub-nanoamp currents into about 0.2 pF each. The start-up figure (tail
currents 20 us after the ramp against their final values) rose from 0.0012 %
to 0.195 % at tt with the well bias in, still inside its 1 % row. The slow
well is the likely cause. It was not probed.

22. f0 range argument
=====================

The out-of-reach argument for the f0 range rested on the slip described in
note 1. The range was met in this revision without a change aimed at it. Its
margin (0.05 % at ff_hot, -40 C) comes from the bow left by the bias, which
the curvature-corrected reference of the next revision is meant to reduce.

23. Bias replica's gate on the input
====================================

Moving the bias replica's gate from vcm to the input held the tails within
0.12 % at ss_cold with the input at 0.5 V, but it also put the signal on
pbias. pbias carries the gates of 22 tail units and follows the replica loop
with a lag, and at ff_hot the replica device leaves saturation at 1.98 V, so
f0 then moved with vdd by 2.06 %/V on the extracted core against the 2 %/V of
the f0_line row (0.35 %/V with the gate on vcm, schematic). The gate went back
to vcm, and the wider well clamp of note 21 recovers the tail hold.


24. Input pole tied to the pair gates
=====================================

The driver's source resistance adds to the input pole's resistor, so f0 moved
-0.5 %/kohm of source with the 52 kohm pole. A first cut of 205 kohm on one
1.25 pF unit cut that to -0.1 %/kohm, but the pair and clamp gates on vinf
then set a large part of the pole. vout's coupling through gm1's and gm3's
gates raised Q at tt from 0.717 to 0.741, the gates' capacitance grew with
temperature and drooped f0 at 125 C by 2 % at tt, and the hot wells'
recovery after start-up reached vinf through the clamp gates and moved f0 by
1.3 % at ff_hot 30 us after the ramp (schematic core with ota and bias_mirror
extracted). The pole was settled at about 76 kohm on three units, where the
source term is about -0.3 %/kohm, and C1 holds one unit more for the
coupling's rise of Q.

25. Input pole off a single RC in the model
===========================================

The model bench measured the pole as one time constant from vinf's phase at
f0 and refused a magnitude more than 2 % off. With 205 kohm the magnitude was
4.4 % off at -40 C, because the pair gates couple vinf to vout (about 0.17 pF)
and to n1 (about 0.08 pF). The model now carries both couplings as capacitors
in a capacitance matrix of vinf, n1 and vout, and the bench reads them, the
pole's resistor and its capacitance from the vinf row of the filter's nodal
admittance at f0.

26. Replica gates on the input pole
===================================

The sixteen clamp replicas of the well pre-charge first had their gates on
vinf at all times. Their 640 um2 of gate loaded the input pole and moved f0
at tt from 194.36 to 192.48 kHz (extracted core). A switch now connects them
to vinf only during the pre-charge and opens first at release.

27. Stacked source on pbias at start-up
=======================================

A stack of four 1/20 pfets on pbias fed the clamp replica with 12 to 40 pA at
16 to 22 us instead of its 1.2 nA, because pbias's step of 0.7 V at start-up
coupled the stack's inner nodes down to about -1.2 V, and nanoamps take tens
of microseconds to recover them. One 1/20 pfet now feeds all sixteen replica
fingers. The sink and bleed stacks of well_bias start late for the same
likely reason, which was not checked.

28. Wells released while the filter settles
===========================================

A pre-charge driver that could only pull up left the wells at 153 to 169 mV
of forward bias at tt instead of 233 mV, because wells released while the
filter settled followed their pairs' common source upward through
capacitance. A push-pull follower now holds them until release, 3 to 10 us
after the bias is up. When hot it holds them below their junction level, and
they recover with a time constant of about 10 us, which costs about +0.3 % of
f0 at 30 us at ff_hot.

29. Release too close to the step
=================================

With the release 2.5 us before the settle bench's step at tt, f0 read 0.64 %
low although the wells were within 5 mV, because the release kick on vout was
still decaying at the step. A timer capacitor of half the size brings the
release at least 4 us before the step at every corner and crossing.

30. Model bin edges in the curvature branches
=============================================

An nfet of 0.42/20 as the hot branch's diode made the reference bench's
power-up operating point fail at ss_cold, with both gmin and source stepping
failing. Both 0.42 um and 20 um are bin edges of the kit's model. Every device
of the branches now sits inside a bin, away from its edges.

31. Cold branch following the pfet against the nfet
===================================================

The first cold branch (a pfet and an nfet diode fed from a 2/10 pfet) scaled
by 2.09 at sf and 0.38 at fs, so TC_eff at sf reached 204.8 ppm/C with the
cold end overcorrected by 2.2 %. A 0.5/10 feed also failed to track the
reference current over temperature. Feeds of 7.5/19 in the mirror's own bin
and a denser stack brought sf to 136 ppm/C. The kept design trades part of
that back (174 ppm/C at sf) for a lower f0 ceiling at ff_hot.

32. Passive corner moving the slope that holds gm flat
======================================================

With the resistors 13 % low the pairs need about 135 ppm/K more tail slope to
hold gm flat than at the typical corner, and the MOS corners barely move that
need. Neither the resistor mix nor the curvature branches follow the passive
corner, so the corners and crossings where resistors and transistors part
read 150 to 174 ppm/C while tt reads about 60.

33. A flat mirror shifting f0's slope
=====================================

The former 8/4 sink ran at 0.2 to 0.35 V of VDS against the diode's 0.6 V,
so its ratio rose 2.8 % from -40 to 125 C, and the resistor mix had absorbed
that drift. The long strong-inversion stacks of the fourth revision copy
nbias flat, so f0_tc rose by 35 to 80 ppm/C and f0 at ff_hot and -40 C
reached 262.2 kHz (extracted core). The slope was restored by the hot
curvature branch's strength, not by putting the drift back.

34. Replica pair device left at six fingers
===========================================

When the replica was fed with twice the reference current, its six-finger
pair device ran at twice the pairs' density, and csr sat 22 to 47 mV above
the tails' cs. Twelve fingers brought it to within -5 to +0.4 mV. The six
added instances moved every later mismatch draw, so the sign-off seeds read
0.695 % of f0 spread before and 0.908 % after, which shows how far one set
of 30 seeds can move.

35. Latch-up rule in a wide tail row
====================================

Seven 42/3 tail units in one well put the middle of the row more than 15 um
from its n-tap ring, which Magic's rules refuse (LU.3). The OTA's tail and the
bias mirror's replica are each drawn in two wells.

36. Merged via cuts at the tail riser
=====================================

With the taller tail, the tail's cs track landed 0.1 um from the pair's lower
cs track, and the riser's two via2 cuts merged (KLayout via2.1a_b). The
tail's cs track now runs at the height of the pair's cs track, so the riser
lands once.

37. Narrow load mirror reading as a gm drop
===========================================

A 2/12 load mirror cut its share of f0's spread by 1.9 times, but near the
0.3 V output level it left saturation and read as a drop of gm: f0_level
reached 3.9 to 5.0 % and the OTA's gain fell to 39.3 dB at ff_hot. A 6/9 load
was kept.

38. A third-order response read as second order
===============================================

Every bench read f0 where vout's phase crossed -90 degrees and Q as
|H(f0)|/|H(DC)|, which equal the pole pair's f0 and Q only for a second-order
response. The input pole near 490 kHz made the filter third order, and C1 and
C2 (15 and 3 units of 1.25 pF) had been set on that reading, so at tt the
reading gave 196.6 kHz and Q 0.714 while the pole pair sat at 284.7 kHz with
Q 0.584 (extracted core). The pole's resistor also drifted with temperature,
so the -90 degree reading hid a pair f0 that rose 2.5 % toward 125 C
(TC_eff 163 ppm/C at tt against the 32 ppm/C read).

f0 and Q are now read on the complex pole pair of a rational fit of each
response (benches/pole_pair.py), and the model reads its own pair. C1 and C2
are 20 and 8 pF in 1 pF units, and the pole moved to about 1.1 MHz (19 kohm,
7 pF), which keeps the stop band at -51.2 dB at ff_hot and the pass band
within 0.14 dB of second order at 200 kHz. The pair's own drift then needed a
higher pair density: fingers of 1.4 um instead of 1.06, 3 % high_po, and the
curvature branches at 16.7/3 and 0.5/11.85.

Four things failed on the way. Fingers of 1.6 um flattened f0 best but left
the tails 86 mV at ss_cold with the input at 0.5 V, and tail_hold read
2.21 %. The settle bench's raw half crossing read 2.4 % at ss_cold, because
the slower filter still settles from power-up by 1.5 mV at 30 us, so the bench
now subtracts the same power-up without the step. Lowering the current by
the reference's resistor left the core 1 to 2 % short of its final current at
30 us at the cold crossings, so the output copy xp5 was narrowed instead. And
the model, whose transconductances had no lag, sat 1.7 to 2.2 % below the
transistors' pair, so each OTA's lag from the block run now enters the
model's capacitance matrix as a transcapacitance (0.03 % left).

f0's spread under mismatch reads 0.755 % on the pair against 0.557 % at the
-90 degree point, because that point moved less than gm. Three attempts to
bring it under the 0.7 % of f0_sigma broke the reference's start-up (record
Mismatch at the extreme corners, section 5).

