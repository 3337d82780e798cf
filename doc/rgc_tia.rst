Regulated-cascode TIA
=====================

``rgc_tia`` is the transimpedance amplifier of the reference thesis,
Chapter 3.2 and Appendix A.2. The transducer current enters at IN, the
source of the common-gate device M1. M2 senses IN and drives M1's gate
through its load R2, so the local loop lowers the input resistance to
about 1/Gm, with Gm = gm1·(1 + gm2·(ro2 ∥ R2)) + gmb1. M1 carries the
signal to OUT, where R1 turns it into a voltage. M3 sinks the bias of M1
from IN, and M4, its diode-connected reference, takes the 10 µA bias
current. All transistors are ``nfet_01v8``, and R1 and R2 are strings of
``res_xhigh_po`` segments. This datasheet covers the schematic that
``python -m mazlay build`` writes from the sizing record. The layout is not
drawn yet.

Ports
-----

=====  =========  ===============================================================
Port   Direction  Function
=====  =========  ===============================================================
VDD    supply     1.62 V to 1.98 V
VSS    supply     ground and the only substrate tie
IN     input      transducer current, with 10 pF of source capacitance in the
                  benches
OUT    output     voltage, with a 2 pF load in the benches
IBIAS  input      10 µA into M4, drawn from VDD in the benches and counted in
                  the supply current
=====  =========  ===============================================================

Sizing
------

The sizing is chosen by ``python -m mazlay size`` from mazlay's gm/ID
tables, as the chapter Sizing describes, and committed in
``views/rgc_tia.sizing.toml``.

=====  ===================================  ==================================  ======================
Part   Cell                                 Size                                At the typical corner
=====  ===================================  ==================================  ======================
M1     ``row_nfet_w26p32_l1_f14_d1``        26.32 / 1 µm in 14 fingers          9.9 µA, gm/ID 20.0
M2     ``row_nfet_w44p33_l1_f22_d1``        44.33 / 1 µm in 22 fingers          29.5 µA, gm/ID 18.0
M3     ``mirror_nfet_w5p82_l4_u1x1_f4_d1``  5.82 / 4 µm in 4 fingers            9.9 µA, gm/ID 8.0
M4     the same mirror's reference          5.82 / 4 µm in 4 fingers            10.0 µA, gm/ID 8.0
R1     ``rstring_w1p41_l0p675_s10``         10 segments of 1.41 × 0.675 µm      10.46 kΩ
R2     ``rstring_w1p41_l3p34_s3``           3 segments of 1.41 × 3.34 µm        14.95 kΩ
=====  ===================================  ==================================  ======================

R1 sits inside the window that the gain and the bandwidth leave, 8.50 kΩ
to 12.84 kΩ as ngspice simulates the strings and 10.38 kΩ to 11.14 kΩ with
the card's drift. M2's current is set at ``ff_hot_high``, where it is
largest, and the supply current there is predicted at 77.4 µA as simulated
and 90.0 µA with the drift.
M3 and M4 carry the largest share of the noise, so they run at a gm/ID
near 8 with 4 µm of length.

Benches
-------

Every bench drives IN from a current source beside 10 pF, loads OUT with
2 pF, takes IBIAS from VDD and reaches its operating point by ramping its
sources up from zero, as the chapter Benches describes. Each prints the figures below in the specification's
units and the sanity figure ``rail_excess`` of that chapter.

=====================  ===================================  =================================================
Bench                  Stimulus                             Figures
=====================  ===================================  =================================================
``benches/tia/ac.sp``  1 A of AC current into IN,           ``zt_10k`` (dBΩ), ``bw_3db`` (MHz), the first
                       10 kHz to 1 GHz                      frequency 3 dB below ``zt_10k``, and ``peaking``
                                                            (dB), the greatest rise above ``zt_10k``
``noise.sp``           ``.noise`` at 5 MHz referred to IN   ``in_5meg`` (pA/√Hz) with the strings' thermal
                                                            noise restored
``tran.sp``            a square wave of 0 to 10 µA into     ``slew`` (V/µs), the lesser 10 % to 90 % slope of
                       IN, 5 µs at each level               the two edges, and ``settle`` (ns), the greater
                                                            time from an input edge to the output's last
                                                            entry into 1 % of its step
``psrr.sp``            1 V of AC on VDD, no input current   ``psrr_100k`` (dB), ``20·log10|v(VDD)/v(OUT)|``
``supply.sp``          VDD at 1.98 V, no input current      ``idd`` (µA), IBIAS included
=====================  ===================================  =================================================

The square wave of the transient bench takes all of M3's current from M1
at its upper level, so M1 turns off and the rising edge is a large-signal
one. The slope and settling time are read from the waveform by
``python3 -m mazlay.transient``, which fails the run when an edge has not
settled before the next one.

ngspice gives the body of ``res_xhigh_po`` no thermal noise, because the
card writes it as an expression of its own voltage. The noise bench
therefore puts a noise-only pair, ``benches/common/noise_pair.sp``, across
each string, between VDD and OUT for R1 and between VDD and M1's gate for
R2. The pair restores the body's share of 4kT/R, which
``views/rgc_tia.strings.spice`` gives for each string at the typical corner,
and the heads keep their own noise. The string's value comes from a copy of
the string in the same deck, fed from VDD with the current that the string
carries at the typical corner. Copies held between the string's two
voltages were tried first. At the slow process with low passives, −40 °C
and 1.62 V they made ngspice overflow, and with the junctions steered the
copy of R2 settled at −192 Ω. In a scratch run on 2026-12-22 with a sense
source beside each string, the copies fed with a current read within
0.001 % of the strings' own values at the typical corner and at the slow
process with low passives, 125 °C and 1.62 V. In a mismatch sample the
copy draws its own mismatch, not the string's. ``tests/test_noise_pair.py``
holds a lone string with its pair to 4kT/R within 5 %.

Results
-------

The table gives each figure on the schematic at the six corners of the
specification, from ``signoff run signoff/tia.toml`` as ``make signoff``
ran it on 2026-12-23 at 01:10 UTC. The figure in brackets is the sizing
model's prediction from ``views/rgc_tia.sizing.txt``. The model predicts no
peaking, slew or supply rejection.

==================  =============  =============  =============  =============  =============  =============
Figure              tt             ss_cold        ss_hot         ff_hot_low     ff_cold_high   ff_hot_high
==================  =============  =============  =============  =============  =============  =============
zt_10k, dBΩ         80.38 (80.39)  81.54 (81.55)  78.80 (78.80)  81.37 (81.38)  78.97 (78.98)  78.80 (78.81)
bw_3db, MHz         7.31 (7.07)    6.23 (5.95)    7.66 (7.34)    6.37 (6.13)    8.76 (8.50)    8.54 (8.25)
in_5meg, pA/√Hz     3.73 (3.76)    3.65 (3.71)    4.40 (4.45)    4.42 (4.46)    3.28 (3.31)    4.10 (4.13)
idd at 1.98 V, µA   60.2 (60.2)    48.4 (48.4)    71.6 (71.5)    63.9 (63.8)    63.0 (62.9)    77.5 (77.4)
peaking, dB         0              0              0              0              0              0
slew, V/µs          1.14           1.08           0.80           1.05           1.21           1.01
settle, ns          335            386            519            441            247            387
psrr_100k, dB       0.004          0.008          0.005          0.007          0.003          0.003
==================  =============  =============  =============  =============  =============  =============

Every binding row holds at every corner. The bandwidth reads 3 % to 5 %
above the prediction, as the chapter Sizing records at the typical corner,
so the model's margins on that row are conservative. The slew stretch
row of 1 V/µs is missed at ``ss_hot``. The rising edge covers its first half
in about 30 ns, but the last tenth waits for M1's current to die away in
weak inversion, so the 90 % point comes at about 96 ns. The falling edge,
with M1 turning on, is faster at every corner.

OUT is tied to VDD through R1, and M1 is a cascoded sink, so OUT follows
VDD. The supply rejection of this topology is therefore near 0 dB at every
corner, far below the 40 dB stretch row. The row stays, is measured and
printed, and ``signoff/pending`` lists it with this reason.

Mismatch
--------

The mismatch twins of the binding rows run 20 samples at the typical
corner in every ``signoff run``. The configuration adds a twin of each
binding row, also of 20 samples, at the corner where that row comes
closest to its limit on the schematic, and every sample of every twin
holds. ``make mc`` ran 200 samples of each twin on 2026-12-23 from 01:03
to 01:04 UTC and printed the spread below.

===============  ===========  ======  =======  ======  ========  ==========  ==========
Figure           Corner       Mean    Sigma    Least   Greatest  Mean − 3σ   Mean + 3σ
===============  ===========  ======  =======  ======  ========  ==========  ==========
zt_10k, dBΩ      tt           80.386  0.122    80.011  80.665    80.021      80.751
zt_10k, dBΩ      ss_hot       78.805  0.124    78.421  79.092    78.433      79.177
bw_3db, MHz      tt           7.309   0.098    7.067   7.608     7.016       7.601
bw_3db, MHz      ss_cold      6.224   0.081    6.014   6.467     5.982       6.466
in_5meg, pA/√Hz  tt           3.731   0.0071   3.713   3.755     3.709       3.752
in_5meg, pA/√Hz  ff_hot_low   4.419   0.0089   4.396   4.444     4.392       4.445
idd, µA          tt           60.24   0.43     59.28   61.78     58.97       61.52
idd, µA          ff_hot_high  77.50   0.60     76.15   79.56     75.71       79.29
===============  ===========  ======  =======  ======  ========  ==========  ==========

The operating point was sane in every sample, at ``ss_cold`` too, where
the ac and noise benches used to stop in about one sample of eight. The
chapter Benches gives the worst of 100 samples at each of the six corners.

Drift study
-----------

The kit's card gives the body of ``res_xhigh_po`` a temperature coefficient
of about −2.5·10⁻³ per kelvin, which ngspice drops for the same reason as
the noise. ``make drift`` writes the schematic again with every segment of
R1 and R2 as a plain body resistor and a plain head resistor, each at its
value at the card's tnom of 25 °C at the corner's resistor corner and with
the card's coefficients, so that ngspice applies the drift. It then runs
the ac, supply and noise benches on it at ``ss_cold`` and ``ss_hot``, the
corners where the drift moves R1 furthest against the bandwidth and the
gain. The plain resistors carry their own thermal noise, so the noise
bench's pairs are set to restore next to nothing. The netlist is never
signed off.

The table gives the run of ``make drift`` on 2026-12-23 at 01:04 UTC,
with the schematic's figures from the section Results beside it.

===============  ================  =============  ================  =============
Figure           ss_cold, drift    ss_cold        ss_hot, drift     ss_hot
===============  ================  =============  ================  =============
zt_10k, dBΩ      82.83             81.54          77.06             78.80
bw_3db, MHz      5.51              6.23           8.52              7.66
in_5meg, pA/√Hz  3.72              3.65           4.37              4.40
idd, µA          44.5              48.4           82.7              71.6
===============  ================  =============  ================  =============

Every binding row holds with the drift, and none is listed. The gain at
``ss_hot`` keeps only 0.06 dB, and the bandwidth at ``ss_cold`` 0.51 MHz, as
the narrow window of R1 with the drift foretold. The input pole at
``ss_cold`` stays at the sizing model's 18.0 MHz, short of the 30 MHz that
the plan sets as a design target, and ``signoff/pending`` lists that target.
At the nominal resistor corner and 27 °C the plain resistors give the
schematic's figures within 0.03 dB, 0.3 % of bandwidth and 0.2 % of supply
current, because they leave out the strings' plate capacitance and voltage
coefficient.

Crossings
---------

``make crossings`` runs the ac, noise and supply benches at every process
and passive corner of the specification at both ends of its supply and
temperature ranges. The corners take the process and passives of ``tt``,
``ss_cold``, ``ss_hot``, ``ff_hot_low`` and ``ff_hot_high``, and the supply and
temperature are then set to each of 1.62 V and 1.98 V and −40 °C and
125 °C. The table gives the run of ``make crossings`` on 2026-12-23 at
01:04 UTC, with ``idd`` at the supply of its line.

=======  ========  =======  =======  =========  =========  ========  ========
Process  Passives  Temp °C  VDD V    zt_10k     bw_3db     in_5meg   idd
=======  ========  =======  =======  =========  =========  ========  ========
tt       nominal       -40     1.62      80.35       7.08      3.55      33.7
tt       nominal       -40     1.98      80.35       7.53      3.29      54.7
tt       nominal       125     1.62      80.18       7.00      4.41      46.0
tt       nominal       125     1.98      80.18       7.44      4.13      67.2
ss       high          -40     1.62      81.54       6.23      3.65      30.3
ss       high          -40     1.98      81.54       6.60      3.31      48.4
ss       high          125     1.62      81.37       6.23      4.51      41.1
ss       high          125     1.98      81.37       6.57      4.18      59.5
ss       low           -40     1.62      78.97       7.74      3.57      33.1
ss       low           -40     1.98      78.97       8.69      3.29      57.1
ss       low           125     1.62      78.80       7.66      4.40      47.1
ss       low           125     1.98      78.80       8.42      4.13      71.6
ff       high          -40     1.62      81.54       6.41      3.54      34.2
ff       high          -40     1.98      81.54       6.62      3.30      52.7
ff       high          125     1.62      81.37       6.37      4.42      45.2
ff       high          125     1.98      81.37       6.61      4.15      63.9
ff       low           -40     1.62      78.97       8.17      3.48      38.3
ff       low           -40     1.98      78.97       8.76      3.28      63.0
ff       low           125     1.62      78.80       7.95      4.33      52.6
ff       low           125     1.98      78.80       8.54      4.10      77.5
=======  ========  =======  =======  =========  =========  ========  ========

Every row holds at every crossing. The worst noise, 4.51 pA/√Hz, comes at
the slow process with high passives, 125 °C and 1.62 V, which no locked
corner covers. The first run of the crossings found two false solutions of
ngspice and no fault of the TIA. The ac bench at the fast process with low
passives, −40 °C and 1.62 V settled with R2's junctions near 47 V and
drew 12.9 mA, because the nodeset that it then started from did not hold
the strings' junctions. The noise bench at the slow process with low
passives, −40 °C and 1.62 V overflowed in its copies of the strings, which
were then held between two voltages. Both are mended, the first now by
source stepping, and the rows ``ac_operating_point_fast_cold_low`` and
``noise_operating_point_slow_cold_low`` of ``signoff/tia.toml`` keep those
two cases in every sign-off.

Checks of the measurements
--------------------------

``tests/test_tia_benches.py`` runs the benches on stand-ins of known
response in ``tests/cases`` and on the schematic.

==============================================  ===============================================
Case                                            Held to
==============================================  ===============================================
10 kΩ with the bench's 2 pF as the only pole    80 dBΩ, and the hand pole within 0.1 %
two poles at 5 MHz with a quality factor of 1   the hand bandwidth within 0.1 % and peaking
                                                within 0.01 dB
the schematic with 10 fF in place of CIN        the pole of R1, from ``zt_10k``, with 2 pF
                                                within 2 %
a hundredth of VDD on OUT                       40 dB of supply rejection within 0.01 dB
the noise bench on the schematic at tt          the string values within 1 % of mazlay's
                                                prediction, and ``in_5meg`` within 5 % of the
                                                sizing model
==============================================  ===============================================

``tests/test_transient.py`` runs the transient bench on a stand-in that
slews the 2 pF at a known current on each edge, in both orders, and holds
``slew`` to the lesser current over 2 pF within 1 %.
