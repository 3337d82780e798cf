Benches
=======

A bench is a plain ngspice deck in ``benches/`` that signoff runs at every
corner of its configuration, on the schematic until a layout exists and on
the extracted netlist after. signoff supplies the models, the temperature,
the supply parameter ``vdd`` and the cells. This chapter describes what every
bench of the project has in common. The figures of each bench are described
with the primitive or block that it measures.

Operating point
---------------

The body of ``res_xhigh_po`` in the kit's card is an expression of its own
voltage. Its resistance falls as the voltage across the body rises, and it
reaches zero and turns negative at
``V = √((1 − bp2)² / bp2² − 1) / (bq2 · Efac)``,
with the card's ``bp2`` of −0.1228, ``bq2`` of 1.304 and ``Efac``, which
depends on the segment's length and width. Worked by hand from the card,
this is 5.75 V across one of R1's 1.41 × 0.675 µm segments and 25.8 V
across one of R2's 1.41 × 3.34 µm segments. The expression troubles
ngspice in two ways. An iterate of Newton's method that carries a segment past that
voltage can run away until the expression overflows, and a false DC
solution exists in which a string's inner nodes sit near 10¹⁵ V and the
block draws milliamperes.

Every TIA bench includes ``benches/common/source_stepping.sp``, which sets
``.option noopiter gminsteps=0``. ngspice then skips its first Newton
solve from the initial guess and its gmin stepping, and goes straight to
source stepping. It solves the circuit with every source at zero, then
raises all sources together in steps to their full value, and each step
starts from the solution of the step before. The strings' voltages grow
with the sources, so no step starts far from its solution. A ``.nodeset``
has no effect under source stepping, because ngspice scales it with the
sources and applies it only in the first solve, where the sources are zero.
The TIA's benches therefore carry none. Source stepping needs no guess of
the operating point, so it also serves the extracted netlist, whose inner
net names are not those of the schematic.

The TIA's benches used to start Newton from a ``.nodeset`` at the operating
point that the sizing model predicts at the typical corner. At ``ss_cold``,
with mismatch on, that start stopped 11 of 100 ac runs and 16 of 100 noise
runs with an error such as ``5.81819e+242, 2 out of range for ^`` in a
segment's body. ngspice's gmin stepping then found the physical solution,
but signoff voids every run in which ngspice printed an error. The 27
stopped runs were run again on 2026-12-23 with the starts below, under the
kit's start-up file as signoff runs them. M1's gate at ``ss_cold`` lies
0.26 V above the typical corner's nodeset.

====================================================  ===================
Start                                                 Runs without error
====================================================  ===================
the typical corner's nodeset, as before               0 of 27
the same with ``itl1=500``                            0 of 27
the same with a nodeset on each segment's two inner   19 of 27
nodes as well
the same with ``noopiter``, gmin stepping from the    25 of 27
nodeset
a nodeset at ``ss_cold``'s own operating point        27 of 27
without mismatch
source stepping from zero                             27 of 27
====================================================  ===================

A nodeset at each corner's own point would serve too, but a bench cannot
tell at which corner it runs. Source stepping needs no guess, so it is the
mend kept.

Each start ends within ngspice's default tolerances of the solution, and
the figures at the six corners moved by at most 0.2 % when the benches
changed from one start to the other, in the bandwidth at ``ff_hot_high``.
That deck, run on 2026-12-23 with ``reltol=1e-6``, ``vntol=1e-9`` and
``abstol=1e-15``, read 8.5363 MHz from either start. At the default
tolerances source stepping read 8.5367 MHz and the nodeset 8.5538 MHz.

The primitives' benches solve a mirror or a lone string whose operating
point hardly moves between corners. They keep a ``.nodeset``, and their 100
mismatch samples at each corner of their configuration void no run.

==================================  ==========================================
Bench                               Operating point
==================================  ==========================================
``benches/primitives/mirror.sp``    nodeset with REF at 0.75 V, about the
                                    diode's VGS at 10 µA
``benches/primitives/source.sp``    the same
``benches/primitives/resistor.sp``  nodeset with T0 at the predicted drop
                                    across the string
``benches/primitives/mim.sp``       none, since every node is held at 0 V
                                    by a source
``benches/tia/*.sp``                source stepping from zero
==================================  ==========================================

Sanity figure
-------------

Right after each ``op``, a bench writes every vector of the operating point
to ``op.txt`` with ``print all``, before any ``let`` adds vectors of other
units. The bench's post-processing command, ``python3 -m mazlay.operating``,
reads that file from the run's folder and prints ``rail_excess``. This is how
far the node furthest outside 0 V and the corner's supply lies beyond them,
in volts, over every node of the netlist including those inside the kit's
models. Branch currents are left out. A value below 1 µV prints as zero. A
missing file, a line that is not a vector and its value, or a missing supply
fails the run.

Each bench has a row that holds ``rail_excess`` to at most 10 mV at every
corner, and twins over 20 mismatch samples where the bench has mismatch
rows. A false solution lies volts or 10¹⁵ V outside the rails, so it fails
that row and never becomes a figure.

==============================  =============  ===========================================
Row                             Configuration  Mismatch twins, 20 samples each
==============================  =============  ===========================================
mirror_operating_point          primitives     ``..._mismatch`` at ``tt``
source_operating_point          primitives     ``..._mismatch`` at ``tt``
resistor_operating_point        primitives     none
mim_operating_point             primitives     ``..._mismatch`` at ``tt``, ``ss_cold``
                                               and ``ff_hot_high``
ac_operating_point              tia            ``..._mismatch`` at ``tt``, and
                                               ``..._mismatch_ss_cold``
noise_operating_point           tia            ``..._mismatch`` at ``tt``, and
                                               ``..._mismatch_ss_cold``
supply_operating_point          tia            ``..._mismatch`` at ``tt``
tran_operating_point            tia            none
psrr_operating_point            tia            none
==============================  =============  ===========================================

Two more rows of the TIA hold a bench's operating point at a crossing of
the specification's ranges where a false solution was once found. They are
described with the TIA's crossings in its datasheet.

The comparison of ``python -m mazlay size --compare`` runs at the typical
corner only, and starts Newton from a ``.nodeset`` at the operating point
that the sizing model predicts there. It refuses a run in which a node lies more than
1 µV outside the rails, or in which the supply current differs by more than
1 % from the 10 µA reference plus the channel currents of M1 and M2. In a
false solution the current runs through forward-biased junctions instead of
the channels.

Cases found
-----------

``tests/test_operating.py`` runs the supply bench at ``ss_hot``, the slow
process at 125 °C with low resistors, under a header like the one that
signoff writes and in the kit's compatibility mode. The table gives its
results on 2026-12-23.

=========  ==================================  ================================  ===========
Supply     Start                               Supply current                    rail_excess
=========  ==================================  ================================  ===========
1.62 V     Newton from ngspice's own guess     12.9 mA                           3.3·10¹⁵ V
1.62 V     source stepping                     47.1 µA, within 2 % of the        0
                                               sizing model
1.98 V     Newton from ngspice's own guess     71.6 µA                           0
1.98 V     source stepping                     71.6 µA                           0
=========  ==================================  ================================  ===========

Before the transistor primitives carried junction geometry, the false
solution appeared at 1.98 V instead, with 5.9 mA drawn and G1 at −1.06 V,
and 1.62 V converged. The unsteered case at 1.98 V stays in the tests as an
expected failure for that reason. A scratch scan of the six corners at
1.62 V, 1.8 V and 1.98 V without steering, run on 2026-12-22 and not kept,
found no other false solution in either schematic.

The same file runs mismatch sample 3 of the ac bench at ``ss_cold``, one
of the runs that used to stop. With source stepping it runs without an
error and reads 81.44 dBΩ, as signoff's run of that sample does. Started
from the typical corner's nodeset instead, it stops with
``5.81819e+242, 2 out of range for ^``, the error that signoff's run gave.
The two agree to the digit, so the test draws signoff's sample.

signoff loads the kit's start-up file, whose ``set ngbehavior=hsa``
selects the kit's compatibility mode, for every run. Without it, the
supply bench at ``ss_hot`` and sample 3 at ``ss_cold`` reach the physical
solution from their old starts, but 7 of the 27 stopped runs still stop, so
the mode alone does not explain them.

Simulator mode
--------------

mazlay's own ngspice runs, the gm/ID sweep, the comparison of the sizing
models and the unit tests, go through ``mazlay.ngspice.run``. The runner
copies the kit's start-up file, ``libs.tech/combined/spinit``, into each
run's folder as ``.spiceinit`` and points ngspice at that folder, so that
ngspice runs in the kit's compatibility mode as signoff does, whatever
start-up file the caller's environment names. A kit without that file
stops the run.

The tables were swept again in that mode on 2026-12-23 and compared with a
sweep by the previous code, which ran ngspice in its own mode, point by
point. The comparison took every point whose value is at least 1 % of that
figure's largest at the same length, and left out the gate-drain
capacitance at zero bias, which lies near zero.

=====================================================  ==========================
Points                                                 Largest change
=====================================================  ==========================
every figure at the typical corner                     0.011 %
every figure at 0.35, 0.75, 1.5 and 3 µm, all corners  0.01 %
drain current at 1 µm and 4 µm, ``ss`` and ``ff``      0.6 %
drain current at 0.15 µm, ``ss`` and ``ff``            1.6 %
drain current at 0.18 µm and 0.25 µm, ``ss`` and       tens of percent, in weak
``ff``                                                 inversion
=====================================================  ==========================

The lengths that moved are those at which two of the kit's model bins
meet, which suggests that the two modes choose different bins there. That
was not traced further. The sizing search on the new tables chose the same
devices and strings, and M2's current at the typical corner moved from
29.479 µA to 29.505 µA. The record, the report and the copies of the
strings were written again with their generators, and the schematic stayed
the same byte for byte. The comparison of ``python -m mazlay size
--compare`` reads as before to the printed digit.

Solver
------

The TIA's netlist extracted with wire resistance holds about 11,000
resistors, most of them in the VSS ring and tap strips. On it ngspice's
default sparse solver took 226 s for one transient run at the typical
corner and 8 s for one ac run. The ac, tran and psrr benches therefore
include ``benches/common/klu.sp``, which selects the KLU solver, and the
same runs took 36 s and 2.4 s. The noise bench keeps the default solver,
because ngspice refuses a noise analysis under KLU. Two whole runs of ``signoff run signoff/tia.toml`` on 2026-12-23, at
02:21 UTC with the default solver in the ac and psrr benches and at
02:25 UTC with KLU in them, gave the same 335 figures to every digit that
signoff records. The transient run at the typical corner gave the same
slew and settling time with both solvers.

Mismatch at every corner
------------------------

The mismatch twins of the specification sample the typical corner only.
The TIA's configuration adds rows of its own, of 20 samples each, at the
corner where each binding row comes closest to its limit on the schematic,
and for the ac and noise benches' operating points at ``ss_cold``.

``signoff sim signoff/tia.toml ac noise supply --schematic --samples 100
--corner C`` ran at each of the six corners on 2026-12-23 from 01:00 to
01:03 UTC, 305 runs a corner, and no run was voided. The table gives the
worst of the 100 samples at each corner, and ``rail_excess`` was 0 in
every run.

==============  ==============  ============  ===============  =============
Corner          zt_10k, least   bw_3db,       in_5meg,         idd at 1.98 V,
                dBΩ             least, MHz    most, pA/√Hz     most, µA
==============  ==============  ============  ===============  =============
tt              80.04           7.07          3.75             61.8
ss_cold         81.20           6.01          3.67             49.6
ss_hot          78.46           7.41          4.42             73.4
ff_hot_low      81.04           6.15          4.44             65.5
ff_cold_high    78.63           8.46          3.30             64.7
ff_hot_high     78.46           8.25          4.12             79.6
==============  ==============  ============  ===============  =============

Every sample holds every binding row at every corner. The least
transimpedance and the greatest supply current fall at the low-resistor
corners, the least bandwidth at ``ss_cold`` and the greatest noise at
``ff_hot_low``, where the rows of the configuration sample them.

The primitives' mirror, source and resistor benches ran 100 mismatch
samples at each of ``tt``, ``ss_cold`` and ``ff_hot_high``, the corners of
their configuration, on 2026-12-23, and no run was voided.

Mismatch spread
---------------

A row with ``samples = 20`` holds every mismatch sample at the typical
corner, or at the corners that the row names, to its limit. ``make mc``
runs the same benches with more samples, on the schematic and outside CI,
to show how far each figure spreads. For
each configuration that has a bench list ``MC_BENCHES_NAME`` in the
Makefile, it runs ``signoff sim`` on those benches with ``N`` samples, 200
unless given, into ``build/mc/NAME``, and then ``python3 -m mazlay.spread``
on the run's ``spec/values.csv``. The rows at the corners run as well, and
the spread leaves them out. The seeds are fixed, so a second run with the
same ``N`` prints the same table.

The command prints one line for each sampled row and place.

=====================  ==================================================
Column                 Content
=====================  ==================================================
Row, Where, Unit       the row, its corner and conditions, and its unit
Samples                the number of samples
Mean, Sigma            the mean and the standard deviation (n − 1)
Least, Greatest        the smallest and the largest sample
Mean − 3σ, Mean + 3σ   the mean less and plus three deviations
=====================  ==================================================

The command fails on a missing file, on a header other than that of
signoff's ``values.csv``, on a line that does not parse, on a value that is
not a finite number and on a row whose samples disagree on the unit. A
sample that holds two values, a row with a single sample and a file without
sampled rows fail it too.
