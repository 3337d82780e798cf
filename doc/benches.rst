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

The OTA's ``diff`` bench takes source stepping too. On the OTA's first
sizing it failed at the typical corner, and ngspice's fallback then
settled with both outputs 64 mV above VCM and every node inside the rails,
so that bench first took ngspice's own start. In mismatch samples of the
present sizing that start overflowed in a sense string or stopped on a
false point in 6 of 140 runs, and source stepping in 1. The ``cm`` bench
keeps ngspice's own start from a guess of its outputs and sense taps at
0.9 V, because source stepping left one of its three copies latched at
0 V. Both benches hold their outputs within 10 mV of VCM in their
operating points, as the OTA's datasheet describes.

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

Analyses on the guarded point
-----------------------------

ngspice solves the operating point again at the start of every ac, noise
and transient analysis, from whatever solution the circuit holds at that
moment. Under source stepping that second solve can end on a solution that
the bench's ``op`` never reached. Mismatch sample 11 of the ac bench at
``ss_cold`` did so. Its ``op`` was right, with IN at 0.644 V, G1 at
1.441 V and OUT at 1.500 V, and its ``rail_excess`` was 0. The ac analysis
that followed, solved again from that solution, settled with G1 at
−0.954 V, IN at 0 V and OUT at VDD, and the bench read a transimpedance of
−48 dB and found no bandwidth. A false solution that gave a plausible
figure would have passed. The bench then ran under KLU, and the same deck
with the default solver reached the physical solution in both solves.

Every bench therefore runs ``reset`` before each analysis that follows its
``op``. The circuit returns to the state in which its ``op`` started, keeps
its mismatch draw, and solves again by the same steps. The benches with an
ac or noise analysis include ``benches/common/analysis_point.sp``, which sets
``.option keepopinfo``, so that ngspice keeps each analysis's own solution
as a plot named after it, such as ``AC Operating Point``. Right after the
analysis the bench writes that plot's name and its ``print all`` to a file
of its own. A transient's own solution is the initial transient solution
that ngspice prints in the run's log.

The post-processing command takes the guarded ``op``'s file first and the
analyses' files after it, as in ``python3 -m mazlay.operating op.txt
ac.op.txt``. It prints ``rail_excess`` over every file, and ``op_shift``,
the greatest difference in mV between a node of the guarded ``op`` and the
same node of any later analysis. The run fails on an analysis's file whose
first line names no analysis's plot, on a node that one file holds and the
other lacks, and on a log that holds no initial transient solution or more
than one. A plain ``Operating Point`` on the first line is the bench's own
``op``, which is what the bench reaches when ``keepopinfo`` is missing.

================================  ==========================  ===================================
Bench                             Guarded ``op``              Each later analysis's own solution
================================  ==========================  ===================================
``benches/tia/ac.sp``             ``op.txt``                  ``ac.op.txt``
``benches/tia/noise.sp``          ``op.txt``                  ``noise.op.txt``
``benches/tia/psrr.sp``           ``op.txt``                  ``ac.op.txt``
``benches/tia/tran.sp``           ``op.txt``                  ``run.log``
``benches/primitives/mirror.sp``  ``op.txt``, ``op_0v9.txt``  ``gm.op.txt``, ``rout.op.txt``
``benches/primitives/source.sp``  ``op.txt``, ``op_0v9.txt``  ``gm.op.txt``, ``rout.op.txt``
``benches/primitives/mim.sp``     ``op.txt``                  ``first.op.txt``, ``second.op.txt``
================================  ==========================  ===================================

The mirror and source benches solve two operating points, at equal drains
and at 0.9 V, and run the command once for each, so that each ac analysis
is held to the ``op`` before it. They used to append both prints to one
``op.txt``, of which the command read only the later one.

Each bench with an analysis after its ``op`` has a row ``*_analysis_point``
that holds ``op_shift`` to at most 10 mV wherever its ``*_operating_point``
row holds ``rail_excess``, with the same twins. The ac and noise analyses
repeat the ``op`` node for node and read 0. A transient solves its initial
point in ngspice's transient mode, which ends elsewhere within ngspice's
relative tolerance of 10⁻³, and the log gives six significant digits. The
transient bench read 0.005 mV to 0.384 mV over the six corners on the
schematic, at 08:31 UTC on 2026-12-23, and 0.007 mV to 0.229 mV on the R+C
netlist in the sign-off run of 08:28 UTC. The limit of 10 mV stays clear of
that, while a false solution lies volts away.

``tests/cases/ac_ss_cold`` holds the ac bench's decks of samples 11 and 102
at ``ss_cold`` with the schematic that they ran on, written by
``python3 tests/sample_case.py``, and ``tests/test_operating.py`` runs them.

===============================  ===========================  ================================
Case                             The bench as it is           ``tests/faults/ac_klu_no_reset.patch``,
                                                              KLU and no ``reset``
===============================  ===========================  ================================
sample 11                        81.62 dBΩ and 6.19 MHz,      the ``ac`` on G1 at −0.954 V, no
                                 both guards 0                bandwidth, ``op_shift`` fails
sample 102                       81.59 dBΩ and 6.20 MHz,      the ``op`` on G1 at −0.956 V and
                                 both guards 0                the ``ac`` on the physical point,
                                                              plausible figures, both guards fail
a stand-in with two solutions,   ``op_shift`` 0 from either   an ``alterparam`` of the nodeset
one chosen by a nodeset          start                        before the ``reset`` moves the
                                                              ``ac`` to the other, 1000 mV
===============================  ===========================  ================================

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
corner and 8 s for one ac run, and the KLU solver took 36 s and 2.4 s. Two
whole runs of ``signoff run signoff/tia.toml`` on 2026-12-23, at 02:21 UTC
with the default solver in the ac and psrr benches and at 02:25 UTC with
KLU in them, gave the same 335 figures to every digit that signoff records.
The run of 08:28 UTC with the default solver in the ac and psrr benches
gave the same 441 figures as the run of 08:16 UTC with KLU in them, but for
one mismatch sample of the bandwidth, which moved in its sixth digit.

Only the transient bench includes ``benches/common/klu.sp`` now. ngspice
refuses a noise analysis under KLU, and KLU's source stepping proved less
robust on the strings than the default solver's. In 200 mismatch samples
of the ac bench at ``ss_cold`` under KLU, from ``make mc`` on 2026-12-23 at
08:19 UTC, 8 runs gave no figure. In sample 102 source stepping ended on a
false solution, with G1 at −0.956 V and R2's inner nodes near
3·10¹⁵ V, and in samples 104, 120, 131, 134, 136, 156 and 170 it stopped on
``out of range for ^`` in a body of R2. The default solver ran all eight
clean in a scratch run the same day. The ac and psrr benches therefore went
back to the default solver, at a cost of about 6 s for each ac run on the
R+C netlist. The transient bench runs once at each corner without mismatch
samples, and its operating point is guarded like every other bench's.

Mismatch at every corner
------------------------

The mismatch twins of the specification sample the typical corner only.
The TIA's configuration adds rows of its own, of 20 samples each, at the
corner where each binding row comes closest to its limit on the schematic,
and for the ac and noise benches' operating points at ``ss_cold``.

``make mc-corners N=100`` runs 100 samples of the ac, noise and supply
benches at each of the six corners, on the schematic and on the R+C
netlist, and the TIA's datasheet gives the least and greatest of each
figure in its section Mismatch. The same draw on the schematic, run on
2026-12-23 at 01:00 UTC, voided none of its runs. Once the ac bench had
taken the KLU solver it voided 8 of 100 ac runs at ``ss_cold``, sample 11
among them, as the section Analyses on the guarded point describes.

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
on the run's ``spec/values.csv``. The rows at other corners run with
``N`` samples as well, and the spread prints them too. The seeds are fixed, so a second run with the
same ``N`` prints the same table.

The command prints one line for each sampled row and place.

=====================  ==================================================
Column                 Content
=====================  ==================================================
Row, Where, Unit       the row, its corner and conditions, and its unit
Samples                the number of samples
Mean, Sigma            the mean and the standard deviation (n − 1)
Least, Greatest        the smallest and the largest sample, with every
                       digit that signoff stored
Mean − 3σ, Mean + 3σ   the mean less and plus three deviations
=====================  ==================================================

The command fails on a missing file, on a header other than that of
signoff's ``values.csv``, on a line that does not parse, on a value that is
not a finite number and on a row whose samples disagree on the unit. A
sample that holds two values, a row with a single sample and a file without
sampled rows fail it too.

``--rows`` prints only the rows named, and fails on a name that has no
samples. ``--samples N`` fails unless every row holds a value for each of
samples 1 to N at each place. signoff writes no value for a run that it
voided, so without it a voided run would only narrow the spread.
``make mc-corners`` runs ``signoff sim`` at every locked corner on both
netlists and prints the spread of the rows ``MC_ROWS_NAME`` with
``--samples N``. A datasheet rounds the least and greatest from the
printed figures, which keep the stored digits, so that each is rounded
once.
