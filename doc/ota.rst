.. ------------------------------------------------------------------
.. ota.rst    readout OTA design notes and figures
.. ------------------------------------------------------------------

=======================
rungm readout OTA
=======================

1. Design
=========

The OTA reads the receptor against the shielded reference receptor
through the gain-4 switched-capacitor stage, and it is powered only while
reading. It is a fully differential telescopic cascode with an nfet input
pair. Continuous-time common-mode feedback (CMFB) compares each output
with VCM in its own sense pair and drives the pfet load gates. A
constant-gm reference inside the cell biases every branch, a start-up
circuit pulls it out of its zero-current state, and power-down switches
hold every bias gate at its off rail while EN is low. The cell needs no
external bias and holds no ideal element.

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.8 V and ground
   * - INP, INN
     - input
     - differential input, with OUTP in phase with INP
   * - OUTP, OUTN
     - output
     - differential output
   * - VCM
     - input
     - output common-mode reference, 0.9 V, driving gates only
   * - EN
     - input
     - high to power up, low for power-down

1.1 Signal path
---------------

MIP and MIN (two 10 / 0.5 um nfets each) sit on the tail MT, seven
units of the 4 / 1 um nfet unit, and carry 7.5 uA a side at tt in weak
inversion. The nfet cascodes MCNN and MCNP are sized as the input pair,
the pfet cascodes MCPN and MCPP are seven 2 / 0.5 um units, and the loads
MLN and MLP seven 2 / 1 um units. The DC gain is about 69 dB with 2 pF a
side, and the only pole below 100 MHz is that of the outputs.

The telescopic cascode was chosen over a folded one because it holds the
output swing at ss. Its low limit is the tail node (0.24 V at tt, from
the input pair's VGS at a 0.9 V input common mode), plus the input pair's
drain-source voltage and the cascode's saturation voltage. The pfet side
leaves more room, because the loads need only about 0.23 V. A folded
cascode would double the current for swing that is not needed. With the
inputs at VCM, the gain at ss falls by 6 dB from its value at balance
only at 0.372 V a side, and at 0.35 V a side it is still 65.6 dB
(section 4). The hottest corner binds instead. There the 6 dB point lies
at 0.314 V a side, and at 0.35 V a side the gain is 57.7 dB, still above
the 50 dB of the dc_gain row. In the read the summing nodes rise with
the signal plate, which shrinks the input pair's drain-source voltage,
and at full scale the gain falls below 50 dB at ff_hot. The dc_gain row
is taken at balance, where it holds.

The input common mode must stay near VCM. With the inputs tied and swept,
the tail current falls by 10% at 0.71, 0.72, 0.71 and 0.69 V at tt, ss,
ff and ff_hot, and the output common mode stays within 10 mV of VCM from
0.81 or 0.82 V up to 1.06 or 1.07 V (O5). The gain-4 stage therefore
holds its summing nodes at VCM in reset.

1.2 Bias
--------

The reference is a beta multiplier, with MB1 (one nfet unit) and MB2
(four units, K = 4) under the pfet mirror MP1 and MP2 and RB of the
kit's xhigh_po resistor in MB2's source. Both nfets work in weak
inversion, so the unit current is about n UT ln K / RB and the
transconductance of a device at a given share of it follows 1 / RB. The
high-resistance corner therefore lowers gm at ss by about 13%, the case
of finding 2 of the rungm design review table, and the pair is sized
for it at ss.

Every nfet current source is a repeat of the 4 / 1 um unit, and every
pfet load of the 2 / 1 um unit, because the kit's models are binned by
width. In a draft with one 28 um tail and 4 um sense tails the two
mirrored 7% apart and the outputs sat 67 mV below VCM. In units they sit
within 1 mV of it (draft runs, section 5).

The cascode gates follow the corner. MIR, a replica of the input device's
current density with its gate on VCM, copies the tail node onto tr, and
the current of MPCN through RX sets the input pair's drain-source voltage
above it (0.135 V at tt). MBCN, a replica of the nfet cascode, lifts vcn
by the cascode's own VGS. On the pfet side the same current through RY
sets the loads' source-drain voltage (0.23 V at tt), and MBCP, a replica
of the pfet cascode, gives vcp.

1.3 Common-mode feedback
------------------------

Each sense pair compares one output with VCM. Its two devices have their
own tail units, and the resistor RSA or RSB between their sources keeps
the pair from steering fully at 0.35 V a side, case 4 of the rungm design
review table, section 2. The VCM-side drains of both pairs feed the
cascoded diode MDC and MDCC, whose gate drives the load gates, so a rise
of the output common mode lowers the diode current and the loads'
current. The other drains go to VDD. With its cascode the diode sees the
loads' drain voltage, so the loads copy it exactly.

At the low end of the swing the sense device's gate is at 0.55 V. Its
source must then stay at least 0.1 V above VSS, or its tail unit leaves
saturation and the pair's current falls. Ten 10 / 0.5 um devices hold it
there at ss with a quarter of a unit left in the device.

The cm bench is not built yet, and the schematic misses the
cm_error_mismatch row at tt. In the gain-4 stage the output common mode
of some of the 40 fixed-seed samples lies more than 30 mV from 0.9 V,
because the mismatch of MDC, the sense sinks, the loads and the tail
reaches the output through the small transconductance of the degenerated
sense pairs (Design review of the architecture, section 7, finding 25).
The crossing study is not run yet, and at its crossing ss -40 C 1.62 V
the output common mode in the read misses the cm_error row.

1.4 Start-up and power-down
---------------------------

The reference also rests at zero current. While vcn is low after EN
rises, MSE and MSU pull su up and MSI connects pb to nb, which starts
the reference. Once it runs, vcn lifts MSU's gate and MSN holds su low.
When EN is low, the inverter MINVP and MINVN gives enb, MON and MOCN pull
nb and vcn to VSS, MOP, MOCP and MOCM pull pb, vcp and cmfb to VDD, MSE
opens the start-up branch and MSO holds su low. Every path from VDD to
VSS then holds an off device.

2. Sizing
=========

``rungm size ota`` sizes the cell from the device tables at every corner
and writes ``sizing/ota.toml``, which the netlist reads, and
``build/sizing/ota.json`` with the predictions. The resistor's value at
each corner is taken from an ngspice run of the kit's xhigh_po_0p35 at
two lengths. The design targets are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - target
     - value
     - from
   * - time constant of the gain-4 stage at ss
     - 0.12 us
     - Cs 1 pF, Cf 0.25 pF, 2 pF a side, and the input pair's cgg
   * - gm of one input device at ss
     - 95.0 uS, sized for 1.25 times
     - the time constant
   * - unit current at tt
     - 2.25 uA
     - sets RB
   * - input pair gm / ID at tt
     - at least 20 / V
     - weak inversion
   * - swing per side
     - 0.35 V
     - sense pairs and their resistors
   * - input pair drain-source voltage at tt
     - 0.135 V
     - sets RX
   * - load source-drain voltage at tt
     - 0.23 V
     - sets RY

The procedure solves the reference equation VGS(MB1) - VGS(MB2) = I RB
with the tables for RB, and then the unit current at every corner with
that corner's resistor. The tail is the least count of units that gives
the gm target at every corner, and ss binds. The sense devices are the
least count that holds their source at 0.1 V at the low end of the
swing, and RSA and RSB the least length for which a pair carries three
quarters of a unit through its resistor at 0.35 V a side. The replicas
follow the current densities. The sizes it wrote are listed below, in um.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - devices
     - W or type
     - L
     - count
   * - MIP, MIN, MCNN, MCNP
     - 10
     - 0.5
     - 2
   * - MT
     - 4
     - 1
     - 7
   * - MCPN, MCPP
     - 2
     - 0.5
     - 7
   * - MLN, MLP
     - 2
     - 1
     - 7
   * - MSA1, MSA2, MSB1, MSB2
     - 10
     - 0.5
     - 10
   * - MTA1, MTA2, MTB1, MTB2, MB1, MNCP
     - 4
     - 1
     - 1
   * - MB2
     - 4
     - 1
     - 4
   * - MTR
     - 4
     - 1
     - 2
   * - MDC
     - 2
     - 1
     - 4
   * - MDCC
     - 2
     - 0.5
     - 4
   * - MP1, MP2, MPCN
     - 4
     - 1
     - 1
   * - MBCN, MIR
     - 6, 5.5
     - 0.5
     - 1
   * - MBCP
     - 2
     - 0.5
     - 2
   * - RB, RSA and RSB, RX, RY
     - xhigh_po_0p35
     - 3.2, 17.6, 7.6, 14.0
     - 1

The gain is predicted from the tables' gm, gmb and gds of the input
device, the two cascodes and the load at their bias, the unity-gain
frequency from gm over the load and the sense gates' cgg, and the active
current from every branch at its own drain voltage. The power-down
current is the sum of the leakage of the off device in each path from
VDD to VSS, an estimate rather than a bound. A test compares these paths
with the devices that the cell netlist holds off on a path from VDD to
VSS.

3. Benches
==========

The OTA benches run on the schematic until the OTA is laid out, and its
rows ``dc_gain``, ``active_current`` and ``powerdown_current`` are held
there at every corner. The extracted items stay in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 14 52 34

   * - bench
     - what it does
     - figures
   * - ``openloop``
     - AC with 1 V differential input and 2 pF a side, input common mode
       at 0.9 V, 20 points a decade from 1 Hz to 10 GHz. The post
       ``python3 -m rungm.measure openloop`` reads the differential
       response
     - ``gain_db`` at the lowest point, ``ugbw_mhz`` at the last unity
       crossing, ``pm_deg``, and ngspice's own ``gain_lowest_db``
   * - ``supply``
     - operating points with EN high and low, gmin 1e-15 S
     - ``i_active_ua``, ``i_off_na``, ``out_cm_v``
   * - ``wake``
     - operating point with EN high started from the running reference,
       then a transient from EN low with the outputs and inputs held at
       VCM, as the reset switches hold them
     - ``i_on_ua``, ``i_ratio`` (supply current 5 us after EN over
       ``i_on_ua``), ``t_bias_us`` (EN to the last time the supply
       current lies more than 10% from ``i_on_ua``)

The project's own rows ``ota_start`` (``i_ratio`` within 0.9 to 1.1) and
``ota_start_time`` (``t_bias_us`` at most 0.6 us, the start-up allowance
of the settling budget in rungm architecture, section 3.2) are stretch
rows until the layout exists, because a pending row may not name them.
Goals on their schematic figures hold them at every corner. The fault
``ota_no_startup`` removes MSI, and the reference then stays off at every
corner (``i_ratio`` near 0, ``t_bias_us`` 5 us). Goals catch no fault, so
its entry runs the wake test of the real cell at tt.

``rungm verify ota`` renders the cell and its benches from
``sizing/ota.toml`` into ``build/verify/ota/netlist``, so it never
simulates a netlist of an earlier sizing, and it refuses predictions
older than the sizing. It runs the openloop and supply benches on the
schematic at every corner, and its own swing bench, an open-loop ramp of
the differential input over 10 s that also prints the gm of one input
device. The ramp stands for a dc sweep, which in the kit's compatibility
mode runs the whole operating-point ladder at every point, and a ramp ten
times faster moves the swing by under 0.2% (``tests/test_verify.py``). A
sweep that reaches less than ten times the input of either 6 dB point is
refused. The command compares gain, unity-gain frequency, active current
and gm with the predictions and fails a difference over 20%, a gain
being compared as the ratio of linear gains. The swing is allowed 10% low
to 30% high.

4. Figures
==========

The schematic figures of ``signoff run signoff/frontend.toml`` are listed
below (O1).

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - corner
     - gain (dB)
     - unity gain (MHz)
     - margin (deg)
     - active (uA)
     - power-down (nA)
     - start ratio
     - start (us)
   * - tt
     - 69.45
     - 12.20
     - 88.2
     - 35.79
     - 0.0059
     - 1.003
     - 0.066
   * - ss
     - 69.74
     - 10.51
     - 88.2
     - 30.48
     - 0.0041
     - 1.000
     - 0.079
   * - ff
     - 69.18
     - 14.47
     - 88.2
     - 43.17
     - 0.0101
     - 0.999
     - 0.056
   * - ff_hot
     - 68.51
     - 14.72
     - 88.2
     - 50.62
     - 0.1838
     - 1.003
     - 0.040

The predictions of ``rungm size ota`` are listed below against the
simulation, as predicted / simulated (O2). The power-down current is
simulated by the supply bench (O1), and the rest by ``rungm verify ota``.
At ss, ff and ff_hot the gains of O2 lie 0.1 to 0.2 dB from those of
O1, because the ngspice start-up file of rungm's own runs left out the
kit's compatibility mode (``set ngbehavior=hsa``) that signoff sets. With
that line added, the same decks give the gain, unity-gain frequency and
active current of O1 within 0.01% at every corner (O6). rungm's own runs
now set that mode.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - corner
     - gain (dB)
     - unity gain (MHz)
     - gm of one input device (uS)
     - swing a side (V)
     - active (uA)
     - power-down (nA)
   * - tt
     - 68.07 / 69.45
     - 11.98 / 12.20
     - 162.4 / 166.6
     - 0.417 / 0.366
     - 34.96 / 35.79
     - 0.0044 / 0.0059
   * - ss
     - 68.52 / 69.84
     - 10.32 / 10.50
     - 139.8 / 143.3
     - 0.427 / 0.372
     - 29.78 / 30.49
     - 0.0029 / 0.0041
   * - ff
     - 67.63 / 69.00
     - 14.17 / 14.48
     - 192.5 / 198.0
     - 0.407 / 0.358
     - 42.06 / 43.14
     - 0.0082 / 0.0101
   * - ff_hot
     - 67.70 / 68.32
     - 14.40 / 14.73
     - 195.4 / 201.2
     - 0.344 / 0.314
     - 49.18 / 50.60
     - 0.1831 / 0.1838

The gain is predicted 0.6 to 1.4 dB low, within the 20% that
``rungm verify ota`` allows (15% at most), and the unity-gain frequency,
gm and active current 2 to 3% low. The predicted swing is the saturation
edge of the cascodes, while the simulated one is where the incremental
gain has fallen by 6 dB, which comes first. The prediction therefore
reads 10 to 15% high, inside the band of 10% low to 30% high that the
verify command allows for it. The power-down current is leakage of a few
pA at 27 C, and the estimate misses it by up to 30% there.

An open-loop DC sweep of the differential input (O3) shows how the gain
holds over the swing. At 0.35 V a side the incremental gain stays at
64.7, 65.6, 63.7 and 57.7 dB at tt, ss, ff and ff_hot, against 68.3 to
69.8 dB at balance, and the output common mode lies 8, 8, 8 and 5 mV
below VCM. At 0.4 V a side the gain falls to 45.5 to 59.4 dB. The
common-mode loop, probed by a series source between the diode and the
load gates (O4), has 63.9 to 66.3 dB of DC gain of the right sign, a
crossing of 1.15 to 1.57 MHz and 87.4 degrees of margin at every corner.
The cmfb and offset benches are not built yet, and the schematic misses
the 2 mV offset_sigma stretch row.

5. Runs behind the figures
==========================

The runs that made the figures of this document are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 54 20 20

   * - run
     - command
     - corners, netlist
     - design
   * - O1
     - ``signoff run signoff/frontend.toml`` (``values.csv`` and the run
       logs of the openloop, supply and wake benches)
     - tt, ss, ff, ff_hot, schematic
     - commit e2c51ab
   * - O2
     - ``python3 -m rungm.cli size ota``, ``netlist`` and ``verify ota``
     - tt, ss, ff, ff_hot, schematic
     - commit e2c51ab
   * - O3
     - an ngspice deck outside the repository, with the rendered cell in
       open loop and the model header of ``rungm.corners``, sweeping the
       differential input from -1 to 1 mV in 2 uV and reading the
       incremental gain and common mode where the differential output is
       0, +-0.6, +-0.7 and +-0.8 V
     - tt, ss, ff, ff_hot, schematic
     - commit ad1064c, whose cell is unchanged since
   * - O4
     - an ngspice deck outside the repository, with the rendered cell, a
       series AC source between the diode node and the load gates and
       2 pF on each output, reading the loop gain -v(cmfb) / v(load
       gates)
     - tt, ss, ff, ff_hot, schematic
     - commit ad1064c, whose cell is unchanged since
   * - O5
     - an ngspice deck outside the repository, with the rendered cell
       and both inputs on one source swept from 0.4 to 1.4 V in 10 mV,
       reading the drain current of MIP and the outputs
     - tt, ss, ff, ff_hot, schematic
     - commit ad1064c, whose cell is unchanged since
   * - O6
     - ``python3 -m rungm.cli size ota``, ``netlist`` and ``verify ota``,
       which gave the figures of O2, then the openloop and supply decks
       that ``verify ota`` wrote, run again by ``ngspice -b`` with
       ``set ngbehavior=hsa`` added to the ``.spiceinit`` of each run
       folder
     - tt, ss, ff, ff_hot, schematic
     - commit 677dbee, whose cell, benches and ``rungm.corners`` and
       ``rungm.spice`` are those of e2c51ab
   * - draft runs
     - operating points of hand-sized drafts before ``rungm size ota``
       (single wide mirror devices, a fixed-diode cascode bias, and four
       sense devices with 28 um resistors), decks not kept
     - tt, ss, ff, ff_hot, schematic
     - drafts
