.. ------------------------------------------------------------------
.. receptor.rst    log receptor design notes and loop analysis
.. ------------------------------------------------------------------

=======================
rungm log receptor
=======================

1. Design
=========

The receptor turns photocurrent into a voltage proportional to its
logarithm. The photocurrent leaves the base of a substrate pnp_05v5 (Q1),
whose emitter current is supplied by the pfet MPE. A differential gain
stage compares the emitter with a diode reference and drives the gate of
MPE, so the emitter is held still while the photocurrent changes. MPA
copies the emitter current into a stack of two diode-connected nfets, and
OUT is the voltage at the top of the stack. The tail of the gain stage,
MT, copies half the current of the lower stack nfet, so the speed of the
loop follows the light from 10 fA to 100 nA.

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.8 V and ground, with VSS on the substrate and the collector of
       Q1
   * - OUT
     - output
     - log output, the upper gate of the feedback stack
   * - PHOTO
     - analog
     - base of Q1, with the photocurrent flowing from PHOTO to VSS
   * - IBIAS
     - input
     - 20 nA bias current into MBD

The devices and their sizes are given in ``sizing/receptor.toml`` and are
listed below. Widths and lengths are in um. Currents and capacitances are
those of the schematic at tt, the currents at 1 nA of photocurrent (L7
for the reference, L14 for the tail, L12 for the capacitances).

.. list-table::
   :header-rows: 1
   :widths: 18 22 20 40

   * - device
     - kind
     - W / L
     - role
   * - Q1
     - pnp_05v5
     - 0.68 / 0.68
     - phototransistor
   * - MPE, MPA
     - pfet_01v8
     - 2 / 2
     - mirror into the emitter and into the stack
   * - MN2, MN1
     - nfet_01v8
     - 10 / 1
     - feedback stack
   * - MD1, MD2
     - nfet_01v8
     - 1 / 0.5
     - gain-stage pair
   * - ML1, ML2
     - pfet_01v8
     - 1 / 1
     - gain-stage mirror load
   * - MT
     - nfet_01v8
     - 5 / 1
     - gain-stage tail, gate on the stack midpoint, 6.5 nA
   * - MPR, MNR
     - pfet_01v8, nfet_01v8
     - 2 / 2, 2 / 4
     - emitter reference, 14.4 nA
   * - MBD
     - nfet_01v8
     - 2 / 2
     - bias diode
   * - CB0, CB1
     - cap_mim_m3_1
     - 30 / 30 each
     - base capacitance, PHOTO to VSS, 3.64 pF with the pnp's junction
   * - CG0
     - nfet_01v8
     - 5.5 / 5.5
     - mirror-gate capacitance, g to VSS, 0.25 pF on g in all

2. The emitter loop
===================

2.1 Loop gain
-------------

The loop runs from the emitter through the gain stage to the mirror gate
g and back through MPE. Its gain is

   T(s) = gm_MPE Z_e(s) gm_D (1 + s / 2 w_m) / (1 + s / w_m) / (g_g + s C_g)

where w_m = gm_ML1 / C_d1 is the pole of the gain-stage mirror node and
C_g is every capacitance on g. The emitter impedance Z_e is r_e = UT / Ie
in series with (beta + 1) times the base capacitance C_b, in parallel
with the emitter node's own capacitance C_e. Looking into the emitter,
the base capacitance therefore gives an integrator up to the base zero
Iph / (2 pi UT C_b), above which the emitter is resistive up to the
emitter pole Ie / (2 pi UT C_e). Above the base zero gm_MPE r_e is close
to 1/n, so the crossing lies near gm_D / (2 pi n C_g).

MT takes its gate from the stack midpoint, so the tail is half the stack
current, which MPA copies from the emitter. gm_D then scales with Ie as
the base zero and the emitter pole do, and the crossing moves with them,
a decade for each decade of light. Two ratios set the loop at every light
level:

- The crossing over the base zero, about m (beta + 1) C_b / (2 n^2 C_g)
  with m the tail's share of the stack current, must be 10 or more at
  1 nA so that the emitter stays still during a recovery.
- The crossing over the emitter pole, about m C_e / (2 n^2 C_g), sets the
  margin.

No fixed tail is added, because the dark sets the second ratio. There the
emitter current is the current that the benches' gmin of 1e-15 S carries
across the reverse-biased junctions (section 3), 2.5 fA at tt on the
extracted receptor (half the floor that the kick bench prints, L11),
while MT still carries 0.25 to 0.55 pA at tt, ss and ff (L15). MN1
carries 0.14 to 0.16 pA, nearly all of it drain leakage into the stack,
and the stack midpoint sits 4 to 9 mV above VSS, where MN1 conducts only
part of its saturated current while MT, with its drain at 0.7 V, conducts
the whole. A fixed tail of 10 pA on top of the copy left 7.9 degrees at
10 fA at tt (schematic of an earlier sizing, L16), as finding 20 of the
rungm design review table expects.

A fixed tail keeps the crossing still while both corners of the emitter
move with the light. The compensated receptor of b7418e6 had one, and its
loop held only from 10 pA to 10 nA (rungm design review table, finding
18).

2.2 Analysis at 1 nA
--------------------

The model is ``rungm/loopmodel.py``, which reads gm, gds, the junction
capacitances of Q1 and the gate and junction capacitances of the fets from
an ngspice operating point of the schematic. At 1 nA and tt
(``python3 -m rungm.loopmodel --corner tt 1e-9``, L12) it gives
gm_MPE = 237 nS, r_e = 1.97 Mohm, gm_D = 85.6 nS and C_g = 0.251 pF, with
C_b = 3.64 pF. Above the base zero the crossing lies near

   gm_MPE r_e gm_D / (2 pi C_g) = 0.468 x 85.6 nS / (2 pi x 0.251 pF) = 25.4 kHz

against 25.43 kHz from the model, 24.47 kHz from the loop bench on the
schematic and 23.14 kHz on the extracted receptor (L12, L11). The base
zero lies at 1 nA / (2 pi x 25.87 mV x 3.64 pF) = 1.69 kHz, so the
crossing is 15.0 times above it by hand, and the bench reads 14.48 on the
schematic and 14.32 on the extracted receptor.

The model is compared with the loop bench below, at 1 pA, 1 nA and
100 nA at tt and ff_hot. The model comes from
``python3 -m rungm.loopmodel --corner C`` and the schematic bench from
``python3 -m rungm.loop --schematic build/cells/receptor.spice --corner C
--dir DIR``, with C the corner (L12). The extracted column comes from
``signoff run signoff/frontend.toml`` (L11).

.. list-table::
   :header-rows: 1
   :widths: 14 10 22 22 22 10

   * - corner
     - Iph
     - model
     - schematic bench
     - extracted bench
     - model error
   * - tt
     - 1 pA
     - 15.74 Hz, 84.8 deg
     - 15.27 Hz, 84.9 deg
     - 14.32 Hz, 83.0 deg
     - -0.1 deg
   * - tt
     - 1 nA
     - 25.43 kHz, 87.2 deg
     - 24.47 kHz, 85.9 deg
     - 23.14 kHz, 84.3 deg
     - +1.3 deg
   * - tt
     - 100 nA
     - 1.171 MHz, 84.8 deg
     - 1.123 MHz, 85.9 deg
     - 0.928 MHz, 90.9 deg
     - -1.1 deg
   * - ff_hot
     - 1 pA
     - 128.2 Hz, 89.6 deg
     - 125.3 Hz, 88.6 deg
     - 121.6 Hz, 87.5 deg
     - +1.0 deg
   * - ff_hot
     - 1 nA
     - 34.65 kHz, 88.4 deg
     - 33.29 kHz, 87.1 deg
     - 31.44 kHz, 85.7 deg
     - +1.3 deg
   * - ff_hot
     - 100 nA
     - 1.323 MHz, 87.3 deg
     - 1.259 MHz, 88.9 deg
     - 1.024 MHz, 95.6 deg
     - -1.6 deg

The model reads the crossing 2.3 to 5.1% above the schematic bench, the
most at ff_hot and 100 nA, and the margin within 1.6 degrees of it (L12).
At 100 nA the extracted receptor reads more than 90 degrees, a phase
above -90 degrees at the crossing, which the extracted coupling around
the emitter gives and the model does not hold.

2.3 Sizing of CG and CB
-----------------------

CG is set by the dark and CB then by the ratio at 1 nA. The runs below
edited the W and L of MT, CG and CB in the extracted netlist of an
earlier layout (one MIM of 20 x 20 um and CG of 3 / 3), so their wiring
is that of the earlier layout (L13). The least margin over every
condition fell with no photocurrent or at 10 fA in each case.

.. list-table::
   :header-rows: 1
   :widths: 12 14 20 18 18 18

   * - MT
     - CG
     - CB
     - least margin, tt / ff
     - ratio at 1 nA, tt / ff
     - binding case
   * - 10 / 1
     - 3 / 3
     - one 20 x 20
     - 21.8 / 5.6 deg
     - 15.8 / 12.8
     - ff, dark
   * - 10 / 1
     - 6 / 6
     - one 28 x 28
     - 57.3 / 42.7 deg
     - 10.8 / 8.7
     - ff, dark and ratio
   * - 5 / 1
     - 6 / 6
     - two 27 x 27
     - 71.7 / 65.6 deg
     - 9.7 / 8.0
     - ratio
   * - 5 / 1
     - 5 / 5
     - two 30 x 30
     - 65.9 / 56.8 deg
     - 16.2 / 13.3
     - ff, dark
   * - 5 / 1
     - 5.5 / 5.5
     - two 30 x 30
     - 69.1 / 61.7 deg
     - 13.9 / 11.3
     - ff, dark
   * - 10 / 2
     - 5 / 5
     - two 30 x 30
     - 49.4 / 31.4 deg
     - 29.6 / 23.6
     - ff, dark

Halving MT halves both the copy and its leakage, which is as good as
doubling CG for the dark and costs no area. MT of 10 / 2 has the same
W / L as 5 / 1 but carries more current at a few mV of gate, and fails in
the dark. The last design but one is the present one, and the figures of
its own layout are those of section 4 (L11).

2.4 Cost of the range
---------------------

The costs are listed below. The figures of b7418e6 come from
``signoff run signoff/frontend.toml`` on that commit (L1), and those of
the present design from the same command (L11), both on the extracted
receptor.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - b7418e6
     - present
   * - cell area
     - 4878.7 um2
     - 3134.8 um2
   * - supply at 1 nA, tt / ss / ff / ff_hot
     - 75.1 / 79.2 / 72.1 / 83.9 nA
     - section 4
   * - fall of OUT by 100 mV after 1 nA to dark
     - 362 us at tt
     - section 4, at every corner

The supply fell because the tail is now half the stack current, 6.5 nA
at 1 nA and tt against 13.5 nA before (L14, L7). The recovery is faster
because the base capacitance fell from 5.46 to 3.64 pF, as Eq. 9b of
Sensitive electronic photoreceptor, Section 4, gives.

3. Benches
==========

Every bench of the receptor sets gmin to 1e-15 S in its deck, because
ngspice's default of 1e-12 S across the reverse-biased collector-base and
MPE drain junctions raises the base current at 10 pA from 10.00 to
10.89 pA (tt, schematic operating point, L10). At 27 C with no
photocurrent, the current that 1e-15 S carries across those junctions is
what holds the loop, and it sets the loop, kick and start-up figures
there. With the models' leakage alone the loop at 27 C has no gain in
total darkness. The emitter then leaves its reference and g rests on
VDD. That state breaks no row of the specification, because a loop gain
below unity at all frequencies is no instability, the transfer rows start
at 10 pA and the reference receptor is fed a reference current.

The benches and where each runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - bench
     - what it does
     - where it runs
   * - transfer
     - DC, three points a decade from 10 pA to 10 nA, with a line fit of
       OUT against log10(Iph) and the supply at 1 nA
     - ``signoff run`` at every corner on the extracted receptor (rows
       slope and conformity, and the own row receptor_supply, which holds
       the receptor supply budget of 0.1 uA at 1 nA). pytest runs it at
       tt on the schematic through the generator of its committed case
   * - kick
     - 10 fC into PHOTO and 1 fC onto OUT at each light condition, and a
       step from 10 nA to no photocurrent. It reads the peak-to-peak of
       OUT over a window that opens ten periods of that condition's own
       crossing after the kick and lasts five, after fitting the expected
       settling (an exponential, or a - b ln(t + c) in the dark). The
       crossings come from a loop run on the same netlist, and with no
       crossing the dark takes the slowest of the others. The dark run
       ends where the emitter current, read through a zero-volt source in
       MPE's drain, comes within twice its value with no photocurrent, or
       at 10 s. Steps of a tenth of the photocurrent at 1 pA and 100 nA
       give the overshoot. Also the recovery from 1 nA and the buffer case
       (1 fC on OUT, what is left 1.5 us later)
     - ``signoff run`` at every corner on the extracted receptor, as a
       command bench (row receptor_ring). The recovery and the buffer
       case are read from their own records, and the bench fails when a
       record is missing or garbled or when a kick or the recovery is not
       above zero, although no row bounds them. pytest runs it once at
       tt on the schematic
   * - loop
     - Middlebrook's double injection at the mirror gate, with the gates
       of MPE and MPA moved onto a probe net and a series voltage source
       and a shunt current source between it and g. Loop gain,
       crossing and margin with no photocurrent, at 10 fA and at every
       decade from 1 pA to 100 nA. MT hangs on the stack midpoint, behind
       MPA's gate, so the probe breaks the tail's path as well. The base
       capacitance is read from the admittance of PHOTO at 1 MHz and
       1 nA, and gives the base zero and the crossing over it at 1 nA
     - ``signoff run`` at every corner on the extracted receptor, as a
       command bench that edits the extracted netlist (rows
       receptor_stability, receptor_pm and the own row
       receptor_zero_ratio). pytest runs it at tt on the schematic, and
       once more broken at the gain-stage input, where the margins agree
       within 3 degrees
   * - startup
     - VDD and IBIAS rise from 0 over 10 us, every node starting at 0 V.
       At 1 pA the emitter current after six base time constants,
       6 C_b UT / Iph with C_b read from PHOTO, against its DC value.
       With no photocurrent, at 5 ms, the emitter against its reference,
       the room of g below VDD and the emitter current over its value at
       2.5 ms
     - ``signoff run`` at every corner on the extracted receptor, as a
       command bench (own rows receptor_start, receptor_start_dark_e,
       receptor_start_dark_g and receptor_start_dark_fall). pytest runs
       it at tt on the schematic, and on a receptor held with g on VDD,
       which fails

With no photocurrent the loop gain may stay below unity at every
frequency. The loop bench prints that as its peak in dB, and it is no
error there. At every other condition, and with no photocurrent
otherwise, a loop gain that is positive feedback at its lowest frequency,
never crosses unity, moves more than 45 degrees between adjacent points
of the sweep below the crossing, or has a phase above 0 degrees at the
crossing is an error, and the bench prints no margin. A phase lead past
0 degrees at the crossing comes from a local loop that the probe leaves
closed, where a Bode margin says nothing about stability. The kick and
startup benches integrate with Gear's method, because the trapezoidal
rule leaves the femtoampere emitter current alternating from point to
point.

4. Sign-off figures
===================

The figures below come from ``signoff run signoff/frontend.toml`` on the
extracted receptor (``build/signoff/frontend/spec/values.csv`` and the
command logs of L11). The least margin is that over every light
condition, and the ring the largest over every kick.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 12 12 12 14

   * - corner
     - slope (mV/decade)
     - conformity (mV)
     - margin, least (deg)
     - ring (mV)
     - supply at 1 nA (nA)
     - crossing over base zero at 1 nA
   * - tt
     - 207.3
     - 9.56
     - 71.5
     - 0.0044
     - 68.2
     - 14.32
   * - ss
     - 211.5
     - 10.79
     - 76.4
     - 0.0062
     - 73.0
     - 17.69
   * - ff
     - 203.7
     - 8.30
     - 64.0
     - 0.0021
     - 64.6
     - 11.76
   * - ff_hot
     - 238.9
     - 4.37
     - 85.7
     - 0.0039
     - 80.7
     - 20.65

The loop bench gives the margin and crossing at each light condition
below, in degrees and Hz.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Iph
     - tt
     - ss
     - ff
     - ff_hot
   * - none
     - 78.7, 0.371
     - 89.4, 0.182
     - 64.0, 0.696
     - 87.8, 101.9
   * - 10 fA
     - 71.5, 2.80
     - 76.4, 1.90
     - 65.2, 4.12
     - 87.8, 102.1
   * - 1 pA
     - 83.0, 14.3
     - 83.0, 13.0
     - 83.0, 16.1
     - 87.5, 121.6
   * - 10 pA
     - 84.4, 222
     - 84.7, 217
     - 84.1, 228
     - 85.8, 403
   * - 100 pA
     - 84.9, 2.49 k
     - 85.3, 2.60 k
     - 84.4, 2.41 k
     - 85.9, 3.81 k
   * - 1 nA
     - 84.3, 23.1 k
     - 84.9, 25.6 k
     - 83.6, 21.4 k
     - 85.7, 31.4 k
   * - 10 nA
     - 84.7, 204 k
     - 85.7, 227 k
     - 83.6, 187 k
     - 86.6, 244 k
   * - 100 nA
     - 90.9, 928 k
     - 93.7, 990 k
     - 88.3, 885 k
     - 95.6, 1.02 M

With no photocurrent at ff_hot the collector-base leakage of about 1 pA
sets the light, so the loop crosses near its 1 pA value. At 27 C the
current with no photocurrent is that of the benches' gmin (section 3),
and the crossing falls below 1 Hz.

The kick bench's other figures are listed below. The dark run ends on
its floor only at ff_hot, and at the 10 s limit at the other corners,
where the emitter current is then 3.6 to 6.8 fA.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - tt
     - ss
     - ff
     - ff_hot
   * - ring of the dark run (mV)
     - 0.0013
     - 0.0036
     - 0.0005
     - 0.0039
   * - end of the dark run (s)
     - 10.0
     - 10.0
     - 10.0
     - 0.105
   * - overshoot of a tenth step at 1 pA (%)
     - 0.015
     - 0.015
     - 0.012
     - 1.86
   * - overshoot of a tenth step at 100 nA (%)
     - 0
     - 0
     - 0
     - 0
   * - fall of OUT by 100 mV after 1 nA to dark (us)
     - 245
     - 269
     - 221
     - 193

The startup bench gives the figures below. With no photocurrent they are
read 5 ms after power-up.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - tt
     - ss
     - ff
     - ff_hot
   * - error at 1 pA after six base time constants (%)
     - 1.84
     - 2.08
     - 1.60
     - 0.008
   * - six base time constants (ms)
     - 591
     - 660
     - 526
     - 627
   * - emitter off its reference, dark (mV)
     - 0.54
     - 0.41
     - 0.70
     - 0.30
   * - room of g below VDD, dark (mV)
     - 664
     - 685
     - 645
     - 549
   * - emitter current at 5 ms over 2.5 ms, dark
     - 0.454
     - 0.447
     - 0.460
     - 0.475

Magic extracts the metal-4 plate over metal 3 of each MIM as wiring
capacitance besides the MIM device, 164.9 fF from PHOTO to VSS for the
two units (L11), which the MIM's top plate is expected to shield in
silicon. No field solver was run on it. With it lowered to 0.9 fF in the
extracted netlist the crossing over the base zero at 1 nA reads 13.71 at
tt and 11.19 at ff, against 14.32 and 11.76, and the least margin does
not move (L17).

5. Runs behind the figures
==========================

The runs that made the figures of this document are listed below. A run
on an older commit was made on a clone of that commit, after
``python3 -m rungm.cli netlist`` and ``python3 -m rungm.cli layout``. L1
to L10 ran on the compensated receptor of commit d05e044, unchanged up to
b7418e6, and L11 to L17 on the present one, whose tail follows the light.

.. list-table::
   :header-rows: 1
   :widths: 6 50 22 22

   * - run
     - command
     - corners, netlist
     - design
   * - L1
     - ``signoff run signoff/frontend.toml`` (``values.csv``, the run
       logs and the extracted netlist
       ``build/signoff/frontend/netlists/receptor.spice``)
     - tt, ss, ff, ff_hot, extracted
     - commit b7418e6
   * - L2
     - ``python3 -m rungm.loopmodel --corner C 1e-11 1e-8``
     - tt and ff_hot, schematic
     - commit b7418e6
   * - L3
     - ``python3 -m rungm.loop --schematic build/cells/receptor.spice
       --corner C --dir build/loop/C``
     - tt and ff_hot, schematic
     - commit b7418e6
   * - L4
     - ``signoff sim signoff/frontend.toml loop``, and once more with
       ``--corner ff_hot``
     - tt, ss, ff, ff_hot, extracted
     - commit c142d4a, the landed receptor with the loop and ring benches
   * - L5
     - the commands of L2 and L3
     - tt and ff_hot, schematic
     - commit c142d4a
   * - L6
     - ``signoff run signoff/frontend.toml`` with ``sizing/receptor.toml``
       of c142d4a in place of the present one
     - tt, ss, ff, ff_hot, extracted
     - commit b7418e6 with the landed sizing
   * - L7
     - operating points of the receptor netlist with the model header of
       ``rungm.corners``, gmin 1e-15 S and IBIAS of the sizing file,
       reading the drain current of every fet at 1 nA and the values of
       the MIM and nfet capacitors at 10 pA and 10 nA
     - tt, schematic
     - commit b7418e6, and b7418e6 with the landed sizing
   * - L8
     - ``signoff sim signoff/frontend.toml loop``, the command of L3 at
       every corner, and the operating point of L7, with CB of two units
       and CG of 10 / 5.5 um in ``sizing/receptor.toml``
     - tt, ss, ff, ff_hot, extracted and schematic
     - commit b7418e6 with that sizing
   * - L9
     - ``python3 -m rungm.loop`` with ``SIGNOFF_HEADER`` and
       ``SIGNOFF_NETLIST`` set to the header and cells of the loop runs of
       L1 and ``SIGNOFF_DIR`` to a new folder, once as extracted and once
       with the PHOTO to VSS wiring capacitor lowered from 246.6 to
       0.94 fF
     - tt and ff_hot, extracted
     - commit b7418e6
   * - L10
     - the operating point of L7 at 10 pA, once with gmin 1e-15 S and
       once with 1e-12 S, reading the base current of Q1
     - tt, schematic
     - commit b7418e6
   * - L11
     - ``.ci/run`` on a clone of the commit, with an empty HOME, which
       runs ``signoff run signoff/frontend.toml`` (``values.csv``, the
       command logs of the loop, kick and startup benches, and the
       extracted netlist in the loop bench's run folders)
     - tt, ss, ff, ff_hot, extracted
     - commit 578e5f4
   * - L12
     - ``python3 -m rungm.loopmodel --corner C 1e-12 1e-9 1e-7`` and
       ``python3 -m rungm.loop --schematic build/cells/receptor.spice
       --corner C --dir DIR``, with C the corner
     - tt and ff_hot, schematic
     - commit 578e5f4, with the model's base zero at the corner's
       temperature
   * - L13
     - ``python3 -m rungm.loop`` with the header of ``rungm.corners``
       and the extracted netlist of an earlier layout, whose W and L of
       MT, CG and the MIMs, and the number of MIMs, were edited for each
       case
     - tt, ss, ff, ff_hot, extracted
     - commit 4484a09's templates with MT 10 / 1, CG 3 / 3 and one MIM
       of 20 x 20 um, laid out and extracted by ``signoff run``
   * - L14
     - operating points of the receptor netlist with the model header of
       ``rungm.corners``, gmin 1e-15 S and IBIAS of the sizing file,
       reading the drain currents of MPE, MPA, MT and MNR and the supply
       current at 1 nA
     - tt and ff_hot, schematic
     - commit 578e5f4
   * - L15
     - the operating point of L14 with no photocurrent, on the extracted
       netlist of L11, reading the drain currents of MT, MN1, MPE and MPA
       and the nets e, g, mid and tail
     - tt, ss, ff, extracted
     - commit 578e5f4
   * - L16
     - a loop deck with the probe and sweep of the loop bench, on a
       schematic written for the study with a 10 pA current source from
       tail to VSS inside the receptor, at 1, 10 and 100 fA and 1 pA
     - tt, schematic
     - the topology of commit 4484a09 with MT 10 / 1, CB one MIM of
       20 x 20 um and CG 3 / 3
   * - L17
     - ``python3 -m rungm.loop`` with ``SIGNOFF_HEADER`` and
       ``SIGNOFF_NETLIST`` set to the header and cells of the loop runs of
       L11 and ``SIGNOFF_DIR`` to a new folder, with the PHOTO to VSS
       wiring capacitor lowered from 164.9 to 0.9 fF
     - tt and ff, extracted
     - commit 578e5f4
