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
OUT is the voltage at the top of the stack.

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.8 V and ground; VSS is the substrate and the collector of Q1
   * - OUT
     - output
     - log output, the upper gate of the feedback stack
   * - PHOTO
     - analog
     - base of Q1; the photocurrent flows from PHOTO to VSS
   * - IBIAS
     - input
     - 20 nA bias current into MBD

The devices and their sizes are given in ``sizing/receptor.toml`` and are
listed below. Widths and lengths are in um. Currents and capacitances are
those of the schematic at tt (L7), the currents at 1 nA of photocurrent.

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
     - 2 / 4
     - gain-stage tail, 13.5 nA
   * - MPR, MNR
     - pfet_01v8, nfet_01v8
     - 2 / 2, 2 / 4
     - emitter reference, 14.4 nA
   * - MBD
     - nfet_01v8
     - 2 / 2
     - bias diode
   * - CB0 to CB2
     - cap_mim_m3_1
     - 30 / 30 each
     - base capacitance, PHOTO to VSS, 5.45 pF
   * - CG0
     - nfet_01v8
     - 10 / 9
     - mirror-gate capacitance, g to VSS, 0.65 pF at 10 nA to 0.69 pF
       at 10 pA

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
to 1/n, so the crossing lies near gm_D / (2 pi n C_g), and it hardly
moves with photocurrent.

Both corners of the emitter move with the photocurrent, over three
decades, while the crossing stays put. At 10 nA the crossing must lie
above the base zero, which needs a large C_b. At 10 pA it must lie below
the emitter pole, which needs a crossing low enough for a few fF of C_e,
so C_g is raised and the tail current lowered. Together these need
C_b / C_e of several hundred, because the photocurrent range is 1000 to 1.

The landed receptor had neither capacitor. At tt its base zero at 10 nA
lay at 10.7 MHz, far above the crossing at 1.8 MHz, so two integrators met
at the crossing. At 10 pA its emitter pole, 1 / (2 pi r_e C_e) from the
model's elements, lay at 58 kHz, below the crossing at 389 kHz (loop
model and schematic bench, L5). On the extracted receptor the loop bench
reads no margin at 10 pA at tt, ss and ff, where the phase at the
crossing leads by +139.2 to +139.9 degrees (+139.6 at tt), so the loop
gain is not minimum-phase. At ff_hot it reads -32.38 degrees (L4).

2.2 Analysis at 10 pA and 10 nA
-------------------------------

The model is ``rungm/loopmodel.py``, which reads gm, gds, the junction
capacitances of Q1 and the gate and junction capacitances of the fets from
an ngspice operating point of the schematic. The table below gives its
elements at tt, from ``python3 -m rungm.loopmodel --corner tt 1e-11 1e-8``
(L2). The emitter pole is 1 / (2 pi r_e C_e) and the mirror pole
gm_ML1 / (2 pi C_d1), both calculated from the elements above them.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - element
     - 10 pA
     - 10 nA
   * - beta
     - 6.04
     - 13.8
   * - r_e
     - 393 Mohm
     - 182 kohm
   * - C_b (MIM and collector-base junction)
     - 5.46 pF
     - 5.46 pF
   * - C_e
     - 2.7 fF
     - 6.0 fF
   * - gm_MPE
     - 1.91 nS
     - 2.42 uS
   * - gm_D
     - 174 nS
     - 173 nS
   * - gm_ML1
     - 121 nS
     - 120 nS
   * - C_d1
     - 5.7 fF
     - 5.7 fF
   * - C_g
     - 0.70 pF
     - 0.69 pF
   * - base zero
     - 11.3 Hz
     - 11.3 kHz
   * - emitter pole
     - 149 kHz
     - 146 MHz
   * - mirror pole
     - 3.36 MHz
     - 3.35 MHz

At 10 nA gm_MPE r_e is 0.44, so the crossing falls near
0.44 x 173 nS / (2 pi x 0.69 pF) = 17.6 kHz. The base zero at 11.3 kHz
gives atan(17.6 / 11.3) = 57 degrees of lead over two integrators, and the
mirror pole at 3.4 MHz costs little. At 10 pA gm_MPE r_e is 0.75 and the
crossing falls near 29 kHz, where the base zero has turned the emitter
resistive and the emitter pole at 149 kHz costs atan(29 / 149) = 11
degrees.

The model is compared with the loop bench below. The model comes from
``python3 -m rungm.loopmodel --corner C 1e-11 1e-8`` (L2) and the
schematic bench from ``python3 -m rungm.loop --schematic
build/cells/receptor.spice --corner C --dir build/loop/C`` (L3), with C
the corner. The extracted column comes from
``signoff run signoff/frontend.toml`` (L1).

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - corner
     - Iph
     - model
     - schematic bench
     - extracted bench
     - model error
   * - tt
     - 10 pA
     - 28.9 kHz, 78.8 deg
     - 28.3 kHz, 74.6 deg
     - 61.6 deg
     - +4.2 deg
   * - tt
     - 10 nA
     - 20.0 kHz, 62.8 deg
     - 19.8 kHz, 63.0 deg
     - 63.3 deg
     - -0.2 deg
   * - ff_hot
     - 10 pA
     - 24.6 kHz, 84.8 deg
     - 24.1 kHz, 82.1 deg
     - 74.6 deg
     - +2.7 deg
   * - ff_hot
     - 10 nA
     - 17.0 kHz, 60.5 deg
     - 16.9 kHz, 60.3 deg
     - 60.8 deg
     - +0.2 deg

The model follows the bench within 3% in crossing frequency at both
ends. In margin it is within 0.2 degrees at 10 nA and 2.7 to 4.2 degrees
optimistic at 10 pA. On the schematic of the landed receptor the model
misses the 10 pA margin by 43 degrees at tt (-3.3 against -46.5 degrees)
and by 41 degrees at ff_hot (+1.0 against -40.0 degrees, L5), because
there the crossing lies above the emitter pole and the gate-drain
feedthrough of MPE and the coupling around the emitter, which the model
holds only in part, set the phase.

Extraction costs 13.0 degrees at 10 pA at tt and 7.5 degrees at ff_hot,
and it raises the margin at 10 nA by 0.3 and 0.5 degrees (L1 against
L3). The wiring on the emitter (3.2 fF, of which 0.46 fF couples to the
mirror node d1 and acts as a Miller capacitance across MD1, L1) more than
doubles C_e and halves the emitter pole. The compensation was therefore
sized on the extracted netlist. With two MIM units on PHOTO (3.64 pF at
tt) and CG of 10 / 5.5 um (0.42 pF at 10 pA, tt) the schematic holds
61.3 to 65.9 degrees at every corner, but the extracted receptor holds
only 49.7 to 49.8 degrees at 10 pA at tt, ss and ff (L8). The present CB
and CG hold at least 60.8 degrees at every corner (L1).

2.3 Cost of the compensation
----------------------------

The costs are listed below. The landed figures come from
``signoff run signoff/frontend.toml`` with the landed sizing and the
present benches and layout template (L6), and the compensated ones from
the same command on the present design (L1). Both are on the extracted
receptor.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - landed
     - compensated
   * - cell area
     - 412.5 um2
     - 4878.7 um2
   * - supply at 1 nA, tt / ff_hot
     - 88.7 / 100.2 nA
     - 75.1 / 83.9 nA
   * - fall of OUT by 100 mV after 1 nA to dark, tt
     - 1.2 us
     - 362 us

The supply fell because MT and MNR were lengthened from 2 to 4 um, which
lowered the gain-stage tail from 19.7 to 13.5 nA and the emitter reference
from 21.6 to 14.4 nA (tt, 1 nA, L7). The recovery is slower because of the
added base capacitance, as Eq. 9b of the sensitive electronic
photoreceptor paper (Section 4) gives.

3. Benches
==========

Every bench of the receptor sets gmin to 1e-15 S in its deck, because
ngspice's default of 1e-12 S across the reverse-biased collector-base and
MPE drain junctions raises the base current at 10 pA from 10.00 to
10.89 pA (tt, schematic operating point, L10).

The benches and where each runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - bench
     - what it does
     - where it runs
   * - transfer
     - DC, three points a decade from 10 pA to 10 nA; line fit of OUT
       against log10(Iph); supply at 1 nA
     - ``signoff run`` at every corner on the extracted receptor (rows
       slope and conformity, and the own row receptor_supply, which holds
       the receptor supply budget of 0.1 uA at 1 nA); pytest runs it at
       tt on the schematic through the generator of its committed case
   * - kick
     - 10 fC into PHOTO and 1 fC onto OUT at each decade, and a step from
       10 nA to dark; the peak-to-peak of OUT from 200 to 300 us after
       fitting the expected settling (an exponential, or a - b ln(t + c)
       in the dark). Also the recovery from 1 nA and the buffer case
       (1 fC on OUT, what is left 1.5 us later)
     - ``signoff run`` at every corner on the extracted receptor (row
       receptor_ring). Its post also fails when the buffer case or the
       recovery is missing from the run log, garbled or printed twice,
       although no row bounds them. pytest renders and runs it once at tt
       on the schematic
   * - loop
     - Middlebrook's double injection at the mirror gate: the gates of
       MPE and MPA are moved onto a probe net, with a series voltage
       source and a shunt current source between it and g. Loop gain,
       crossing and margin at each decade
     - ``signoff run`` at every corner on the extracted receptor, as a
       command bench that edits the extracted netlist (rows
       receptor_stability and receptor_pm); pytest runs it at tt on the
       schematic, and once more broken at the gain-stage input, where the
       margins agree within 3 degrees

A loop gain that is positive feedback at its lowest frequency, never
crosses unity, moves more than 45 degrees between adjacent points of the
sweep, or has a phase above 0 degrees at the crossing is an error, and the
bench prints no margin. A phase lead past 0 degrees at the crossing comes
from a local loop that the probe leaves closed, where a Bode margin says
nothing about stability.

4. Sign-off figures
===================

The figures below come from ``signoff run signoff/frontend.toml`` on the
extracted receptor (``build/signoff/frontend/spec/values.csv`` and the
run logs of L1).

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12 12 12 14

   * - corner
     - slope (mV/decade)
     - conformity (mV)
     - margin, least (deg)
     - margin at 10 pA (deg)
     - margin at 10 nA (deg)
     - ring (mV)
     - supply at 1 nA (nA)
   * - tt
     - 207.3
     - 9.56
     - 61.6
     - 61.6
     - 63.3
     - 0.0040
     - 75.1
   * - ss
     - 211.5
     - 10.79
     - 61.7
     - 61.7
     - 65.2
     - 0.0041
     - 79.2
   * - ff
     - 203.7
     - 8.30
     - 61.1
     - 61.7
     - 61.1
     - 0.0039
     - 72.1
   * - ff_hot
     - 238.9
     - 4.37
     - 60.8
     - 74.6
     - 60.8
     - 0.0051
     - 83.9

Magic extracts the metal-4 plate over metal 3 of each MIM as wiring
capacitance besides the MIM device. The wiring capacitance from PHOTO to
VSS is 246.6 fF with three units (L1), 164.9 fF with two (L8) and 0.8 fF
with none (L6), so each 30 x 30 um unit adds about 82 fF, 4.5% of its
1.82 pF. Over the MIM the top plate lies between metal 4 and metal 3 and
is on the net of metal 4, so it shields the two from each other, and
silicon is expected to hold little of this capacitance. No field solver
was run on it. With 245.7 fF taken off PHOTO to VSS in the extracted
netlist (L9), the margin at 10 nA falls from 63.27 to 62.40 degrees at
tt and from 60.81 to 59.80 degrees at ff_hot, and the margin at 10 pA
does not move. The stretch row receptor_pm (60 degrees) is therefore met
at ff_hot only with this capacitance, and the pending row
rungm:receptor_pm_mim_plate holds the case.

5. Runs behind the figures
==========================

The runs that made the figures of this document are listed below. A run
on an older commit was made on a clone of that commit, after
``python3 -m rungm.cli netlist`` and ``python3 -m rungm.cli layout``. The
present receptor is that of commit d05e044, unchanged up to b7418e6.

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
