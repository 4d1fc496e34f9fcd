=========================================
hopsack-biquad design review of the plan
=========================================

1. Findings
===========

The findings below come from a review of the plan made before design work,
from the kit's model cards and a DC sweep of pfet_01v8, from a second review of
the plan, whose cases are S1 to S3, and from a review of the plan for closing
the corners and drawing the core, made by reading the landed netlists, benches
and the sign-off command's documentation (R10 to R14), and from a review of
the first release with runs on its extracted core and of the revised plan
(R15 to R21), and from a review of the vin-referenced release with runs on its
extracted core and of the plan for the next revisions (R22 to R31), and from a
fit of the fourth revision's response (R32). The table below gives each
finding that held, its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - pfet_01v8 needs 1.18 to 1.29 V of VSG at ss, -40 C for a pair at
       moderate inversion, which leaves a tail at 1.62 V and a 0.4 V gate
       with 40 mV or less.
     - serious
     - Pairs run at 15 to 30 nA/sq with wide weak-inversion tails, and the
       headroom at ss, -40 C, 1.62 V is the first filter of every size.
     - ``headroom`` bench and its project row (tail VSD with the input at
       0.5 V, ss_cold).
   * - R2
     - The mobility exponent alone predicts a required tail coefficient
       near 1/T at every level, so no level would match a reference below
       1/T.
     - serious
     - The level is set from ngspice sweeps of gm of the real pair
       geometry at the reference's current over -40 to 125 C at tt, ss
       and ff, and the fitter carries a slope-factor coefficient.
     - ``make gztc-runs`` (recorded under ``runs/gztc``), ``f0_tc`` and
       ``f0_tc_typical`` rows.
   * - R3
     - The reference's coefficient is about 150 ppm/K below 1/T minus
       TC_R, because the nfet's slope factor and body effect move the
       resistor voltage.
     - serious
     - TC_ref is measured on the reference with its next stage over nine
       temperatures at every corner, and the resistor mix is set from the
       whole filter's f0 drift.
     - ``ref`` bench and its project row on TC_ref.
   * - R4
     - A start-up sized by leakage takes tens of ms, and one held under
       1.5 nA takes 16 to 30 us after the ramp.
     - serious
     - A switched start-up injects 50 nA or more until the reference
       passes about half its current, then turns off.
     - ``bias_startup`` row at every corner, project row on the start-up
       branch current.
   * - R5
     - ``bias_settle_pct`` alone passes a dead reference and a start-up
       that never releases, and the supply-current row is max-only.
     - serious
     - The startup bench also compares the settled currents with the
       running operating point and prints 100 beyond 10 %, the start-up
       branch current is its own figure, and idd has a lower bound at
       every corner.
     - Planted fault ``no_startup`` (must fail ``bias_startup``), project
       rows on ``startup_na`` and ``idd_ua``.
   * - R6
     - At ff_hot the resistor and MIM corners raise f0 by 24 to 29 %, so
       a nominal at the top of its window reaches 261 to 266 kHz.
     - serious
     - The nominal is centred at 196 to 198 kHz.
     - ``f0_range`` and ``f0_nominal`` rows.
   * - R7
     - Tail VSD rises about 0.17 V over temperature while the bias diode's
       falls, about 230 ppm/C of f0 with weak-inversion tails.
     - serious
     - The pbias diode is replica-biased through a copy of the pair device
       with its gate at vcm, and the reference's mirror is cascoded.
     - ``f0_tc`` row at every corner, ``ref`` bench.
   * - R8
     - A reference coefficient at either end of the range solves to a
       level of 0 or infinity, and alpha_mu = -1 is flat.
     - minor
     - The solver refuses levels outside 0.01 to 1e4 and the degenerate
       case.
     - Unit tests of the solver.
   * - R9
     - Two pair inputs on vout add about 0.35 pF (f0 -1.7 %, Q +1.7 %),
       and the high_po tc2 adds about 25 ppm/C of curvature.
     - minor
     - C2 is reduced by the input and junction capacitance of vout, and
       tc2 has its own budget line.
     - ``q_nominal`` and ``f0_tc_typical`` rows.
   * - S1
     - A 3-sigma offset of the reference pair (about 4 mV of its 54 mV)
       raises TC_ref by about 250 ppm/K, which no run without mismatch
       sees.
     - serious
     - The reference pair (100 um2 units) and mirror (800 um2 a branch)
       are sized for mismatch, and f0 drift is measured on every mismatch
       sample.
     - Project row ``f0_tc_mismatch`` (``match`` bench, 30 samples,
       mean plus 3 sigma at most 400 ppm/C).
   * - S2
     - The high_po heads carry no temperature coefficient in the kit's
       model. Leaning on them hides up to 250 ppm/K of real drift.
     - serious
     - One long high_po segment keeps its head near 1 % of R.
     - Project row ``f0_tc_heads`` (``ac_heads`` bench, the body's
       coefficient applied to the head).
   * - R10
     - Once ota is drawn, its extracted netlist renumbers its devices, so
       the startup bench's probes of the tail devices fail, and
       bias_startup, the supply-current rows and the no_startup fault lose
       their figures.
     - serious
     - The benches read each tail through a replica unit on pbias with
       its drain held at that OTA's cs, and read the reference, which
       stays schematic, by its device probes.
     - ``bias_startup``, ``supply_current`` and ``tail_step_ringing`` on
       the extracted core, and the ``no_startup`` fault, which reads
       100 % at every corner with the drawn ota.
   * - R11
     - A slip planted in the netlist of a drawn block changes nothing that
       is simulated, because the extracted layout replaces it.
     - serious
     - The fault that moves a figure of the model makes the generic_po
       segment of ptat_ref, which stays schematic, 15 % short (10 % until
       the third revision, whose lower nominal left that slip too close to
       the window's edge).
     - The ``ref_resistor_short`` fault, which puts the model's f0 at tt
       outside ``model_f0_nominal`` (194 to 206 kHz).
   * - R12
     - Dummy fingers tied to their own gate sit on a drain strip, so LVS
       keeps them as extra devices and fails.
     - serious
     - Every dummy has its gate, source and drain on one net (cs, vdd or
       vss), and the pair's dummies stand on diffusion of their own.
     - LVS of ota in its analog configuration, and ``f0_nominal`` on the
       extracted core.
   * - R13
     - The drift budget shared out less than the measured curvature, and
       the real margin at ss_cold was about 68 ppm/C.
     - minor
     - The budget starts from the measured figures of each corner, and
       f0_tc was run at all three corners after the reference's mend,
       the wide resistor and the extracted core.
     - ``f0_tc`` at every corner, ``f0_tc_mismatch`` and ``f0_tc_heads``.
   * - R14
     - One contact missing among thirty on a strip fails neither DRC nor
       LVS, so a layout fault of that kind catches nothing.
     - minor
     - The planted layout fault leaves out the whole contact column of one
       drain strip of the pair, which opens that finger's drain.
     - Fault ``ota_drain_contacts`` in the ota configuration, caught by
       LVS.
   * - R15
     - gm2 and gm3 referenced to vcm are steered by a quasi-static input:
       at tt f0 fell from 197.4 to 140.9 kHz (Q 1.01) with the input at
       0.5 V, and a 10 mV step from 0.5 V overshot 17.8 %.
     - serious
     - gm2's − input and gm3's + input take the input, so every pair sits
       balanced at any level and gm2 and gm3 see only the loop's error.
     - ``levels`` bench with its rows f0_level, q_level, tail_hold and
       level_step_overshoot at every corner, and the ``thd`` row.
   * - R16
     - The response levelled off at about −39 dB from 3 to 100 MHz
       through each pair's common-source node and gate capacitance, and
       the pairs rectified an interferer into a DC shift of vout.
     - serious
     - An RC pole (52 kohm high_po, 6.25 pF MIM) ahead of all three input
       connections, and the pair's gate area halved at the same density.
       C1, C2 and the reference current were retuned for the pole's
       phase.
     - ``stopband`` row (≤ −45 dB from 5 to 100 MHz) at every corner and
       the ``interferer`` figures that CI prints at every corner.
   * - R17
     - The 40 mV headroom row passed a tail that carried 12.9 % less than
       at rest, with 42.2 mV of VSD at ss_cold and a 0.5 V input.
     - serious
     - The requirement is held on the current itself. The headroom row
       stays as well.
     - ``tail_hold`` row (≤ 2 %) at every corner, and the ss, 1.62 V,
       −40 C crossings in the crossing record.
   * - R18
     - The out-of-reach argument for the f0 range used 261 kHz where
       194 × 255.8 / 197.4 gives 251.4 kHz.
     - serious
     - The argument was corrected and out_of_reach taken off. With the
       pole, the well bias and the retune the range is met on the
       extracted core, with 0.05 % of margin at ff_hot.
     - ``f0_range`` and ``f0_nominal`` rows on the extracted core.
   * - R19
     - With gm2 and gm3 both on the input, a gm2–gm3 mismatch leaves a
       term in the numerator, so Q follows that mismatch twice as hard.
     - serious
     - The tails were given twice the area at the same W/L before
       anything was redrawn (Q σ 2.59 % to 2.19 % on the schematic at
       tt). With the pole in, Q σ is 1.24 % on the extracted core.
     - ``q_sigma`` at tt, and the 30-sample runs at ss_cold and ff_hot in
       the mismatch record.
   * - R20
     - A capacitor on the common-source nodes lowered the stop band but
       made the interferer's DC shift several times worse.
     - serious
     - No such capacitor is used. The input pole keeps the interferer
       out of the pairs.
     - ``stopband`` row and the ``interferer`` figures at every corner.
   * - R21
     - Neither the tail's geometry, nor a lower pair density, nor a fixed
       well forward bias gives the tails their headroom at the 0.5 V
       input when cold, and the OTA had no well port.
     - serious
     - Each pair's n-well has its own port and its own well bias, a
       sub-nanoamp sink through a clamp on the input level. The forward
       bias is about 0.24 V when cold and 45 mV at 125 C, and the
       junction current stays under 0.04 % of the tail.
     - The well current record at −40, 27 and 125 C at ss and ff,
       ``tail_hold`` and ``f0_tc`` at every corner.

   * - R22
     - A 97 % high_po mix, which restored the slope after a subtracting
       branch, widens the resistor corner and adds about 1.8 % to f0 at
       ff_hot, which costs the window what the bow gains.
     - serious
     - Two curvature branches (one for the hot end, one for the cold end)
       sink from nbias, and the mix moved to about 18 % high_po, so the
       reference current rises 16.0 % at res low against 16.5 % before.
     - ``f0_range`` and ``f0_nominal`` after the branches, the ``ref_bend``
       row, and the attempt records on the stretch row.
   * - R24
     - f0 held only for the benches' 1 kohm source and exactly 2 pF: the
       52 kohm pole moved f0 by -0.5 %/kohm of source and -0.42 % per
       100 fF of load, inside a window 0.23 % wide.
     - serious
     - The pole resistor is about 76 kohm on three MIM units at the same
       frequency (about -0.3 %/kohm), the bow is corrected, and the
       datasheet states a source of 0 to 1 kohm and a load of 2.00 to
       2.05 pF.
     - ``drive`` bench with ``drive_f0_range``, ``drive_q_range`` and
       ``drive_f0_nominal`` at a stiff source with 2.00 pF and at 1 kohm
       with 2.05 pF.
   * - R25
     - f0 had a mismatch spread of 1.49 % at tt, and the highest of 30
       samples at ff_hot reached 267.4 kHz.
     - serious
     - The bias chain was ranked block by block and resized: long
       strong-inversion stacks for the nbias diode and the sink, larger
       tail and replica units, a larger load mirror, twice the area for
       the reference pair and its PMOS mirror. f0 σ/mean is 0.56 % at tt.
     - Project row ``f0_sigma`` (30 samples at tt, at most 0.7 %), and
       the 30-sample runs at ss_cold and ff_hot in the mismatch record.
   * - R26
     - The wells took about 2 ms to settle after a cold power-up, so f0 was
       about 1 % low at 30 µs (extracted core) while ``bias_startup`` read
       settled.
     - serious
     - A new block ``well_charge`` holds every well at a buffered copy of
       the clamp's level until the bias chain runs, then releases it.
     - Project row ``settle_f0`` (f0 from a 10 mV step 30 µs after the
       ramp starts against settled, within 1 % at every corner) and
       ``precharge_off``.
   * - R27
     - A pole moved to 1 MHz reads Q of 0.779 at the -90 degree point and
       fails ``q_nominal``.
     - serious
     - The pole stays near 490 kHz, and C1 (15 units) and C2 (3 units)
       stay where that reading puts Q.
     - ``q_nominal``, ``q_range`` and ``drive_q_range``.
   * - R28
     - A 2.0 to 2.1 pF load costs about 0.4 % of f0 whatever the pole does,
       so the ends could not be budgeted at x1.002.
     - serious
     - The load window is 2.00 to 2.05 pF, and both ends are held by rows
       rather than a budget.
     - ``drive`` bench rows.
   * - R29
     - The hand budget of f0's spread left out terms and did not close at
       0.7 %.
     - serious
     - A run with one group's mismatch at a time ranked every term on the
       extracted core. It found two terms that the hand budget missed, the
       reference's PMOS output copy and the OTAs' load mirrors, and both
       were enlarged.
     - ``f0_sigma`` and the ranking in the mismatch record, section 4.
   * - R30
     - Degenerated tails cost cold headroom, and the tail sense units would
       not see the resistor.
     - serious
     - No degeneration is used. The tails and the replica grew in area at
       the same density, and the sense units of the benches follow the new
       unit (42/3).
     - ``tail_hold`` at every corner and at the ss, 1.62 V, -40 C
       crossings, ``bias_startup`` and ``headroom``.
   * - R31
     - A current boost on a well overshoots the clamp level and recovers in
       0.3 to 1 ms.
     - serious
     - The wells are pre-charged by voltage from a replica of the clamp
       through a push-pull follower, and released by a timer that starts
       only once the bias chain runs.
     - ``settle_f0`` at every corner and at the crossings, with each
       well's forward bias printed at 30 µs and settled.
   * - R32
     - The input pole made the filter third order, so the -90° reading hid a
       pole pair at 284 kHz with Q 0.58.
     - critical
     - f0 and Q read on a fitted pole pair. C1 20 pF, C2 8 pF, pole 1.1 MHz.
     - the f0 benches and the model bench

The second review's case S3 (no level matches the reference) did not hold for
this kit. The measured coefficient that holds gm flat runs from about 800 to
2800 ppm/K between 3 and 100 nA/sq, and the reference reaches 2017 to
2391 ppm/K, so the ranges overlap. The tool refuses a pair of measured ranges
that do not overlap before any sizing. The slope left by the chosen level is
part of the measured TC_eff of f0.
