.. ------------------------------------------------------------------
.. tables.rst    device tables and the feedback-stack model
.. ------------------------------------------------------------------

=====================================
rungm device tables and stack model
=====================================

1. Device tables
================

Every sizing step reads its device figures from tables that ngspice
writes at the four sign-off corners. ``rungm tables`` starts one ngspice
process a corner, which loads ``sky130.lib.spice`` of the kit once, runs
every sweep of that corner in its control script and writes the vectors
with ``wrdata``. The four corners run side by side, one ngspice thread
each. Each corner gives two CSV files in ``build/tables``, whose first
line holds the row count so that a cut file fails to load. The sweeps set
abstol to 1e-16 A, because each point starts from the last. With the
default of 1 pA the fet currents between 1 and 10 pA come out up to 15.7%
low, and those between 10 and 100 pA up to 5.9% low (T4).

The corners are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - corner
     - process
     - temperature (C)
     - files
   * - tt
     - tt
     - 27
     - ``fet_tt.csv``, ``pnp_tt.csv``
   * - ss
     - ss
     - 27
     - ``fet_ss.csv``, ``pnp_ss.csv``
   * - ff
     - ff
     - 27
     - ``fet_ff.csv``, ``pnp_ff.csv``
   * - ff_hot
     - ff
     - 85
     - ``fet_ff_hot.csv``, ``pnp_ff_hot.csv``

The sweeps of one corner are listed below. Fet voltages are magnitudes,
so VGS of a pfet is its VSG. Widths are 1 and 10 um, and lengths 0.15,
0.5, 1, 2, 4 and 8 um, of nfet_01v8 and pfet_01v8.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - sweep
     - bias
     - saved
   * - grid
     - VGS 0 to 1.8 V in 20 mV, VSB 0 to 1 V in 0.2 V, at VDS of 0.05,
       0.1, 0.15, 0.2, 0.25, 0.3, 0.45, 0.6, 0.9, 1.2, 1.5 and 1.8 V
     - ID, gm, gds, gmb, cgg, vth
   * - diode
     - drain on gate, VGS 0 to 1.8 V in 10 mV, VSB 0 to 1 V in 50 mV
     - the same
   * - pnp
     - W0p68L0p68 and W3p40L3p40, emitter at 0.9 V, VEB 0.1 to 0.9 V in
       2 mV, collector on the substrate
     - IE, IB, IC, beta, cpi, cmu

The columns carry the corner and its temperature. Tables are read back
as pandas frames. A fet figure is interpolated over (VDS, VSB, VGS) on
the grid, ID in its logarithm and gm, gds and gmb as ratios to ID, because
all three grow with ID in weak inversion. A pnp figure is interpolated
against ln IB between
1 pA and 100 nA. A lookup outside the swept bias, at a geometry that was
not swept, or at a corner with no table is an error, because the binned
models make a figure between two lengths meaningless.

VDS of 0.15 and 0.25 V were added for the OTA, whose input pair and
loads sit at about 0.14 and 0.23 V. On the grid of ten points the
predicted DC gain at tt was 66.3 dB (T9) against 69.45 dB simulated,
because gds was interpolated linearly between 0.1 and 0.2 V. With the
two points it is 68.1 dB (rungm readout OTA, run O2).

2. Run time
===========

The run times of ``python3 -m rungm.cli tables`` at all four corners on
two cores are listed below, on the grid of ten VDS points (T1). The grid
of twelve points takes 30.3, 30.3 and 30.4 s in all in three runs (T8). The four processes share the two cores,
so every corner takes about twice as long as on 8 cores, where the
benchmark report gives 8.8 s for the same sweeps run one process a corner
(T2).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - run on two cores
     - each corner (s)
     - all four (s)
   * - first
     - 16.9 to 18.7
     - 18.8
   * - second
     - 16.8 to 17.7
     - 17.7
   * - third
     - 18.0 to 18.2
     - 18.3

``python3 -m rungm.benchmark`` runs the same sweeps once as
``rungm tables`` does and once as one ngspice process a sweep (48
processes on the grid of ten VDS points), both with four workers in one invocation, and checks that the
two give identical tables. Its report is committed beside this document,
with the command that made it. In its run on 8 cores, one process a corner
took 8.8 s and one process a sweep 49.3 s, a ratio of 5.63 (T2). Every
process first loads the model library, which takes 3.6 to 3.7 s on its
own (T3). The 44 loads more on four workers add about
44 x 3.65 s / 4 = 40 s, which is the difference of 40.5 s.

3. Feedback-stack model
=======================

The receptor's output is the upper-gate voltage V2 of two diode-connected
nfets in series (MN1 below, MN2 above, both 10/1 um). The model in
``rungm/stack.py`` repeats the calculation of the stack in Sensitive
electronic photoreceptor, Section 3. The lower device gives V1 at the
stack current from the diode sweep at VSB = 0. The upper device carries
the same current with its source at V1, so V2 is V1 plus its gate voltage
from the diode sweep at VSB = V1, which holds the rise of its threshold
with source voltage. Both are found by inverting the diode table in
ln(ID / (1 - exp(-VGS / UT))), which is straight in weak inversion, and
interpolating linearly between the 50 mV steps of VSB.

Without body effect V2 would be exactly twice V1. The figures of the
model are listed below (``python3 -m rungm.cli stack``, T5). The slopes
are least-squares fits from 100 pA to 100 nA.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - V1 at 1 nA (V)
     - V2 at 1 nA (V)
     - V2 / V1
     - V1 slope (mV/decade)
     - V2 slope (mV/decade)
     - V2 slope / (2 x V1 slope)
   * - tt
     - 0.2709
     - 0.6121
     - 2.26
     - 86.0
     - 188.0
     - 1.093
   * - ss
     - 0.2867
     - 0.6475
     - 2.26
     - 86.0
     - 187.7
     - 1.091
   * - ff
     - 0.2551
     - 0.5767
     - 2.26
     - 86.0
     - 188.3
     - 1.095
   * - ff_hot
     - 0.1618
     - 0.3688
     - 2.28
     - 101.2
     - 225.0
     - 1.112

As a hand cross-check, V2 - 2 V1 at tt is 31, 70 and 100 mV at 10 pA,
1 nA and 100 nA (T5). Over the same currents vth of the grid sweep rises
by 25, 65 and 102 mV when VSB goes from 0 to V1 (T6).

At ff_hot below about 100 pA the stack carries mostly its own
subthreshold leakage at VGS near zero, and V2 falls to 23 mV at 10 pA
(T5).
The model follows ngspice there as well, because the diode sweep holds
the same devices at the same bias.

4. Stack check
==============

``rungm stack --check`` renders the receptor netlist, takes MN1 and MN2
from it exactly as netlisted, and runs an operating point of the stack at
10 pA, 1 nA and 100 nA at every corner, with the model headers that
``signoff`` writes and gmin of 1e-15 S. It fails when V2 of the model
differs from ngspice by more than 2% of V2 at any point. The check runs in
``make test`` after pytest, and a failing point prints
``stack: FAIL <corner> at <current>``.

The errors are listed below (model minus ngspice, as a share of ngspice,
from ``python3 -m rungm.cli stack --check``, T5).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - corner
     - 10 pA
     - 1 nA
     - 100 nA
   * - tt
     - +0.03%
     - -0.01%
     - +0.00%
   * - ss
     - +0.01%
     - -0.00%
     - -0.00%
   * - ff
     - +0.02%
     - -0.00%
     - -0.00%
   * - ff_hot
     - +0.53%
     - -0.01%
     - -0.00%

The fault ``stack_no_body_effect`` looks the upper device up at VSB = 0,
so V2 becomes twice V1. It moves V2 by -10.1 to -13.0% at every corner
except ff_hot at 10 pA, where it moves by -3.59% (T7). ``signoff run``
counts it caught by the line ``stack: FAIL tt at 1 nA``. The same fault
lowers the V2 slope at tt by only 8.5% (172.0 against 188.0 mV/decade,
T7 and T5), so an agreement of 20% on alpha alone would not catch it, as
design review section 2 states.

5. Plots
========

``rungm tables --plot`` writes three plots into ``build/plots``: gm/ID
against ID/W of each fet at tt, VDS of 0.9 V and VSB of 0 for every
length, and the stack's V2 against current at every corner, model and
ngspice points, with V1 and twice V1 at tt as in the paper's figure of
the feedback element.

6. Runs behind the figures
==========================

The runs that made the figures of this document are listed below. T1
and T4 to T7 were made on a clone of commit b7418e6, whose tables, stack
model and receptor netlist are those described here. The timed runs T1
and T3 were made on a machine of 8 cores and bound with ``taskset`` to
the cores named in their commands, on which no other run was placed
meanwhile.

.. list-table::
   :header-rows: 1
   :widths: 6 50 22 22

   * - run
     - command
     - corners, netlist
     - design
   * - T1
     - ``taskset -c 6,7 python3 -m rungm.cli tables``, three times in a
       row, with the times that it prints
     - tt, ss, ff, ff_hot, device decks
     - commit b7418e6
   * - T2
     - ``python3 -m rungm.benchmark --output doc/tables_benchmark.txt``
       (the committed report, which gives its own run)
     - tt, ss, ff, ff_hot, device decks
     - commit f8afc9b
   * - T3
     - ``taskset -c 6 ngspice -b`` on a deck that loads
       ``sky130.lib.spice`` at tt and runs the operating point of one
       nfet_01v8, three times, timed by ``/usr/bin/time``
     - tt, one device
     - the kit alone
   * - T4
     - the deck of ``rungm.tables.corner_deck`` at each corner, run once
       as written and once with ``abstol=1e-16`` removed, and the fet
       currents of the two compared point by point (worst at tt between
       1 and 10 pA and at ff between 10 and 100 pA, none at ff_hot)
     - tt, ss, ff, ff_hot, device decks
     - commit b7418e6
   * - T5
     - ``python3 -m rungm.cli stack`` and
       ``python3 -m rungm.cli stack --check``
     - tt, ss, ff, ff_hot, model and the netlisted MN1 and MN2
     - commit b7418e6, tables of T1
   * - T6
     - ``Tables.point`` of nfet_01v8 10/1 at tt, vth at the bias of the
       upper device with VSB of 0 and of V1 from T5, interpolated between
       the 0.2 V steps of VSB
     - tt, grid table
     - commit b7418e6, tables of T1
   * - T7
     - ``python3 -m rungm.cli stack --check`` and
       ``python3 -m rungm.cli stack`` on a copy with
       ``tests/faults/stack_no_body_effect.patch`` applied
     - tt, ss, ff, ff_hot, model and the netlisted MN1 and MN2
     - commit b7418e6 and the patch, tables of T1
   * - T8
     - ``taskset -c 6,7 python3 -m rungm.cli tables``, three times in a
       row, with the times that it prints
     - tt, ss, ff, ff_hot, device decks
     - commit ad1064c
   * - T9
     - ``python3 -m rungm.cli size ota`` on tables of the grid of ten VDS
       points
     - tt, ss, ff, ff_hot, tables
     - commit ad1064c with the grid of ten points
