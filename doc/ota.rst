Fully differential OTA
======================

``fd_ota`` is the two-stage differential driver that follows the gain
stage into the ADC's input, with 5 pF on each output. An ``nfet_01v8``
pair drives the first-stage outputs X1 and X2 against ``pfet_01v8`` loads
whose gates are CMI. Each output is a ``pfet_01v8`` common-source stage
over an ``nfet_01v8`` sink, compensated by a Miller capacitor in series with
a nulling string between its first-stage output and its own output. Two
``res_xhigh_po`` strings between the outputs sense the common mode, and an
error amplifier compares their tap with VCM and drives CMO from a diode,
so that CMI, joined to CMO, sets the loads' current. A start-up pair beside
the input pair keeps the tail's current flowing while the inputs sit at
0 V. The bias line is the reference diode on IBIAS, which feeds both tails
and both sinks.

``python -m mazlay build`` writes the schematic from the sizing record, and
``views/fd_ota.spice`` is the committed copy that each sign-off holds equal
to a fresh build. The OTA has no layout yet, so ``signoff run
signoff/ota.toml`` judges every row on the schematic and the rows stand
open in ``signoff/pending`` until the layout exists.

Ports
-----

=====  =========  ===============================================================
Port   Direction  Function
=====  =========  ===============================================================
VDD    supply     1.62 V to 1.98 V
VSS    supply     ground and the only substrate tie
INP    input      differential input, common mode 0.9 V
INN    input      differential input, common mode 0.9 V
OUTP   output     follows INP, 5 pF in every bench
OUTN   output     follows INN, 5 pF in every bench
VCM    input      output common-mode reference, 0.9 V
IBIAS  input      20 µA into the reference diode, drawn from VDD in the
                  benches and counted in the supply current
CMO    output     the error amplifier's diode, the common-mode loop's break
CMI    input      the loads' gates, joined to CMO by every user
=====  =========  ===============================================================

Circuit
-------

Each matched couple of devices is one common-centroid ``DiffPair``, and
the three currents of the bias line come from one ``Mirror``. The table
gives the committed record, ``views/fd_ota.sizing.toml``.

==========  ======================================  ==========================================
Part        Cell                                    Function
==========  ======================================  ==========================================
bias        ``mirror_nfet_w15p2_l1_u2x6x2_f4_d1``   reference diode on IBIAS (2 units), the
                                                    input pair's tail (6 units) and the error
                                                    amplifier's tail (2 units)
pair        ``diffpair_nfet_w13p6_l1_u6_f2_d1``     input pair, 81.6 µm a side
start       ``diffpair_nfet_w2_l1_u2_f2_d1``        start-up pair, gates on IBIAS, drains on
                                                    X1 and X2, sources on the tail
loads       ``diffpair_pfet_w2p3_l0p5_u6_f2_d1``    first-stage loads, gates on CMI
drive       ``diffpair_pfet_w18p2_l0p25_u8_f4_d1``  second stages, gates on X1 and X2
sink        ``diffpair_nfet_w40_l0p5_u12_f4_d1``    second-stage sinks, gates on IBIAS
error       ``diffpair_nfet_w13p6_l1_u2_f2_d1``     error amplifier, the sense tap against VCM
error_load  ``diffpair_pfet_w2p3_l0p5_u2_f2_d1``    the error amplifier's two diodes, CMO on
                                                    the sense side
sense       ``rstring_w0p35_l15_s2``                one from each output to the sense tap,
                                                    220.9 kΩ each
nulling     ``rstring_w1p41_l1p3_s1``               in series with each Miller capacitor,
                                                    1969 Ω
miller      ``mim_w11_l11_r2_c4_u4x4_d1``           the two Miller capacitors, 0.995 pF each
                                                    from four whole units
==========  ======================================  ==========================================

The error amplifier's diodes and the loads share one finger of 1.15 µm at
0.5 µm length, so the loads carry three times the current of a diode when
the amplifier is balanced, which is half the tail. A diode at CMO keeps
that node at a low impedance, and the loads' short gates keep its pole far
above the loop's crossover. A first version with 1 µm loads, a sixfold
ratio and half the error amplifier's current oscillated in its common mode
by about 0.3 V near 1 MHz in the power-up bench, and the shorter loads
with twice the current removed it.

Sizing
------

``python -m mazlay size ota`` sizes the OTA from mazlay's gm/ID tables and
prints the report ``views/fd_ota.sizing.txt``. Every width is looked up in
the tables at the typical corner, and every row is predicted at all seven
corners of the specification.

The input pair decides the headroom. With the inputs at 0.9 V and the
supply at 1.62 V, a ``pfet_01v8`` pair needs 1.1 V to 1.2 V of VSG at the
slow, cold corner and leaves its tail nothing, so the pair is an
``nfet_01v8`` pair. Its body is the substrate, as the layout will draw it,
so its VGS carries the body effect of the tail node. The pair runs at a
gm/ID of 20 with 1 µm gates, and the tail at 18 with 1 µm gates, which
keeps the tail's 2·ID/gm near 0.1 V. The sizing refuses any pair that
leaves the tail node at or below the tail's 2·ID/gm at any corner, and the
same of the error amplifier, whose inputs also sit at 0.9 V.

=====================  =====  =======  ======  ==========  ============  =====  =====
Headroom (V)           tt     ss_cold  ss_hot  ff_hot_low  ff_cold_high  sf     fs
=====================  =====  =======  ======  ==========  ============  =====  =====
pair VGS               0.654  0.710    0.623   0.591       0.676         0.629  0.679
tail node              0.246  0.190    0.277   0.309       0.224         0.271  0.221
tail node, ngspice     0.247  0.195    0.282   0.310       0.224         0.270  0.224
tail 2·ID/gm           0.110  0.096    0.133   0.131       0.095         0.110  0.111
margin                 0.135  0.094    0.145   0.177       0.129         0.161  0.110
=====================  =====  =======  ======  ==========  ============  =====  =====

The tail node from ngspice is the operating point of the ``diff`` bench in
the sign-off run of 16:30 UTC on 2026-12-23. The test of the sizing finds
the narrowest pair that the sizing accepts at ``ss_cold`` and shows that a
pair 0.1 µm narrower a unit is refused.

The loop rows are sized at their worst corners. The crossover is lowest
where the pair's gm/ID is lowest and the MIM corner is high, at
``ff_hot_low`` and ``ss_hot``. The phase margin is least where the Miller
capacitance is low against the 5 pF load, at ``ss_hot`` and
``ff_cold_high``. The nulling string puts the compensation zero near the
second pole gm2/CL, so its value follows (1 + CL/Cc)/gm2. The search tries
three tail currents, five sink sizes and seven nulling lengths, refuses a
candidate whose tail leaves saturation or whose sense strings are less
than 20 times the second stage's output resistance, and keeps the one of
least supply current whose predicted rows hold with a margin at every
corner. The margin is 3 dB of gain, 12.5 MHz of crossover and 9° of phase,
because the model leaves out the junction capacitances and read the phase
margin 4° to 8° above ngspice on the first sizings.

Start-up
--------

In the benches' unity feedback the OTA has a second, latched state. With
an nfet input pair, outputs at 0 V hold both inputs at 0 V and the pair
carries no current. The loads then pull the first-stage outputs up, the
second stages turn off, and their sinks keep the outputs at 0 V. An
operating point or a small-signal analysis may find the good state and
hide this one.

The start-up pair has its gates on the bias line and its sources on the
tail node. With the inputs at 0 V the tail node falls to 0 V, the start-up
pair sees the whole bias voltage and carries the tail's current out of X1
and X2, and the second stages turn on. With the inputs at 0.9 V the tail
node sits 0.19 V to 0.31 V up, and the start-up pair's VGS is 0.20 V to
0.34 V below the input pair's. The tables then give it less than 2·10⁻⁴
of the input pair's current at every corner.

The ``power_up`` bench ramps the supply, VCM and the bias current from
0 V over 5 µs with the outputs fed back to the inputs, without nodesets
or initial conditions, at every corner, and the outputs must end within
10 mV of VCM. The planted fault ``no_start`` writes the OTA without its
start-up pair. In the sign-off run of 16:30 UTC on 2026-12-23 it ended
503.8 mV from VCM at ``ss_cold`` and within 1.1 mV at the six other
corners, so the fault is caught at ``ss_cold`` alone.

Benches
-------

Every bench loads each output with 5 pF, draws 20 µA from VDD into IBIAS
and joins CMO to CMI with a wire.

========  ==============================================================
Bench     Figures
========  ==============================================================
diff      ``dc_gain`` (dB at 10 Hz), ``ugf`` (MHz), ``pm`` (°), and the
          guards ``rail_excess``, ``op_shift`` and ``out_distance``
power_up  ``distance`` (mV from VCM at 12 µs), ``settle`` (µs, printed),
          and the guard ``rail_excess``
========  ==============================================================

``diff`` feeds OUTP to INN and OUTN to INP and breaks both wires at once
with a voltage probe and a current probe on each, driven in antiphase.
``python3 -m mazlay.loop`` combines the voltage and the current injection
into Middlebrook's loop gain. Below the crossover, a magnitude more than
1 dB above its 10 Hz value or a phase that rises more than 90° above its
lowest value so far fails the bench, because a pole in the right half
plane or an underdamped loop inside does that and no left-half-plane zero
can. The margin is wrapped into (−180°, 180°]. A single real pole in the
right half plane lifts the phase by less than 90° and escapes the rule,
which the unit tests list as a miss.

The ``diff`` bench's operating point can be false while every node lies
inside the rails. With ngspice's source stepping, which the TIA's benches
use, the first sizing's typical corner ended on a point with both outputs
at 0.964 V, so the OTA's benches take ngspice's own gmin stepping, and
``out_distance`` holds both outputs within 10 mV of VCM. The power-up
transient holds its step to 2 ns. Without that cap, an earlier sizing's
run at ``ss_cold`` carried a nulling string past the voltage at which the
card's body resistance turns negative and ended at 33 kV, which
``rail_excess`` caught.

Results on the schematic
------------------------

The table gives each figure from the sign-off run of 16:30 UTC on
2026-12-23 with the sizing's prediction beside it. The stretch rows hold
at every corner.

==============  ===========  ===========  ===========  ============  ============
Corner          dc_gain dB   ugf MHz      pm °         supply µA     power-up mV
                sim / pred   sim / pred   sim / pred   sim / pred
==============  ===========  ===========  ===========  ============  ============
tt              68.4 / 67.8  105 / 90.4   73.1 / 80.5  871 / 722     0.55
ss_cold         67.5 / 67.2  148 / 115    67.4 / 84.2  820 / 649     0.26
ss_hot          66.5 / 65.8  77.2 / 72.4  65.5 / 71.0  933 / 801     0.66
ff_hot_low      65.1 / 64.3  82.5 / 76.4  81.1 / 88.4  929 / 835     1.07
ff_cold_high    68.8 / 68.3  122 / 103    66.4 / 73.5  814 / 661     0.55
sf              68.1 / 67.3  107 / 94.2   73.3 / 81.5  881 / 761     0.49
fs              68.5 / 68.1  103 / 86.8   72.8 / 79.3  862 / 686     0.60
==============  ===========  ===========  ===========  ============  ============

The limits are 60 dB, 50 MHz and 60°. The outputs settle within 10 mV of
VCM 3.7 µs to 4.8 µs after the ramp starts, before the ramp ends. The
sizing's model reads the phase margin 5.5° to 17° high, most at
``ss_cold``, where the compensation zero lifts the crossover to 148 MHz.
It reads the supply current 10 % to 21 % low, because the tables are swept
at 2 µm fingers and the sinks' 10 µm fingers carry more current at the
same VGS.

At the typical corner a test holds the crossover to a hand figure from
the operating point's gm of the pair and of the drive, with the Miller
capacitance, the nulling string and 5 pF. The hand figure reads 13 % high,
because it takes the outputs' capacitance as the load alone, and the
crossover lies 11 % above gm1/(2π·Cc). A second test breaks the loop with
1 GH inductors and 1 F capacitors instead. That copy leaves the input
gates off the outputs and reads the crossover 6 % higher and the margin
1.3° higher than the bench.

Not measured yet
----------------

The common-mode loop's margin, the offset over mismatch and the crossings
of the corners have no bench yet, and ``signoff/pending`` lists them. The
``offset_mismatch`` row runs its 20 samples of the ``diff`` bench in every
sign-off, which give no value until the bench prints ``vos``.
