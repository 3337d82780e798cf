Sizing
======

The regulated-cascode TIA is sized by code. mazlay sweeps its own gm/ID
tables from ``sky130_fd_pr`` with ngspice, solves the TIA's bias from them at
every locked corner, and searches a small set of device choices for the one
whose worst row sits furthest inside its limit. The result is a sizing
record, ``views/rgc_tia.sizing.toml``, from which ``RgcTia`` writes its
schematic. Two models of the TIA predict the rows, and both are compared with
ngspice on the same sizing.

============================================  =================================================
Command                                       Effect
============================================  =================================================
``make gmid``                                 sweeps the tables of both devices at the seven
                                              process and temperature pairs of the TIA's and
                                              the OTA's locked corners into ``build/gmid``
``python -m mazlay gmid``                     the same sweep, or one table with
                                              ``--process`` and ``--temperature``, or
                                              the pairs given with ``--corners``
``python -m mazlay size``                     sizes the TIA and prints the sizing with its
                                              predicted rows at every locked corner
``python -m mazlay size --write``             also writes the sizing record, and beside it
                                              a copy of the report
``python -m mazlay size --compare``           also runs ngspice on the sizing at the typical
                                              corner and prints it beside both models
``make size``                                 the last two together
``python -m mazlay build``                    draws the TIA from the committed record and
                                              writes its GDS, schematic and LEF into
                                              ``build/``
============================================  =================================================


gm/ID tables
------------

``mazlay.sizing.gmid`` sweeps ``nfet_01v8`` and ``pfet_01v8`` at a reference
width of 2 µm in one finger, which is also the finger width that the sizing
aims for. The pfet is swept in magnitudes, so both tables read alike.

==========  ========================================================
Axis        Points
==========  ========================================================
length      0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3 and 4 µm
VGS         0 V to 1.98 V in steps of 30 mV
VDS         0 V to 0.9 V in steps of 45 mV, then 1.02 V to 1.98 V in
            steps of 120 mV
VSB         0 V to 0.9 V in steps of 150 mV
==========  ========================================================

Each table holds ID, gm, gmb, gds, cgg, cgd and the drain noise current
density at 5 MHz, thermal and flicker together, all per µm of width. One
ngspice process sweeps one length on one thread. Its deck holds one device
for each VSB. A 0 V source senses each drain and a 1 Ω current-controlled
voltage source turns the current into a voltage, and these sources are
stacked in series into one output. ngspice's noise summary then gives each
device's own drain noise from one ``.noise`` run. The capacitances come from
the gate current of an AC run, which carries the overlap capacitance that the
BSIM4 operating-point values leave out.

A lookup takes a length, VGS, VDS and VSB and interpolates between the grid
points, on the logarithm of ID and of the other positive quantities. A length
between two swept lengths is interpolated linearly between them. A lookup by
gm/ID or by ID/W solves for VGS. A point outside the table, in any axis or
in the requested gm/ID or ID/W, raises ``TableError`` with the table's range.

``tests/test_gmid.py`` holds one nfet and one pfet lookup at VSB = 0.6 V,
off the grid in VGS and VDS, to a direct ngspice operating point and noise
run within 2 %. They agree within 0.66 % and 0.35 %. Scratch runs of random
points against direct ngspice, made while the grid was chosen and not part
of any test, found the following.

==========================================  =================================
Region                                      Worst error of the lookup
==========================================  =================================
VDS ≥ 0.3 V, swept lengths, tt at 27 °C     1.9 % in ID, gm and gmb, 3.7 % in
                                            gds, 2.3 % in noise
VDS ≥ 0.3 V, ss at −40 °C and ff at 125 °C  2.5 % in ID, gm and gmb, 4.1 % in
                                            gds, 3.2 % in noise
VDS below 0.3 V                             up to 14 % in gds
a length between swept lengths              up to 9.5 % at 0.3 µm, about 2 %
                                            above 1 µm
==========================================  =================================

The sizing therefore uses swept lengths only. ``make gmid`` took 2 min 21 s
with two jobs and 56 s with six on this machine, measured once each. One
scratch run of ``python -m mazlay gmid --bench`` timed 10,000 lookups at
0.54 s against 0.10 s for one ngspice operating point of one device, 5.2
times as long, which ``make bench`` prints on every run.


The two models
--------------

``ThesisModel`` implements the transfer function A.28 and the noise terms
A.32 to A.38 of the reference thesis, Appendix A.2, as written there and in
its symbols. Its input capacitance is the transducer's 10 pF and its load is
2 pF. Its DC transimpedance is R1.

``SizingModel`` keeps the form of A.28 with three additions. M1's source sits
at IN, so its body effect enters Gm, which becomes gm1 (1 + gm2 (ro2 ∥ R2))
+ gmb1. M3's output conductance sits beside the input capacitance, so the
transimpedance at low frequency is R1·A / (A + gds3 (ro1 + R1)). The devices'
own capacitance is added at IN and at OUT. Its noise follows from the same
small-signal circuit.

=======  ===============================================================
Term     Input-referred density
=======  ===============================================================
R1       4kT/R1 times \|1 + Y/K\|², where Y = gds3 + jωCin and K = A/ro1
M1       M1's drain noise times \|Y/K\|²
M2, R2   the drain noise of M2 and 4kT/R2, turned into a voltage at M1's
         gate by ro2 ∥ R2 and into a current by gm1, times \|Y/K\|²
M3       M3's drain noise, in full
M4       M4's drain noise through the mirror, times
         \|gm3 / (gm4 + jω (cgg3 + cgg4))\|²
=======  ===============================================================

Every transistor's density comes from the tables at its bias and at the
corner's temperature, so flicker noise is included. At 5 MHz and Cin = 10 pF,
\|Y/K\|² is about 0.03, which is why the loop suppresses M1, M2 and R2 far
more than A.33 to A.37 assume.


Bias
----

The bias is solved from the tables at each corner and supply. M4 carries the
10 µA reference with its drain on its gate, and M3 mirrors it into IN. For a
trial V(IN), M2's current into R2 sets M1's gate. V(IN) is then the voltage at
which M1, looked up at VSB = V(IN), takes exactly M3's current. Both roots are
found by regula falsi with a fixed greatest count of steps. R1 and R2 take
their value at the corner's resistor corner and temperature as ngspice
simulates them, or with the body's drift for the drift figures.


Procedure
---------

The sizing runs in three steps and keeps, at each step, the candidate whose
least margin over every binding row and every corner is largest. A margin is
the relative distance of the figure inside its limit, with dB taken as a
ratio of magnitudes.

1. The mirror. Lengths of 1, 2 and 4 µm and gm/ID of 4, 5, 6 and 8 at the
   typical corner, with M1 and M2 at a first guess.
2. M1 and M2. Lengths of 0.5 and 1 µm for M1 at gm/ID of 12, 16 and 20, and
   lengths of 0.5, 1 and 2 µm for M2 at gm/ID of 10, 14 and 18.
3. R1. Its segment is set to the geometric middle of its window as
   simulated.

For each candidate the widths follow from ID/W at the chosen gm/ID, with
fingers near 2 µm. M1 carries the 10 µA of the mirror. R2 is the typical
supply less VGS1 and VGS2, over M2's current. M2's current is then set at the
corner where it is largest. The bias is solved at every corner at 1.98 V with
R1 and R2 drifted, and the current at the largest corner is scaled so that
the supply there reads 90 µA, a margin inside the 100 µA row. Three
such passes are made. R2 is drawn in 1.41 µm segments of at most 5 µm.

A candidate that the primitives or the tables refuse, such as a row of more
than 32 fingers or a bias with no solution, is skipped, and the report counts
it. The search tries 67 candidates and skips 7.

The R1 window is the range of nominal R1 in which the gain row and the
bandwidth row both hold at every corner, each corner with its own bias. It is
reported as simulated and with the body's drift.


Result
------

Every figure in this section and the next comes from one run of ``make
size``, which is ``python -m mazlay size --write --compare``, on 2026-12-23
at 01:12 UTC, on tables swept in the kit's compatibility mode as the
chapter Benches describes. The sizing record that it wrote is the committed
one.
The committed copy of the report, ``views/rgc_tia.sizing.txt``, is held
equal to a fresh search by the tests.

====  ===================================  ======  ======  =======  =====  =====
Part  Cell                                 W (µm)  L (µm)  Fingers  ID     gm/ID
====  ===================================  ======  ======  =======  =====  =====
M1    ``row_nfet_w26p32_l1_f14_d1``        26.32   1       14       9.94   20.0
M2    ``row_nfet_w44p33_l1_f22_d1``        44.33   1       22       29.5   18.0
M3    ``mirror_nfet_w5p82_l4_u1x1_f4_d1``  5.82    4       4        9.94   8.0
M4    the same mirror's reference          5.82    4       4        10.0   8.0
====  ===================================  ======  ======  =======  =====  =====

ID is in µA at the typical corner. R1 is ten segments of 1.41 µm by
0.675 µm, 10.46 kΩ nominal. R2 is three segments of 1.41 µm by 3.34 µm,
14.95 kΩ nominal. The typical bias is V(IN) = 0.631 V, M1's gate at
1.359 V and OUT at 1.696 V, with Gm = 1.751 mS.

The predicted rows, with the resistors as ngspice simulates them:

===================  ========  =====  =======  ======  ==========  ============  ===========
Row                  Limit     tt     ss_cold  ss_hot  ff_hot_low  ff_cold_high  ff_hot_high
===================  ========  =====  =======  ======  ==========  ============  ===========
zt_10k (dBΩ)         ≥ 77      80.39  81.55    78.80   81.38       78.98         78.81
bw_3db (MHz)         ≥ 5       7.07   5.95     7.34    6.13        8.50          8.25
noise_5m (pA/√Hz)    ≤ 5       3.76   3.71     4.45    4.46        3.31          4.13
idd (µA)             ≤ 100     60.17  48.38    71.50   63.79       62.94         77.38
===================  ========  =====  =======  ======  ==========  ============  ===========

The supply current is predicted at 1.98 V at every corner. With the card's
drift of R1 and R2 it reads 90.0 µA at ``ff_hot_high``, its largest, and
82.6 µA at ``ss_hot``. The model has no mismatch term, so the mismatch rows
are predicted by their typical value only. The area row is measured on the
layout.

================================  ================  ================
R1 window, nominal                Least (gain)      Greatest (band)
================================  ================  ================
as ngspice simulates it           8.50 kΩ, ss_hot   12.84 kΩ, ss_cold
with the card's drift             10.38 kΩ, ss_hot  11.14 kΩ, ss_cold
================================  ================  ================

The chosen 10.46 kΩ lies inside both windows. With the drift the window is
narrow, 10.38 kΩ to 11.14 kΩ, and the input pole at ``ss_cold``, where M2's
current is smallest, sets its upper end.

======================  ====  =======  ======  ==========  ============  ===========
Pole (MHz)              tt    ss_cold  ss_hot  ff_hot_low  ff_cold_high  ff_hot_high
======================  ====  =======  ======  ==========  ============  ===========
input                   26.6  18.0     15.9    19.5        38.5          26.4
output                  7.59  6.64     9.10    6.76        8.92          9.10
M2's current (µA)       29.5  10.4     27.1    25.3        43.0          57.4
======================  ====  =======  ======  ==========  ============  ===========

The design target for the input pole at ``ss_cold`` is at least 30 MHz,
which keeps the drifted window open with margin. The sizing reaches 18.0 MHz
there, because M2 carries only 10.4 µA at 1.62 V and −40 °C. The window that
the target protects is open in the model all the same, by 0.76 kΩ, so the
sizing keeps it. The target stays open in ``signoff/pending``.


Comparison with ngspice
-----------------------

``mazlay.comparison`` runs ``.op``, ``.ac`` and ``.noise`` on the
committed sizing at the typical corner, with the bench's 10 pF and 2 pF, and
restores the bodies' noise of R1 and R2 with the noise-only pairs of
``benches/common/noise_pair.sp``, each set to its string's value measured in
the same run. ngspice's noise summary separates every device, so each term is
its output noise over the transimpedance at 5 MHz. Both models take their
small-signal values from the tables at the bias that the sizing model
solves. The run starts from that bias with a ``.nodeset`` and refuses a false
operating point, as the chapter Benches describes.

The schematic carries each finger's junction geometry. The table comes
from the same run of ``make size``. The run of 2026-12-22, before the
tables were swept in the kit's mode, printed the same digits.

==========================  =======  ============  ======  ======  ======
Figure                      ngspice  Sizing model  Ratio   Thesis  Ratio
==========================  =======  ============  ======  ======  ======
zt_10k (dBΩ)                80.379   80.386        +0.01   80.388  +0.01
bw_3db (MHz)                7.312    7.068         0.967   7.101   0.971
noise at 5 MHz (pA/√Hz)     3.732    3.764         1.009   9.527   2.553
R1 (pA/√Hz)                 1.268    1.281         1.010   1.532   1.208
M1                          0.516    0.473         0.918   1.805   3.501
M2                          2.371    2.400         1.012   8.420   3.552
R2                          0.551    0.558         1.013   3.659   6.640
M3                          1.757    1.769         1.007   0.939   0.534
M4                          1.745    1.762         1.010   none
==========================  =======  ============  ======  ======  ======

The junctions change the simulated figures by less than 0.02 %. The same
deck on the schematic without junction geometry gave 7.31200 MHz and
3.73122 pA/√Hz, against 7.31242 MHz and 3.73182 pA/√Hz with it. BSIM4 models
the gate-edge sidewall of each drain even when its area and perimeter are
zero, and the drawn strips add about 0.25 fF a finger at the operating
point. G1 so gains 5.5 fF, to 10.7 fF of junction against the 115 fF of
M1's gate, and OUT gains 3.1 fF against 2 pF. The sizing model keeps its
tested agreement and takes no junction term.

The ratio of zt_10k is a difference in dB. The sizing model meets its 15 % at
5 MHz with 0.9 %, and A.28 meets 0.5 dB at 10 kHz and 10 % in bandwidth.
The solved bias agrees with ngspice's operating point to 0.1 mV at IN and to
0.1 % in the supply current.

The thesis's noise sum reads 2.55 times ngspice's figure and misses by far
more than 15 %. It is a listed miss in ``tests/test_sizing.py``, and the
equations stay as written. A.36 and A.37 refer M2 and R2 through the open
loop and so take no credit for the loop through M1, and A.33 and A.34 do the
same for M1. A.32 refers R1 through the whole transfer function, output pole
included, while R1's own noise sees that pole as well. A.35 takes M3 at
γ = 2/3 without flicker and leaves M4 out, so it reads low.

``tests/test_sizing.py`` holds these agreements on every CI run, and holds
the committed record equal to a fresh sizing from the tables.


Code
----

The sizing code is layered so that each module imports only those above it
in the table. The OTA's sizing takes the first three and adds its own models,
bias solve and search beside ``mazlay.sizing.rgc``. A test holds the order and
refuses an import inside a function.

=================================  ==============================================
Module                             Contents
=================================  ==============================================
``mazlay.sizing.numeric``          ``ModelError``, checks of model inputs, the
                                   bias root finder and the 3 dB search
``mazlay.sizing.specification``    locked corners and binding rows read from a
                                   specification, margins, worst-corner picks
``mazlay.sizing.gmid``             the gm/ID tables, their sweep and lookup
``mazlay.sizing.rgc.models``       the thesis model and the sizing model
``mazlay.sizing.rgc.bias``         the TIA's bias solve and predicted figures
``mazlay.sizing.rgc.record``       ``RgcSizing``, the sizing record
``mazlay.sizing.rgc.search``       the candidates, the R1 window and the search
``mazlay.sizing.rgc.report``       the report
``mazlay.blocks.tia``              ``RgcTia``, the schematic from the record
``mazlay.comparison``              ngspice against both models
``mazlay.__main__``                the ``size`` command
=================================  ==============================================

