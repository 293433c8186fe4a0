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
       A constant-beta prediction misses t0 by 1.3 to 1.7 times.
     - blocker
     - Predict alpha_rec and t0_rec with k from the pnp table over the fit
       window, count every charge that moves with the base, and start the
       fit after three loop time constants.
     - Agreement of ``rungm verify`` on the recovery bench. Not built yet
       (``rungm:agreement``, ``rungm:bench_recovery``).
   * - 2
     - A constant-gm bias gives gm in proportion to 1/R, and the high-R
       corner raises the resistor by 15%, so settling at ss reaches
       1.54 us against 1.5 us before slewing.
     - blocker
     - Size the OTA for tau of at most 0.12 us at ss with high R, still
       under 80 uA.
     - ``settle`` bench through ``signoff run`` at ss. Not built yet
       (``frontend:spec:settling``, ``rungm:ota_sizing``).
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
     - A pfet_01v8 follower clips above about 0.65 V of receptor output,
       so the readout sees zero over the top two decades.
     - major
     - The buffer must cover 0.15 to 1.1 V at every corner, with a
       pfet_01v8_lvt follower in a source-tied well or a unity-gain
       buffer.
     - Frontend bench across the window at ss and ff_hot. Not built yet
       (``rungm:bench_frontend``).
   * - 7
     - At 10 nA the emitter and the loop node both integrate, and the
       receptor loop keeps 10 to 20 degrees of margin against the 60
       degree stretch row.
     - major
     - PHOTO may carry added base capacitance, and the sizing predicts the
       margin at each decade.
     - ``loop`` bench at every decade. Not built yet
       (``rungm:bench_loop``).
   * - 8
     - With no device table at ff 85 C, a slope scaled from 27 C missed
       the probe by 8 mV/decade near the top of the window.
     - major
     - Tables at the four sign-off corners, with a temperature column.
     - The slope row at ff_hot on the extracted receptor is built. The
       tables are not built yet (``rungm:tables``).
   * - 9
     - kT/C noise with 1 pF sampling capacitors is about a third of the
       1 mV settling band.
     - minor
     - Cs stays at 1 pF or more, and the datasheet gives the noise.
     - Datasheet noise figure. Not built yet (``rungm:datasheet``).

2. Cases of the second review
=============================

A second reading of the plan gave four cases. Each held for the plan as
written. The receptor is the only block built so far, so the third case
was run on it and the others stay as rules for the parts that are not
built, each with its own pending row.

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
       0.18 V (the transfer bench gives 0.184 V on the extracted receptor), so the
       summing nodes fall to about 0.35 V and the nfet input pair is off.
     - In reset both Cs input plates connect to the reference buffer, and
       after release only the signal side switches to the signal buffer.
       The frontend bench runs with the reference at 10 pA and at 10 nA.
     - Not built yet (``rungm:case_input_common_mode``).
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
       OUT: at tt on the extracted receptor it moves OUT by 32 mV, and
       1.5 us later 9.0 mV is left at 160 pA against 0.10 mV at 1 nA.
       Times the gain of 4, that is about 36 mV of output error against
       the 1 mV row.
     - The frontend bench runs a full EN cycle with real receptors and
       buffers, and bounds the sampled output against 4 times the OUT
       difference before EN. The buffer input is designed to meet it.
     - ``kick`` bench in ``signoff run`` (figures only). The bound is not
       built yet (``rungm:case_buffer_kick``).
   * - 4
     - The ``cm`` bench tests differential outputs of +-0.4 V, but the
       readout swings +-0.7 V, where both CMFB sense pairs are fully
       steered and the common-mode loop gain is zero.
     - The ``cm`` bench runs at differential outputs of -0.7, 0 and
       +0.7 V with the same 30 mV limit, and the sense pairs are sized
       for 0.35 V per side.
     - Not built yet (``rungm:case_cm_swing``).

The figures of cases 1 and 3 come from
``signoff sim signoff/frontend.toml transfer --corner ff_hot`` and
``signoff sim signoff/frontend.toml kick``, both on the extracted
receptor. The kick run leaves 7.4 to 9.8 mV at 160 pA over the four
corners. ``signoff run`` does not run the ``kick`` bench, because no row
of the specification uses it.
