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
nulling     ``rstring_w1p41_l1p2_s1``               in series with each Miller capacitor,
                                                    1821 Ω
miller      ``mim_w12_l12_r2_c4_u4x4_d1``           the two Miller capacitors, 1.181 pF each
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
corners of the specification, once with the strings as ngspice simulates
them and once with the thermal drift of their bodies that the kit's card
gives and ngspice drops.

The tables are swept at 2 µm fingers, and the sinks' 10 µm fingers carry
about a fifth more current at the same VGS than the tables read, 13 % to
31 % over the corners. The sizing therefore takes the second stage's
current from an ngspice operating point of the bias mirror and the sinks
alone at each corner, and the predicted supply current agrees with the
``diff`` bench's within 0.2 % at every corner in the sign-off run that
ended at 17:37 UTC on 2026-12-24. The drive is sized for the current that the
tables read, so at the typical corner it runs at a gm/ID of 11.3 rather
than 12.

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
tail node              0.246  0.190    0.277   0.309       0.224         0.271  0.220
tail node, ngspice     0.247  0.195    0.282   0.310       0.224         0.270  0.224
tail 2·ID/gm           0.110  0.096    0.133   0.131       0.095         0.110  0.111
margin                 0.135  0.094    0.145   0.177       0.129         0.161  0.110
=====================  =====  =======  ======  ==========  ============  =====  =====

The tail node from ngspice is the operating point of the ``diff`` bench in
the sign-off run that ended at 17:37 UTC on 2026-12-24. The test of the sizing finds
the narrowest pair that the sizing accepts at ``ss_cold`` and shows that a
pair 0.1 µm narrower a unit is refused.

The loop rows are sized at their worst corners. The crossover is lowest
where the pair's gm/ID is lowest and the MIM corner is high, at
``ff_hot_low`` and ``ss_hot``. The phase margin is least where the Miller
capacitance is low against the 5 pF load, at ``ss_hot`` and
``ff_cold_high``, and, with the drift, where the nulling string is
highest against 1/gm2, at ``ss_cold``. The nulling string puts the
compensation zero near the second pole gm2/CL, so its value follows
(1 + CL/Cc)/gm2. At ``ss_cold`` the high sheet and the cold body raise it
by about a third and the cold second stage lowers 1/gm2, so the zero
falls below the crossover, the gain flattens above it, and the crossover
moves toward the input pair's fT and the pole of the nulling string with
the first-stage output. A longer nulling string raises the crossover there
and a shorter one leaves the second pole uncancelled at ``ss_hot``, so the
Miller capacitor is sized with it.

Each gate drives its drain through gm and its transcapacitance, which the
tables hold as cdg. The input pair's fT is only a few times the crossover
at ``ss_cold``, so its current lags its gate there by several degrees, and
the model carries cdg for the input pair and the drive.

The search tries two tail currents, five sink sizes, four Miller unit
sizes and seven nulling lengths. It refuses a candidate whose tail leaves
saturation or whose sense strings are less than 20 times the second
stage's output resistance, and keeps the one of least supply current
whose predicted rows hold with a margin at every corner, with and without
the drift. Eight tail units are left out, because three sizings with them
gave no operating point in 1.5 % to 1.8 % of 2100 mismatch samples,
against 1.0 % and 1.1 % for two sizings with six. These were runs of the
``diff`` bench's operating point alone with the seeds of samples 1 to 300
at each of the seven corners, on 2026-12-24. The margin is 3 dB of gain, 2.5 MHz of crossover
and 7° of phase. The model leaves out the junction capacitances and reads
the input pair's 6.8 µm fingers from the 2 µm tables, and on ten sizings
it read the phase margin 1.4° to 3.9° above ngspice at six corners and
3.7° to 7.1° above at ``ss_cold``, the crossover never above ngspice, and
the gain 0.4 dB to 1.1 dB below it.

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
start-up pair. In the sign-off run that ended at 17:37 UTC on 2026-12-24
it ended 462.4 mV from VCM at ``ss_cold`` and within 0.89 mV at the six
other corners, so the fault is caught at ``ss_cold`` alone.

Benches
-------

Every bench loads each output with 5 pF and draws 20 µA from VDD into
IBIAS for each copy of the OTA. The ``diff`` and ``power_up`` benches join
CMO to CMI with a wire, and the ``cm`` bench through its probes.

==========  ==============================================================
Bench       Figures
==========  ==============================================================
diff        ``dc_gain`` (dB at 10 Hz), ``ugf`` (MHz), ``pm`` (°), ``vos``
            (mV), and the guards ``rail_excess``, ``op_shift`` and
            ``out_distance``
diff_drift  the same on ``fd_ota_drift``, the schematic with its strings'
            thermal drift
cm          ``pm`` (°) and ``ugf`` (MHz) of the combined loop, ``held_pm``
            (°), ``inner_gain`` at 10 Hz and ``step_overshoot`` (%), all
            printed, and the guards ``rail_excess``, ``op_shift`` and
            ``out_distance``
power_up    ``distance`` (mV from VCM at 12 µs), ``settle`` (µs, printed),
            and the guard ``rail_excess``
==========  ==============================================================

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

The table gives the sign-off run that ended at 17:37 UTC on 2026-12-24.
The limit of ``pm_cm`` is 45°.

==============  =======  =========  ===========  ==========  =============
Corner          pm °     ugf MHz    held_pm °    inner_gain  overshoot %
==============  =======  =========  ===========  ==========  =============
tt              66.3     27.5       68.4         180         6.7
ss_cold         73.6     28.4       76.1         266         4.1
ss_hot          57.9     23.6       60.6         125         11.9
ff_hot_low      71.4     21.3       73.1         94.5        5.1
ff_cold_high    61.3     33.3       63.2         216         9.3
sf              67.0     27.8       68.6         171         6.5
fs              65.5     27.1       68.2         193         7.0
==============  =======  =========  ===========  ==========  =============

Read from the same run's injection files at 10 Hz, T_real is 32.8 dB to
35.1 dB at −180.0° at every corner, as the positive inner loop makes it,
and T_held is 74.1 dB to 81.3 dB. The margin is least at the
low-capacitance corners, as the differential margin is. T_held's margin
reads 1.6° to 2.7° above L's. Neither loop shows a rise below its
crossover at any corner, so the loop through the bias line, which no
bench decouples, does not peak. The overshoot follows the margin in order.

Offset
------

The offset comes mostly from the loads' threshold mismatch, referred to
the input by the loads' gm against the pair's. ``offset_mismatch`` runs
20 samples at the typical corner, and two project rows run 20 samples at
``ff_hot_low`` and ``ff_cold_high``, where the spread of the corners below
was greatest. signoff judges mean + 3σ against the 5 mV limit. The table
gives the sign-off run that ended at 17:37 UTC on 2026-12-24, in mV.

==============  =======  =========  ===========  ===========
Row corner      mean     sigma      mean − 3σ    mean + 3σ
==============  =======  =========  ===========  ===========
tt              −0.354   0.994      −3.34        2.63
ff_hot_low      −0.359   1.014      −3.40        2.68
ff_cold_high    −0.355   1.009      −3.38        2.67
==============  =======  =========  ===========  ===========

``make mc N=200`` ran its 600 samples from 17:43 to 17:48 UTC on
2026-12-24, and ``make mc-corners N=100`` its 700 from 18:05 to
18:12 UTC. In both, about one sample in a hundred gave no value, because
the operating point ended on a false point that the loop's post refused
or ngspice reported an overflow in a string's body. signoff then leaves
the sampled rows out of its values file, so ``python3 -m mazlay.spread``
read the figures from the runs themselves and named the void samples.
Every sample that ran held ``rail_excess`` and ``op_shift`` at 0 and
``out_distance`` below 5.8 mV.

=====================  =======  ========  ========  ========  ========  ============
Run, corner            Samples  Mean mV   Sigma mV  Least mV  Greatest  Mean ± 3σ mV
=====================  =======  ========  ========  ========  ========  ============
mc, tt                 197      −0.035    0.887     −2.73     2.20      −2.70, 2.63
mc, ff_hot_low         198      −0.035    0.908     −2.78     2.26      −2.76, 2.69
mc, ff_cold_high       199      −0.043    0.903     −2.75     2.23      −2.75, 2.67
corners, tt            100      0.037     0.905     −2.73     1.96      −2.68, 2.75
corners, ss_cold       97       0.020     0.903     −2.74     1.98      −2.69, 2.73
corners, ss_hot        99       0.065     0.883     −1.85     2.00      −2.58, 2.71
corners, ff_hot_low    100      0.037     0.925     −2.78     2.00      −2.74, 2.81
corners, ff_cold_high  99       0.034     0.924     −2.75     1.99      −2.74, 2.81
corners, sf            99       0.040     0.906     −2.72     1.95      −2.68, 2.76
corners, fs            100      0.037     0.908     −2.74     1.96      −2.69, 2.76
=====================  =======  ========  ========  ========  ========  ============

The void samples were 165, 171 and 179 at ``tt``, 130 and 190 at
``ff_hot_low`` and 76 at ``ff_cold_high`` in ``make mc``, and 41, 45 and
77 at ``ss_cold``, 7 at ``ss_hot``, 57 at ``sf`` and 76 at
``ff_cold_high`` in ``make mc-corners``. The 60 samples of the sign-off's
offset rows all run in the sign-off run that ended at 17:37 UTC on
2026-12-24, and five of them reach their operating point only by
ngspice's transient fallback after source stepping fails, which signoff
notes.

Results on the schematic
------------------------

The table gives each figure from the sign-off run that ended at 17:37 UTC
on 2026-12-24 with the sizing's prediction beside it. The stretch rows
hold at every corner.

The figures leave out the thermal drift of the ``res_xhigh_po`` strings,
which ngspice drops, and the crossover and the margin at the cold and hot
corners move with it, as the section Thermal drift of the strings gives.

==============  ===========  ===========  ===========  ============  ============
Corner          dc_gain dB   ugf MHz      pm °         supply µA     power-up mV
                sim / pred   sim / pred   sim / pred   sim / pred
==============  ===========  ===========  ===========  ============  ============
tt              70.6 / 70.0  88.7 / 85.3  78.5 / 81.2  909 / 908     0.45
ss_cold         68.8 / 68.2  125 / 116    76.4 / 82.1  857 / 855     0.28
ss_hot          68.4 / 67.7  66.7 / 66.3  69.5 / 71.5  971 / 970     0.68
ff_hot_low      67.8 / 66.7  68.1 / 67.7  85.7 / 87.7  967 / 966     0.88
ff_cold_high    71.4 / 70.9  105 / 99.9   71.8 / 74.3  851 / 850     0.38
sf              70.2 / 69.3  90.5 / 87.2  78.8 / 81.2  919 / 918     0.38
fs              70.9 / 70.4  86.7 / 83.4  78.1 / 81.1  899 / 898     0.53
==============  ===========  ===========  ===========  ============  ============

The limits are 60 dB, 50 MHz and 60°. The outputs settle within 10 mV of
VCM 3.7 µs to 4.5 µs after the ramp starts, before the ramp ends. The
sizing's model reads the phase margin 2.0° to 3.0° high at six corners and
5.8° high at ``ss_cold``, where the compensation zero lifts the crossover
to 125 MHz.

Thermal drift of the strings
----------------------------

ngspice keeps the body of every ``res_xhigh_po`` segment at its value at
the card's tnom, because the card writes the body as an expression of its
own voltage, so no bench above sees the strings drift with temperature.
``python -m mazlay build`` therefore writes a second schematic,
``fd_ota_drift``, whose committed copy is ``views/fd_ota_drift.spice`` and in
which each segment is
its body and its two heads as plain resistors with the card's
coefficients, written from each corner's own sheet and head parameters so
that one netlist serves every corner. It is simulated only and never
drawn. The ``diff_drift`` bench runs the ``diff`` bench on it. The stretch
row ``pm_diff_drift_ss_cold`` of ``signoff/ota.toml`` holds its margin to
60° at ``ss_cold`` on every sign-off, and ``make drift`` runs it at every
locked corner.

The table gives the run of ``make drift`` at 17:38 UTC on 2026-12-24, with
the sizing's prediction with the drift beside it.

==============  ===========  ===========  ===========
Corner          dc_gain dB   ugf MHz      pm °
                sim / pred   sim / pred   sim / pred
==============  ===========  ===========  ===========
tt              70.6 / 70.0  88.4 / 85.0  78.5 / 81.2
ss_cold         68.8 / 68.2  152 / 145    66.0 / 72.3
ss_hot          68.4 / 67.6  63.3 / 63.0  65.5 / 67.3
ff_hot_low      67.8 / 66.7  58.1 / 57.7  80.9 / 82.5
ff_cold_high    71.4 / 71.0  117 / 111    72.2 / 75.3
sf              70.2 / 69.3  90.2 / 86.8  78.8 / 81.2
fs              70.9 / 70.4  86.4 / 83.1  78.1 / 81.0
==============  ===========  ===========  ===========

The stretch rows hold at every corner with the drift. At ``ss_cold`` the
nulling string rises by about a third over its typical value and lifts the
crossover from 125 MHz to 152 MHz, which costs 10.4° of margin, and at
``ff_hot_low`` the strings fall and the crossover drops from 68.1 MHz to
58.1 MHz.

Crossings
---------

``make crossings`` runs the ``diff``, ``cm`` and ``power_up`` benches at
each process and passive corner of the specification at both ends of its
supply and temperature ranges, 28 points in all. The table gives the run
of ``make crossings`` from 17:38 to 17:42 UTC on 2026-12-24.

=======  ========  =======  =====  ========  =======  ======  ======  ==========  ========
Process  Passives  Temp °C  VDD V  dc_gain   ugf      pm      cm pm   overshoot   power-up
                                   dB        MHz      °       °       %           mV
=======  ========  =======  =====  ========  =======  ======  ======  ==========  ========
tt       nominal       -40  1.62       68.7    110.6    76.4    67.2         6.4      0.33
tt       nominal       -40  1.98       71.9    112.1    77.0    68.0         5.9      0.32
tt       nominal       125  1.62       68.2     66.0    78.2    64.8         7.6      0.77
tt       nominal       125  1.98       70.4     66.8    78.5    65.0         7.5      0.80
ss       high          -40  1.62       68.8    124.7    76.4    73.6         4.1      0.28
ss       high          -40  1.98       72.3    126.6    77.0    74.6         3.8      0.28
ss       high          125  1.62       68.5     66.7    85.0    70.5         5.0      0.68
ss       high          125  1.98       70.9     67.1    85.4    70.8         4.9      0.70
ss       low           -40  1.62       68.7    101.3    70.4    59.5        10.4      0.28
ss       low           -40  1.98       72.2    102.2    71.1    60.1         9.7      0.28
ss       low           125  1.62       68.4     66.7    69.5    57.9        11.9      0.68
ss       low           125  1.98       70.8     67.0    69.9    58.1        11.7      0.70
ff       high          -40  1.62       68.5    129.7    76.4    74.8         4.0      0.38
ff       high          -40  1.98       71.5    131.4    76.9    75.8         3.7      0.38
ff       high          125  1.62       67.8     68.1    85.7    71.4         5.1      0.88
ff       high          125  1.98       69.9     68.7    86.0    71.7         5.0      0.91
ff       low           -40  1.62       68.5    103.9    71.3    60.7        10.0      0.38
ff       low           -40  1.98       71.4    104.9    71.8    61.3         9.3      0.38
ff       low           125  1.62       67.8     67.7    70.2    58.9        11.6      0.88
ff       low           125  1.98       69.9     68.2    70.5    59.1        11.5      0.91
sf       nominal       -40  1.62       66.1    112.6    75.9    67.5         6.7      0.33
sf       nominal       -40  1.98       71.6    115.2    77.2    68.8         5.7      0.26
sf       nominal       125  1.62       67.5     67.0    78.5    65.2         7.6      0.67
sf       nominal       125  1.98       70.4     67.6    78.8    65.6         7.3      0.69
fs       nominal       -40  1.62       69.8    107.7    76.3    66.7         6.5      0.38
fs       nominal       -40  1.98       72.1    108.7    76.8    67.1         6.2      0.39
fs       nominal       125  1.62       68.5     65.2    77.8    64.2         7.8      0.89
fs       nominal       125  1.98       70.4     65.4    78.1    64.4         7.7      0.93
=======  ========  =======  =====  ========  =======  ======  ======  ==========  ========

Every row holds at every crossing. The least common-mode margin, 57.9°,
and the greatest overshoot, 11.9 %, come at the slow process with low
passives, 125 °C and 1.62 V, which is ``ss_hot``. The least gain, 66.1 dB,
comes at ``sf`` with −40 °C and 1.62 V, which no locked corner covers.

Checks of the measurements
--------------------------

``tests/test_ota_benches.py`` and ``tests/test_common_mode.py`` run the
benches on stand-ins of known response in ``tests/cases`` and on the
schematic. ``tests/test_drift.py``, ``tests/test_ota_mirror.py`` and
``tests/test_ota_sizing.py`` hold the drift copy and the sizing's own
ngspice runs to the card, to hand figures and to the benches.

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
the drift copy's nulling and sense strings fed  the card's value with its drift within 0.01 %
alone, high passives at −40 °C, low at 125 °C
and nominal at 25 °C
``fd_ota_drift`` against ``fd_ota``             the same instances, the four strings' cells
                                                replaced and no kit string left
sinks of the reference diode's own fingers, 2   20 µA times their fingers over the
and 4 units                                     reference's eight, up to 5 % above for their
                                                higher drain voltage
two sink sizes, in both orders                  each its own current, in the ratio of their
                                                units within 1 %
the committed sinks at ``ss_cold``              above 1.15 times the tables' reading
a sink run that prints no current or a          refused
negative one
the sizing's margin with the drift against      above the bench by less than 7° at ``ss_cold``
the ``diff_drift`` bench                        and less than 4° at ``ss_hot``
the plain and the drifted margin, each the      the lower one judged
lower in turn
==============================================  ===============================================

On the schematic the hand crossover reads 11 % high, because it leaves out
the devices' own capacitance at the outputs, and the crossover lies 11 %
above gm1/(2π·Cc). The opened loop leaves the input gates off the outputs
and reads the crossover 4 % higher and the margin 1.6° higher than the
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
operating point ends on a false point or overflows in a string's body. Of
the seeds of samples 1 to 300 at each of the seven corners, the
``diff`` bench's operating point alone gave no value for 21 with the
present sizing and 23 with the first, on 2026-12-24. On 280 samples of a
trial sizing, none of gmin stepping, a guess of the outputs and the sense
tap, or source stepping in fixed steps did better than source stepping,
and the cause in the card's resistor model is not studied.
