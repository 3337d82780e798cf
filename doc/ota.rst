Fully differential OTA
======================

``fd_ota`` is the two-stage differential driver that follows the gain
stage into the ADC's input, with 5 pF on each output. An ``nfet_01v8``
pair drives the first-stage outputs X1 and X2 against ``pfet_01v8`` loads
whose gates are CMI. Each output is a ``pfet_01v8`` common-source stage
over an ``nfet_01v8`` sink, compensated by a Miller capacitor in series with
a nulling string between its first-stage output and its own output. Two
``res_xhigh_po`` strings between the outputs sense the common mode, each
bypassed by a MIM capacitor, and an error amplifier compares their tap
with VCM and drives CMO from a diode, so that CMI, joined to CMO, sets
the loads' current. A start-up pair beside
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
bias        ``mirror_nfet_w15p2_l1_u2x6x6_f4_d1``   reference diode on IBIAS (2 units), the
                                                    input pair's tail (6 units) and the error
                                                    amplifier's tail (6 units)
pair        ``diffpair_nfet_w13p6_l1_u6_f2_d1``     input pair, 81.6 µm a side
start       ``diffpair_nfet_w2_l1_u2_f2_d1``        start-up pair, gates on IBIAS, drains on
                                                    X1 and X2, sources on the tail
loads       ``diffpair_pfet_w13p4_l1_u2_f2_d1``     first-stage loads, gates on CMI
drive       ``diffpair_pfet_w18p2_l0p25_u8_f4_d1``  second stages, gates on X1 and X2
sink        ``diffpair_nfet_w40_l0p5_u12_f4_d1``    second-stage sinks, gates on IBIAS
error       ``diffpair_nfet_w13p6_l1_u6_f2_d1``     error amplifier, the sense tap against VCM,
                                                    the input pair's cell
error_load  ``diffpair_pfet_w13p4_l1_u2_f2_d1``     the error amplifier's two diodes, CMO on
                                                    the sense side, the loads' cell
sense       ``rstring_w0p35_l15_s2``                one from each output to the sense tap,
                                                    220.9 kΩ each
nulling     ``rstring_w1p41_l1p3_s1``               in series with each Miller capacitor,
                                                    1969 Ω
miller      ``mim_w11_l11_r2_c4_u4x4_d1``           the two Miller capacitors, 0.995 pF each
                                                    from four whole units
bypass      ``mim_w10_l10_r2_c2_u2x2_d1``           one across each sense string, 0.412 pF
                                                    each from two whole units
==========  ======================================  ==========================================

The error amplifier's tail equals the input pair's, and its diodes are
the loads' own cell, so CMO carries the loads' current and sits at their
VSG. The loads are 1 µm long, because their threshold mismatch sets most
of the offset. With 0.5 µm loads, 20 mismatch samples at each corner read
5.4 mV to 5.9 mV for the offset's three sigma about the mean. The longer
loads put four times the gate area on CMO, and with the error amplifier at
a third of the input pair's current, as in the first sizing, the
common-mode margin fell to 34° at ``ss_hot``. At the input pair's current
the diodes keep CMO's pole well above the common-mode crossover. Both of
these were trial runs of the benches below on edited sizings and are not
kept. A first version with 1 µm loads, a third of the present error
current and no bypass oscillated in its common mode by about 0.3 V near
1 MHz in the power-up bench.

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
corner. The margin is 3 dB of gain, 12.5 MHz of crossover and 9° of
phase, because the model leaves out the junction capacitances and read
the phase margin 4° to 8° above ngspice on the first sizings.

The model predicts the differential loop only, and the ``cm`` bench
judges the common-mode loop. For that loop the sizing bypasses each sense
string with a capacitor. Without it, the two 221 kΩ strings and the error
amplifier's gate put a pole at the sense tap near the common-mode
crossover. The error pair's source follows the tap by about half, so the
tap sees about half of the pair's gate capacitance, and a bypass at least
as large as that whole capacitance puts the tap's pole within a quarter of
the bypass's zero. The sizing takes the smallest two-by-two array of
square units that holds this at the typical corner. For the committed
sizing the gate is 0.404 pF, the bypass 0.412 pF, and the report gives the
zero at 1.75 MHz and the pole at 1.40 MHz, far below the crossover. The
bypasses load each output with 0.412 pF for a differential signal, and
the model counts them.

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
start-up pair. In the sign-off run that ended at 20:43 UTC on 2026-12-23
it ended 513.3 mV from VCM at ``ss_cold`` and within 0.89 mV at the six
other corners, so the fault is caught at ``ss_cold`` alone.

Benches
-------

Every bench loads each output with 5 pF and draws 20 µA from VDD into
IBIAS for each copy of the OTA. The ``diff`` and ``power_up`` benches join
CMO to CMI with a wire, and the ``cm`` bench through its probes.

========  ==============================================================
Bench     Figures
========  ==============================================================
diff      ``dc_gain`` (dB at 10 Hz), ``ugf`` (MHz), ``pm`` (°), ``vos``
          (mV), and the guards ``rail_excess``, ``op_shift`` and
          ``out_distance``
cm        ``pm`` (°) and ``ugf`` (MHz) of the combined loop, ``held_pm``
          (°), ``inner_gain`` at 10 Hz and ``step_overshoot`` (%), all
          printed, and the guards ``rail_excess``, ``op_shift`` and
          ``out_distance``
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
which the unit tests list as a miss. With unity feedback the outputs'
difference is the offset of a source in series with INP, times A/(1 + A),
and the bench prints it as ``vos``.

The ``diff`` bench reaches its operating point by source stepping, as the
TIA's benches do. Its first version took ngspice's own gmin stepping,
because source stepping had ended on a false point for the first sizing,
but in mismatch samples gmin stepping overflowed in a sense string or
stopped on a false point more often. ``out_distance`` holds both outputs
within 10 mV of VCM, and the guard rows run on every mismatch sample of
the offset rows too. The power-up transient holds its step to 2 ns.
Without that cap, an earlier sizing's run at ``ss_cold`` carried a nulling
string past the voltage at which the card's body resistance turns
negative and ended at 33 kV, which ``rail_excess`` caught.

Common-mode loop
----------------

With unity feedback the inputs' common mode follows the outputs', so the
input pair's tail closes a second common-mode loop through both stages,
beside the error amplifier's. It is positive, and its gain A_i is far above
one, so the return ratio at the CMO and CMI break on the real wiring,
T_real, reads 180° at low frequency and has no Bode margin. The closed
loop's characteristic equation is 1 + T_held − A_i = 0, where T_held is
the return ratio with the inputs' common mode held, and A_i = 1 − T_held /
T_real. ``cm.pm`` is therefore the margin of L = T_held − 1 + T_held /
T_real.

The ``cm`` bench holds three copies of the OTA, which share only ideal
sources, so that one ac run measures all three.

=======  ================================================================
Copy     Wiring and figure
=======  ================================================================
real     unity feedback, break at CMO and CMI, gives T_real and the step
held     the inputs held at VCM by two controlled sources that feed back
         half the outputs' difference to each input, break at CMO and
         CMI, gives T_held
inner    unity feedback broken in both wires in phase, CMI held for ac by
         1 GH from CMO and 1 F to ground, gives A_i
=======  ================================================================

With CMO joined to CMI the inner reading would be A_i / (1 + T_held),
which never exceeds one, so the bench never takes it that way. For the
step, 10 mV enters the real copy's probe source and CMO is read until
2.2 µs. With CMI held, the inner copy's positive loop runs away in a
transient, so the bench shrinks its hold to a wire before the step,
which leaves the operating point as it was. ``python3 -m mazlay.common_mode``
applies the loop rule to both L and T_held, fails a step whose CMO has not
settled within 1 % of its move over the run's last tenth, and fails a step
whose end point lies outside the rails. The bench starts its operating
point from the outputs and the sense taps at 0.9 V. Without that guess,
gmin stepping overflowed in a sense string at the slow process with high
passives, 125 °C and 1.62 V, and source stepping left the inner copy
latched at 0 V at ``ff_cold_high`` and ``fs``.

The table gives the sign-off run that ended at 20:43 UTC on 2026-12-23.
The limit of ``pm_cm`` is 45°.

==============  =======  =========  ===========  ==========  =============
Corner          pm °     ugf MHz    held_pm °    inner_gain  overshoot %
==============  =======  =========  ===========  ==========  =============
tt              61.3     31.8       63.7         180         8.7
ss_cold         68.7     33.2       71.3         266         5.3
ss_hot          52.9     27.1       55.9         125         16.1
ff_hot_low      67.1     24.8       69.0         94.5        6.5
ff_cold_high    56.0     38.3       58.1         216         12.7
sf              62.1     32.1       63.9         171         8.4
fs              60.5     31.4       63.5         193         9.1
==============  =======  =========  ===========  ==========  =============

Read from the same run's injection files at 10 Hz, T_real is 32.8 dB to
35.1 dB at −180.0° at every corner, as the positive inner loop makes it,
and T_held is 74.1 dB to 81.3 dB. The margin is least at the
low-capacitance corners, as the differential margin is. T_held's margin reads 1.7° to 3.0° above L's. Neither loop
shows a rise below its crossover at any corner, so the loop through the
bias line, which no bench decouples, does not peak. The overshoot follows
the margin in order.

Offset
------

The offset comes mostly from the loads' threshold mismatch, referred to
the input by the loads' gm against the pair's. ``offset_mismatch`` runs
20 samples at the typical corner, and two project rows run 20 samples at
``ff_hot_low`` and ``ff_cold_high``, where the spread of the corners below
was greatest. signoff judges mean + 3σ against the 5 mV limit. The table
gives the sign-off run that ended at 20:43 UTC on 2026-12-23, in mV.

==============  =======  =========  ===========  ===========
Row corner      mean     sigma      mean − 3σ    mean + 3σ
==============  =======  =========  ===========  ===========
tt              −0.354   0.994      −3.34        2.63
ff_hot_low      −0.359   1.014      −3.40        2.68
ff_cold_high    −0.355   1.009      −3.38        2.67
==============  =======  =========  ===========  ===========

``make mc N=200`` ran its 600 samples from 19:49 to 19:55 UTC on
2026-12-23, and ``make mc-corners N=100`` its 700 from 19:55 to
20:02 UTC. In both, about one sample in a hundred gave no value, because
the operating point ended on a false point that the loop's post refused
or ngspice reported an overflow in a sense string. signoff then leaves the
sampled rows out of its values file, so ``python3 -m mazlay.spread`` read
the figures from the runs themselves and named the void samples. Every
sample that ran held ``rail_excess`` and ``op_shift`` at 0 and
``out_distance`` below 5.8 mV.

=====================  =======  ========  ========  ========  ========  ============
Run, corner            Samples  Mean mV   Sigma mV  Least mV  Greatest  Mean ± 3σ mV
=====================  =======  ========  ========  ========  ========  ============
mc, tt                 198      −0.042    0.891     −2.73     2.20      −2.72, 2.63
mc, ff_hot_low         198      −0.035    0.908     −2.78     2.26      −2.76, 2.69
mc, ff_cold_high       198      −0.046    0.904     −2.75     2.23      −2.76, 2.67
corners, tt            100      0.037     0.905     −2.73     1.96      −2.68, 2.75
corners, ss_cold       97       0.020     0.903     −2.74     1.98      −2.69, 2.73
corners, ss_hot        99       0.065     0.883     −1.85     2.00      −2.58, 2.71
corners, ff_hot_low    100      0.037     0.925     −2.78     2.00      −2.74, 2.81
corners, ff_cold_high  98       0.028     0.927     −2.75     1.99      −2.75, 2.81
corners, sf            99       0.040     0.906     −2.72     1.95      −2.68, 2.76
corners, fs            100      0.037     0.908     −2.74     1.96      −2.69, 2.76
=====================  =======  ========  ========  ========  ========  ============

The void samples were 165 and 171 at ``tt``, 130 and 190 at
``ff_hot_low`` and 76 and 86 at ``ff_cold_high`` in ``make mc``, and 41,
45 and 77 at ``ss_cold``, 7 at ``ss_hot``, 57 at ``sf`` and 76 and 86 at
``ff_cold_high`` in ``make mc-corners``. The 60 samples of the sign-off's
offset rows all run, and six of them reach their operating point only by
ngspice's transient fallback after source stepping fails, which signoff
notes.

Results on the schematic
------------------------

The table gives each figure from the sign-off run that ended at 20:43 UTC
on 2026-12-23 with the sizing's prediction beside it. The stretch rows
hold at every corner.

==============  ===========  ===========  ===========  ============  ============
Corner          dc_gain dB   ugf MHz      pm °         supply µA     power-up mV
                sim / pred   sim / pred   sim / pred   sim / pred
==============  ===========  ===========  ===========  ============  ============
tt              70.6 / 70.2  101 / 87.3   71.5 / 78.5  909 / 760     0.45
ss_cold         68.8 / 68.9  138 / 108    67.6 / 82.7  857 / 685     0.28
ss_hot          68.4 / 68.0  75.5 / 70.8  63.9 / 69.3  971 / 839     0.68
ff_hot_low      67.8 / 66.9  79.2 / 73.6  79.2 / 86.1  967 / 874     0.88
ff_cold_high    71.4 / 71.1  118 / 101    65.0 / 71.8  851 / 697     0.38
sf              70.2 / 69.5  103 / 90.9   71.8 / 79.5  919 / 798     0.38
fs              70.9 / 70.7  98.6 / 83.9  71.2 / 77.3  899 / 723     0.53
==============  ===========  ===========  ===========  ============  ============

The limits are 60 dB, 50 MHz and 60°. The outputs settle within 10 mV of
VCM 3.7 µs to 4.4 µs after the ramp starts, before the ramp ends. The
sizing's model reads the phase margin 5.4° to 15.1° high, most at
``ss_cold``, where the compensation zero lifts the crossover to 138 MHz.
It reads the supply current 10 % to 20 % low, because the tables are swept
at 2 µm fingers and the sinks' 10 µm fingers carry more current at the
same VGS.

Crossings
---------

``make crossings`` runs the ``diff``, ``cm`` and ``power_up`` benches at
each process and passive corner of the specification at both ends of its
supply and temperature ranges, 28 points in all. The table gives the run
of ``make crossings`` from 20:37 to 20:41 UTC on 2026-12-23.

=======  ========  =======  =====  ========  =======  ======  ======  ==========  ========
Process  Passives  Temp °C  VDD V  dc_gain   ugf      pm      cm pm   overshoot   power-up
                                   dB        MHz      °       °       %           mV
=======  ========  =======  =====  ========  =======  ======  ======  ==========  ========
tt       nominal       -40  1.62       68.7    124.5    68.6    62.1         8.3      0.33
tt       nominal       -40  1.98       71.9    126.2    69.1    62.9         7.6      0.32
tt       nominal       125  1.62       68.2     75.7    72.3    60.1        10.0      0.77
tt       nominal       125  1.98       70.4     76.7    72.6    60.3         9.8      0.80
ss       high          -40  1.62       68.8    138.4    67.6    68.7         5.3      0.28
ss       high          -40  1.98       72.3    140.8    68.2    69.6         4.9      0.28
ss       high          125  1.62       68.5     77.3    78.5    66.1         6.5      0.68
ss       high          125  1.98       70.9     78.0    78.9    66.4         6.4      0.70
ss       low           -40  1.62       68.7    113.6    63.5    54.1        14.3      0.28
ss       low           -40  1.98       72.2    114.8    64.3    54.6        13.4      0.28
ss       low           125  1.62       68.4     75.5    63.9    52.9        16.1      0.68
ss       low           125  1.98       70.8     76.0    64.2    53.1        15.8      0.70
ff       high          -40  1.62       68.5    143.9    67.6    70.0         5.2      0.38
ff       high          -40  1.98       71.5    145.9    68.0    71.0         4.8      0.38
ff       high          125  1.62       67.8     79.2    79.2    67.1         6.5      0.88
ff       high          125  1.98       69.9     79.9    79.4    67.4         6.4      0.91
ff       low           -40  1.62       68.5    116.8    64.4    55.5        13.5      0.38
ff       low           -40  1.98       71.4    118.0    65.0    56.0        12.7      0.38
ff       low           125  1.62       67.8     76.8    64.6    54.1        15.5      0.88
ff       low           125  1.98       69.9     77.4    64.9    54.2        15.3      0.91
sf       nominal       -40  1.62       66.1    126.6    68.0    62.7         8.7      0.33
sf       nominal       -40  1.98       71.6    129.8    69.2    63.8         7.2      0.26
sf       nominal       125  1.62       67.5     76.8    72.6    60.6         9.9      0.67
sf       nominal       125  1.98       70.4     77.6    73.0    61.0         9.5      0.69
fs       nominal       -40  1.62       69.8    121.1    68.6    61.5         8.3      0.38
fs       nominal       -40  1.98       72.1    122.5    69.0    61.9         8.0      0.39
fs       nominal       125  1.62       68.5     74.7    72.0    59.5        10.3      0.89
fs       nominal       125  1.98       70.4     75.0    72.3    59.7        10.2      0.93
=======  ========  =======  =====  ========  =======  ======  ======  ==========  ========

Every row holds at every crossing. The least common-mode margin, 52.9°,
and the greatest overshoot, 16.1 %, come at the slow process with low
passives, 125 °C and 1.62 V, which is ``ss_hot``. The least gain, 66.1 dB,
comes at ``sf`` with −40 °C and 1.62 V, which no locked corner covers. The
first run of the crossings, with the ``cm`` bench started without its
guess, lost the ``cm`` point at the slow process with high passives,
125 °C and 1.62 V to an overflow in a sense string, which the guess
mended.

Checks of the measurements
--------------------------

``tests/test_ota_benches.py`` and ``tests/test_common_mode.py`` run the
benches on stand-ins of known response in ``tests/cases`` and on the
schematic.

==============================================  ===============================================
Case                                            Held to
==============================================  ===============================================
two poles, 1000 at 100 kHz and 100 MHz          the hand gain, crossover within 1 % and margin
                                                within 0.5°
the same with its outputs swapped               refused as positive feedback
3 mV in series with the stand-in's INP, both    ``vos`` within 0.01 % of 3 mV · 1000 / 1001
signs
2 mV in series with the schematic's INP wire    ``vos`` moves by 2 mV within 1 %
the schematic at ``tt``                         the crossover within 15 % of a hand figure from
                                                the operating point's gm, and within 10 % and
                                                4° of a run with the loop opened by 1 GH and 1 F
two common-mode loops, T_held 1000 at 20 kHz    ``pm`` and ``held_pm`` within 0.3° of the hand
and 20 MHz, A_i 50 at 200 kHz                   margins, ``ugf`` within 1 %, ``inner_gain``
                                                within 0.1 % of 50, ``step_overshoot`` within
                                                2 % of the hand step's
the same with CMO joined to CMI in the inner    A_i / (1 + T_held) within 0.1 %, below one
copy
the schematic at ``tt``                         ``inner_gain`` within 1 % of 1 − T_held / T_real
==============================================  ===============================================

On the schematic the hand crossover reads 13 % high, because it leaves out
the devices' own capacitance at the outputs, and the crossover lies 7 %
above gm1/(2π·Cc). The opened loop leaves the input gates off the outputs
and reads the crossover 5 % higher and the margin 1.3° higher than the
bench. The unit tests of ``mazlay.common_mode`` also hold L to
T_held − A_i on the analytic loops, show the inner loop taken as negative
to read 27° more margin, fail a planted resonance, read planted
second-order steps within 0.1 % of exp(−πζ/√(1 − ζ²)), and fail a step
that moved CMO by less than 1 mV, one that has not settled, and one that
ended outside the rails.

Not measured yet
----------------

The OTA has no layout yet, so every row is judged on the schematic, and
``signoff/pending`` holds each binding row until the layout exists. About
one mismatch sample in a hundred gives no value, because ngspice's
operating point ends on a false point or overflows in a sense string.
Neither gmin stepping nor a guess of the outputs did better over the same
140 samples, and the cause in the card's resistor model is not studied.
