.. ------------------------------------------------------------------
.. design_review.rst    findings against the plan and their cover
.. ------------------------------------------------------------------

==========================
rungm design review table
==========================

1. Findings of the first review
===============================

The plan was read against the specification before any design work, and
each finding below changed it. The table gives the failing case, its
severity, the fix and the test or run that covers it. A test that belongs
to a later part is marked as not built, with the pending row that holds it.
The figures of the failing cases are the hand calculations of Design
review of the architecture, section 1, under the same finding number.
Figures of the covers name their run, R1 to R13, as listed in section 7.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - cover
   * - 1
     - Beta of the pnp falls with current, so a fit of the recovery from
       1 nA to dark returns (1 - k) alpha and t0 / (1 - k), and charge on
       the emitter-base junction and the loop's own settling add to t0.
       A constant-beta prediction misses t0 by 1.3 to 1.7 times (tt).
     - blocker
     - Predict alpha_rec and t0_rec with k from the pnp table over the fit
       window, count every charge that moves with the base, and start the
       fit after three loop time constants.
     - Agreement of ``rungm verify`` on the recovery bench. Not built yet
       (``rungm:agreement``, ``rungm:bench_recovery``).
   * - 2
     - A constant-gm bias gives gm in proportion to 1/R, and the high-R
       corner raises the resistor by 15%, so settling at ss with high R
       reaches 1.54 us against 1.5 us before slewing.
     - blocker
     - Size the OTA for tau of at most 0.12 us at ss with high R, still
       under 80 uA.
     - ``settle`` bench through ``signoff run`` at ss. Not built yet
       (``frontend:spec:settling``). ``rungm size ota`` sizes the input
       pair for 1.25 times the 95.0 uS that the time constant needs at
       ss, and one input device gives 143.3 uS there (R12), at 30.5 uA of
       supply at ss and 50.6 uA at ff_hot.
   * - 3
     - The bench measures from the wait time while the prediction started
       from the start-up time, and floating nodes in power-down leak
       towards VSS and need 0.5 us to recharge.
     - blocker
     - Reset switches hold every node at VCM in standby. The prediction is
       max(t_wait, t_start) + t_slew + ln(step / 1 mV) tau, and the bench
       also prints the start-up time.
     - ``settle`` bench and ``rungm verify``. Not built yet
       (``rungm:bench_ota``, ``rungm:agreement``).
   * - 4
     - With the stack inside the loop, a short across the upper feedback
       nfet killed the loop and the slope fell to zero rather than to half.
     - major
     - The emitter is held by a differential gain stage on the mirror
       gate, and the mirror copies the emitter current into a diode-
       connected stack, so the short leaves one working diode.
     - Faults ``upper_nfet_short_lvs`` (fails lvs) and
       ``upper_nfet_short_slope`` (fails the slope row) in
       ``signoff run``.
   * - 5
     - A reversed CMFB sense keeps the equilibrium of the common-mode loop
       but not its sign, so an operating point can sit on the unstable
       equilibrium and read a small error.
     - major
     - The ``cm`` bench is a transient from EN low with a 20 mV kick, and
       the ``cmfb`` bench fails unless the DC loop gain is negative
       feedback.
     - Fault ``cmfb_sense_reversed``. Not built yet
       (``rungm:fault_cmfb_sense_reversed``, ``rungm:bench_ota``).
   * - 6
     - A pfet_01v8 follower clips above about 0.65 V of receptor output
       (tt), so the readout sees zero over the top two decades.
     - major
     - The buffer must cover 0.15 to 1.1 V at every corner, with a
       pfet_01v8_lvt follower in a source-tied well or a unity-gain
       buffer.
     - Frontend bench across the window at ss and ff_hot. Not built yet
       (``rungm:bench_frontend``).
   * - 7
     - At 10 nA the emitter and the loop node both integrate, and the
       receptor loop keeps 10 to 20 degrees of margin against the 60
       degree stretch row (hand calculation at 10 nA, no corner named).
     - major
     - PHOTO may carry added base capacitance, and the sizing predicts the
       margin at each decade.
     - ``loop`` bench at every decade in ``signoff run`` on the
       extracted receptor at every corner (rows ``receptor_stability``
       and ``receptor_pm``). The sizing's own prediction is not built yet
       (``rungm:receptor_sizing``).
   * - 8
     - With no device table at ff 85 C, a slope scaled from 27 C missed
       the probe by 8 mV/decade near the top of the window (248 against
       240 mV/decade at ff 85 C).
     - major
     - Tables at the four sign-off corners, with a temperature column.
     - ``rungm tables`` at the four corners with a temperature column,
       and its pytest tests. The slope row at ff_hot on the extracted
       receptor is built. The stack model reads the ff_hot tables and
       ``rungm stack --check`` in ``make test`` holds it within 2% of V2
       there. A sizing that reads the ff_hot pnp table is not built yet
       (``rungm:receptor_sizing``).
   * - 9
     - kT/C noise with 1 pF sampling capacitors, about 0.36 mV rms at
       the differential output, is about a third of the 1 mV settling
       band.
     - minor
     - Cs stays at 1 pF or more, and the datasheet gives the noise.
     - Datasheet noise figure. Not built yet (``rungm:datasheet``).

The review also agreed that dropping body effect from the stack model
moves the predicted alpha by only 10 to 15%, inside the 20% agreement
(Design review of the architecture, section 2). The fault
``stack_no_body_effect`` is therefore caught by ``rungm stack --check``,
which holds V2 within 2% at three currents and every corner, and is a
command fault in ``signoff run``. An agreement on alpha alone would not
catch it. Under the fault the model moves V2 by -10.1 to -13.0% at the
three check currents of every corner, except at 10 pA at ff_hot, where it
moves by -3.59%. The slope from 100 pA to 100 nA falls by 8.3 to 10.0%
(R7).

2. Cases of the second review
=============================

A second reading of the plan gave four cases. Each held for the plan as
written. The receptor is the only block built so far, so the third case
was run on it and the others stay as rules for the parts that are not
built, each with its own pending row. Figures name their run (section 7)
or the hand calculation that gives them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 28

   * - #
     - case
     - rule for the part
     - cover
   * - 1
     - With every node reset to 0.9 V, the input plates of Cs step to the
       buffered receptor outputs. At ff_hot and 10 pA these sit near
       0.18 V (0.184 V on the receptor as first landed, R3, and 0.173 V
       on the compensated one, R1). By charge division with Cs four times
       Cf, the summing nodes fall by 0.8 x 0.72 V to about 0.32 V (hand
       calculation, without the input pair's own capacitance) and the
       nfet input pair is off.
     - In reset both Cs input plates connect to the reference buffer, and
       after release only the signal side switches to the signal buffer.
       The frontend bench runs with the reference at 10 pA and at 10 nA.
     - Not built yet (``rungm:case_input_common_mode``). The OTA's tail
       current falls by 10% at an input common mode of 0.69 to 0.72 V
       (R13), so its input pair is indeed off at 0.32 V.
   * - 2
     - SAMPLE falls on the edge that enters standby, where reset shorts
       the outputs and EN powers the OTA down, so a track-and-hold closed
       by SAMPLE holds a discharged output.
     - One clock after READ holds EN = 1, RST = 0 and SAMPLE = 0. The
       falling edge of SAMPLE is the sampling instant, and the readout
       bench measures ``sample_error_mv`` there.
     - Not built yet (``rungm:case_sample_edge``).
   * - 3
     - Enabling a buffer puts gate charge on OUT, and a dim receptor
       cannot recover before the sample. The ``kick`` bench puts 1 fC on
       OUT. At tt on the extracted receptor as first landed it moves OUT
       by 31.9 mV, and 1.5 us later 9.01 mV is left at 160 pA against
       -0.0986 mV at 1 nA (R2). Times the gain of 4, that is about 36 mV
       of output error against the 1 mV row. The compensated receptor
       leaves 8.96 mV and +0.0332 mV (R1, tt).
     - The frontend bench runs a full EN cycle with real receptors and
       buffers, and bounds the sampled output against 4 times the OUT
       difference before EN. The buffer input is designed to meet it.
     - The ``kick`` bench prints the figures (``kick_dim_mv``,
       ``left_dim_mv``) in ``signoff run`` at every corner on the
       extracted receptor, read from their own records, and the bench
       fails when a record is missing or garbled or the kick is not above
       zero. No row bounds them. The frontend bound is not
       built yet (``rungm:case_buffer_kick``).
   * - 4
     - The ``cm`` bench of the plan tests differential outputs of
       +-0.4 V, but the readout swings +-0.7 V, where both CMFB sense
       pairs are fully steered and the common-mode loop gain is zero
       (reading of the plan, no run).
     - The ``cm`` bench runs at differential outputs of -0.7, 0 and
       +0.7 V with the same 30 mV limit, and the sense pairs are sized
       for 0.35 V per side.
     - ``rungm size ota`` sizes the sense pairs for 0.35 V a side (ten
       10 / 0.5 um devices, 17.6 um resistors). In open loop at 0.35 V a
       side the output common mode lies 5 to 8 mV below VCM (R13). The
       ``cm`` bench is not built yet (``rungm:case_cm_swing``).

Over the four corners the receptor as first landed leaves 7.38 to
9.81 mV at 160 pA (R2), and the compensated one 7.41 to 9.75 mV (R1,
``left_dim_mv``). The buffer case is set by the stack on OUT, not by the
emitter loop, so the compensation left it where it was.

3. Findings of review runs on the landed receptor
=================================================

The receptor of the first landing was run outside CI on its schematic and
extracted netlists. The failing case and the findings that it led to are
listed below. The figures of the failing cases of findings 10 and 11 are
those of Design review of the architecture, section 3, at tt. The covers
name their own runs (section 7).

The failing case was the schematic receptor at tt, 1.8 V, IBIAS 20 nA and
gmin 1e-15, with Iph held and 10 fC put into PHOTO at 20 us. The ring
bench repeats it on the same design (R5). From 200 to 300 us OUT swings
from 0.382 to 0.427 V at 10 pA and from 0.681 to 1.170 V at 10 nA, and
it is flat at 100 pA and 1 nA. These peak-to-peak swings, 44.6 and
488.6 mV, differ from the review's 51 and 467 mV, whose deck and time step
are not known here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - cover
   * - 10
     - The emitter loop is unstable at both ends of the range. A 10 fC
       kick into PHOTO leaves 51 and 467 mV peak to peak on OUT 200 to
       300 us later at 10 pA and 10 nA (tt), and the probe at the mirror
       gate gives a negative margin at both. Every bench that signed the
       receptor off was an operating point.
     - blocker
     - A loop bench at every decade on the extracted netlist, a ring
       bench, and the binding rows ``receptor_stability`` (45 degrees)
       and ``receptor_ring`` (1 mV). The loop is compensated with three
       30 x 30 um MIM units on PHOTO (5.45 pF) and a 10 / 9 um nfet
       capacitor on g (0.65 to 0.69 pF), the gain-stage pair and load are
       made smaller, and its tail is lengthened to 4 um (13.5 nA against
       19.7 nA at 1 nA). These figures are at tt (R8). The range change
       of finding 18 has since replaced this compensation.
     - ``loop`` and ``kick`` benches in ``signoff run`` at every corner:
       least margin 60.81 degrees at ff_hot and ring at most 0.0051 mV
       (R1). On the landed receptor the same benches read no margin at
       10 pA at tt, ss and ff (a phase lead of +139.2 to +139.9 degrees
       at the crossing), -32.38 degrees at ff_hot, and rings of 430.5 to
       446.3 mV (R4).
   * - 11
     - ngspice's default gmin of 1e-12 S across the reverse-biased
       collector-base and MPE drain junctions feeds about 1 pA into the
       base and the emitter, and holds OUT near 145 mV in the dark where
       28 mV is right (tt, 10 ms).
     - major
     - Every deck of the receptor sets ``.option gmin=1e-15``.
     - ``transfer``, ``kick`` and ``loop`` decks. The recovery bench is
       not built yet (``rungm:bench_recovery``).

4. Review of the stability change
=================================

Design review of the architecture, section 4, holds the findings of a
hand calculation of the stability rows, the compensation and the sizing
that follows, against the specification and the plan. They are listed
below under the same finding numbers, and the figures of their failing
cases are those hand calculations. The covers name their own runs
(section 7).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - cover
   * - 13
     - A plain peak-to-peak of OUT over a late window counts settling as
       ringing. With 3 pF on PHOTO a 10 fC kick at 1 nA drifts 0.9 to
       1.2 mV between 200 and 300 us and fails ``receptor_ring`` on a
       receptor with 50 degrees of margin.
     - blocker
     - ``ring_mv`` is the peak-to-peak of the residual after fitting the
       expected settling, an exponential with Iph held and a - b ln(t + c)
       in the dark.
     - ``tests/test_ring.py``: clean decays read under 0.1 mV, a sine on
       top reads its own peak-to-peak within 10%, and a missing, garbled
       or short record fails.
   * - 14
     - A loop model of poles alone misses the base zero at
       Iph / (UT C_base), which carries most of the phase at 10 nA once
       PHOTO is loaded, and reads 78 degrees where the bench gives -15.
     - major
     - The model keeps r_e in series with (beta + 1) C_base and is
       compared with the bench in margin at 10 pA and 10 nA.
     - ``rungm/loopmodel.py`` against the ``loop`` bench in the receptor
       design notes: within 0.2 degrees at 10 nA and 2.7 to 4.2 degrees
       optimistic at 10 pA (tt and ff_hot, schematic, R6).
       ``tests/test_loopmodel.py`` checks a crossing and margin by hand.
   * - 15
     - MOS and n-well capacitors give much less than their oxide value at
       these nodes. A pfet capacitor on g sits at the subthreshold VSG of
       MPE, an nfet capacitor on PHOTO is depleted at 10 nA, and 3 pF of
       n-well adds about 0.5 nA of leakage at 85 C.
     - major
     - MIM on PHOTO and an nfet capacitor from g to VSS, whose gate sits
       at 0.8 to 1.2 V. The sizing file refuses an nfet for CB.
     - ``loop`` and ``kick`` benches on the extracted receptor; slope and
       conformity at ff_hot in ``signoff run`` (238.9 mV/decade,
       4.37 mV, R1).
   * - 17
     - A schematic fall-back for the loop bench cannot sign off a row held
       on the extracted receptor, and a few fF on the emitter move the
       10 pA margin by several degrees.
     - minor
     - The loop bench edits the extracted netlist, moving the gates of
       MPE and MPA onto a probe net, and a failed edit fails the bench.
     - ``tests/test_loop.py`` (the edit finds exactly the two gates and
       fails on a missing net, a missing gate, a third gate and a
       garbled device). Extraction moved the 10 pA margin by 13.0
       degrees at tt and 7.5 degrees at ff_hot (R6 against R1).

5. Findings of review runs on the compensated receptor
======================================================

Design review of the architecture, section 5, holds the findings of runs
on the compensated receptor beyond the decades that its benches covered,
and section 6 those of a hand calculation and a small loop model of the
range change that followed. They are listed below under the same finding
numbers, and the figures of their failing cases are those of that
review. The covers name their own runs (section 7). Finding 19 stays in
that review alone, because the loop bench already gives the margin.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - cover
   * - 18
     - The loop held only from 10 pA to 10 nA. At tt it read -6.7
       degrees at 1 pA and 19.0 degrees at 100 nA, a dark recovery broke
       into a growing oscillation once the emitter current fell to a few
       pA, and a step of a tenth at 100 nA overshot by 58%. The fixed
       tail kept the crossing still while the base zero and the emitter
       pole moved with the light.
     - blocker
     - MT copies half the stack current, so the crossing follows the
       light. The loop and kick benches run with no photocurrent, at
       10 fA and at every decade from 1 pA to 100 nA, and the dark run
       goes on to the corner's own floor.
     - ``loop`` bench in ``signoff run``: least margin 71.5, 76.4, 64.0
       and 85.7 degrees at tt, ss, ff and ff_hot (R9). ``kick`` bench:
       ring at most 0.0062 mV, overshoot of a tenth step 0.00% at
       100 nA and 0.01 to 1.86% at 1 pA (R9).
   * - 20
     - The shielded receptor runs on leakage alone, and the margin falls
       with the ratio of tail to emitter current, so a fixed part of the
       tail that passes every bench down to 1 pA still oscillates in the
       dark.
     - blocker
     - No fixed tail. CG is sized for the dark, where the leakage of MT
       and the stack sets the tail at 0.25 to 0.55 pA against the few fA
       of emitter current that the benches' gmin of 1e-15 S carries.
     - ``loop`` bench with no photocurrent and at 10 fA: at least 64.0
       and 65.2 degrees (ff, R9). With the models' leakage alone the
       loop at 27 C has no gain with no photocurrent. A fixed tail of
       10 pA on an earlier sizing read 7.9 degrees at 10 fA (tt,
       schematic, R10). The fault ``cg_small`` draws CG 3 / 3 um, and
       fails receptor_stability with 31.0 degrees with no photocurrent
       at ff while every decade from 1 pA to 10 nA holds 80 degrees or
       more (R11).
   * - 21
     - A dark run that ends below 1 pA of emitter current never ends at
       ff 85 C, where the collector-base leakage holds the emitter near
       8 pA, and fails the ring row on a correct receptor.
     - blocker
     - The dark run ends where the emitter current, read through a
       zero-volt source in MPE's drain, comes within twice its value with
       no photocurrent, or at 10 s, and its window follows.
     - ``kick`` bench: the dark run ended on the floor at 0.10 s at
       ff_hot and at the 10 s limit at tt, ss and ff, and read at most
       0.0039 mV (R9). ``tests/test_kick.py`` checks the window against
       the printed end.
   * - 22
     - With the crossing following the light, the ratio of crossing to
       base zero no longer improves as the light falls. Sized by margins
       alone the crossing sat 2.5 to 5.8 times above the base zero at
       1 nA, and a recovery fit returned t0 15 to 32% high.
     - major
     - The loop bench reads the base capacitance from PHOTO and prints
       the crossing over the base zero at 1 nA, and the own row
       receptor_zero_ratio holds it at 10 or more.
     - ``signoff run``: 14.32, 17.69, 11.76 and 20.65 at tt, ss, ff and
       ff_hot (R9). ``tests/test_loop.py`` checks the base zero by hand.
   * - 23
     - With no photocurrent the receptor reaches its operating point only
       tens of seconds after power-up, which no threshold tells from a
       dead receptor.
     - major
     - A start-up bench: at 1 pA the emitter current within 5% of its DC
       value after six base time constants, and with no photocurrent the
       emitter held, g off the rail and the emitter current falling at
       5 ms.
     - ``startup`` bench in ``signoff run``: 1.84, 2.08, 1.60 and 0.008%
       at 1 pA, and with no photocurrent at most 0.70 mV off the
       reference, at least 549 mV of room on g and a fall to at most
       0.475 over the last 2.5 ms (R9). ``tests/test_startup.py`` runs a
       receptor held with g on VDD, which fails.
   * - 24
     - Once the crossing follows the light, a window 200 to 300 us after
       the kick holds a small part of a period at 1 pA, and a growing
       oscillation leaves only microvolts after the fit.
     - major
     - Each kick waits ten periods of its condition's own crossing and
       reads five, with a hundred points a period.
     - ``tests/test_ring.py``: a sine growing by 3% a period at the 1 pA
       and 10 fA crossings, 1.05 mV across the window, fails the row. The
       periods ran from 0.98 us at 100 nA (ff_hot) to 5.5 s with no
       photocurrent (ss, R9).

6. Where each cover runs
========================

Every bench and check named as a cover above runs in one or more of the
places below. ``make test`` runs pytest, then ``rungm stack --check``,
``rungm size ota`` and ``rungm verify ota``, then ``signoff run
signoff/frontend.toml``, and ``.ci/run`` calls ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - cover
     - ``signoff run`` (extracted, tt, ss, ff, ff_hot)
     - pytest (schematic, tt)
     - elsewhere
   * - ``transfer`` bench
     - rows slope, conformity and receptor_supply
     - the deck, by ``tests/cases/make_transfer_tt.py``, compared with
       the committed case
     -
   * - ``kick`` bench
     - row receptor_ring; it fails on a missing or garbled record of
       the buffer case or the recovery, or a kick or recovery not above
       zero, which no row bounds
     - the command once, and its ring post and run times on made
       records (``tests/test_kick.py``, ``tests/test_ring.py``); the
       dark ring on the schematic is a listed miss
       (``rungm:kick_dark_schematic``)
     -
   * - ``loop`` bench
     - rows receptor_stability, receptor_pm (stretch) and
       receptor_zero_ratio
     - the bench, and once broken at the gain-stage input
       (``tests/test_loop.py``)
     -
   * - ``startup`` bench
     - rows receptor_start, receptor_start_dark_e, receptor_start_dark_g
       and receptor_start_dark_fall
     - the bench, and on a receptor held with g on VDD
       (``tests/test_startup.py``)
     -
   * - loop model
     -
     - a crossing and margin by hand, and a run on the schematic
       (``tests/test_loopmodel.py``)
     - the comparison with the bench at 1 pA, 1 nA and 100 nA, outside
       CI (rungm log receptor, run L12)
   * - ``rungm stack --check``
     - fault ``stack_no_body_effect``, on a patched copy
     - the check against a stand-in ngspice (``tests/test_stack.py``)
     - ``make check-stack`` in ``make test``, at every corner
   * - faults ``upper_nfet_short_lvs`` and ``upper_nfet_short_slope``
     - fail lvs and the slope row
     -
     -
   * - fault ``cg_small``
     - fails receptor_stability
     -
     -
   * - ``openloop`` and ``supply`` benches
     - rows dc_gain, active_current and powerdown_current (stretch) on
       the OTA's schematic
     - the benches on the OTA and on stand-ins with known currents, the
       openloop post on made responses (``tests/test_ota_benches.py``,
       ``tests/test_openloop.py``)
     - ``rungm verify ota`` in ``make test``, against the predictions
   * - ``wake`` bench
     - rows ota_start and ota_start_time (stretch) on the OTA's
       schematic, held by goals
     - the bench on the OTA, without MSI and on stand-ins
       (``tests/test_ota_benches.py``)
     -
   * - fault ``ota_no_startup``
     - the wake test of the real OTA at tt, on a patched copy
     -
     -
   * - ``rungm size ota``
     -
     - the committed sizing against a fresh one, the DC gain by hand
       (``tests/test_ota_sizing.py``)
     -

7. Runs behind the figures
==========================

The runs that made the figures of this table are listed below. A run on
an older commit was repeated on a clone of that commit.

.. list-table::
   :header-rows: 1
   :widths: 6 44 20 30

   * - run
     - command
     - corners, netlist
     - design
   * - R1
     - ``signoff run signoff/frontend.toml`` (values.csv and the run
       logs)
     - tt, ss, ff, ff_hot, extracted
     - the compensated receptor of commit d05e044, unchanged since
   * - R2
     - ``signoff sim signoff/frontend.toml kick``
     - tt, ss, ff, ff_hot, extracted
     - the receptor as first landed, commit 00e614a
   * - R3
     - ``signoff sim signoff/frontend.toml transfer --corner ff_hot``
     - ff_hot, extracted
     - commit 00e614a
   * - R4
     - ``signoff sim signoff/frontend.toml loop`` and
       ``signoff sim signoff/frontend.toml kick``
     - tt, ss, ff, ff_hot, extracted
     - commit c142d4a, the landed receptor with the loop and ring
       benches
   * - R5
     - ``signoff sim signoff/frontend.toml kick --corner tt --schematic``
       (the data files ``kick_photo_10p.dat`` and
       ``kick_photo_10n.dat``)
     - tt, schematic
     - commit c142d4a
   * - R6
     - ``python3 -m rungm.loopmodel --corner C 1e-11 1e-8`` and
       ``python3 -m rungm.loop --schematic build/cells/receptor.spice
       --corner C --dir build/loop/C``, with C the corner
     - tt and ff_hot, schematic
     - commit b7418e6, the design of d05e044 (rungm log receptor,
       section 2.2)
   * - R7
     - ``python3 -m rungm.cli stack`` and
       ``python3 -m rungm.cli stack --check``, each with and without
       ``tests/faults/stack_no_body_effect.patch`` applied to a copy
     - tt, ss, ff, ff_hot, model and the netlisted MN1 and MN2
     - commit b7418e6, after ``python3 -m rungm.cli tables``
   * - R8
     - operating points of the receptor netlist with the model header of
       ``rungm.corners``, gmin 1e-15 S and IBIAS of the sizing file,
       reading the drain current of every fet at 1 nA and the values of
       the MIM and nfet capacitors at 10 pA and 10 nA
     - tt, schematic
     - commit b7418e6, and b7418e6 with ``sizing/receptor.toml`` of
       c142d4a
   * - R9
     - ``.ci/run`` on a clone of the commit, with an empty HOME, which
       runs ``signoff run signoff/frontend.toml`` (``values.csv`` and the
       command logs of the loop, kick and startup benches)
     - tt, ss, ff, ff_hot, extracted
     - commit 578e5f4, the receptor whose tail follows the light
   * - R10
     - a loop deck with the probe and sweep of the loop bench, on a
       schematic written for the study with a 10 pA current source from
       tail to VSS inside the receptor, at 1, 10 and 100 fA and 1 pA
     - tt, schematic
     - the topology of commit 4484a09 with MT 10 / 1, CB one MIM of
       20 x 20 um and CG 3 / 3, an earlier sizing
   * - R11
     - ``signoff run signoff/frontend.toml --only faults -v`` (the loop
       bench's command logs of the fault ``cg_small``)
     - tt, ss, ff, ff_hot, extracted
     - commit 578e5f4 with the fault entry and its patch
   * - R12
     - ``signoff run signoff/frontend.toml`` (values.csv and the run logs
       of the openloop, supply and wake benches), and
       ``python3 -m rungm.cli size ota``, ``netlist`` and ``verify ota``
     - tt, ss, ff, ff_hot, schematic
     - commit e2c51ab
   * - R13
     - ngspice decks outside the repository on the rendered OTA with the
       model header of ``rungm.corners``: a DC sweep of the differential
       input in open loop with 2 pF a side (gain and common mode at 0.35
       V a side), and a DC sweep of the input common mode with the inputs
       tied (tail current against its value at 0.9 V); runs O3 and O5 of
       the OTA's design notes
     - tt, ss, ff, ff_hot, schematic
     - commit ad1064c, whose cell is unchanged since
