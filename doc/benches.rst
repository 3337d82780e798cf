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
voltage, and ngspice can settle on a false DC solution with it. In that
solution the inner nodes of a string sit near 10¹⁵ V and the block draws
milliamperes. Every bench therefore starts its DC solve from a ``.nodeset``
near the physical operating point, and prints a figure that shows whether
the solution is physical.

==================================  ==========================================
Bench                               Starting point
==================================  ==========================================
``benches/primitives/mirror.sp``    REF at 0.75 V, about the diode's VGS at
                                    10 µA
``benches/primitives/source.sp``    the same
``benches/primitives/resistor.sp``  T0 at the predicted drop across the string
``benches/tia/*.sp``                the TIA's nets and the junctions of R1
                                    and R2 from
                                    ``views/rgc_tia.nodeset.spice``
==================================  ==========================================

``python -m mazlay size --write`` writes ``views/rgc_tia.nodeset.spice``
beside the sizing record, from the operating point that the sizing model
predicts at the typical corner. IN and IBIAS are set at their voltage above
VSS. M1's gate, OUT and the junctions of both strings are set at their drop
below ``vdd``, so one file serves every supply. Each string's drop is spread
evenly over its junctions. Without the junctions, the ac bench at the fast
process with low passives, −40 °C and 1.62 V settled with R2's junctions
near 47 V. A TIA bench names its nets after the TIA's ports and its instance
``XDUT``, as the file expects. ngspice stops with a syntax error at a
nodeset on a net that it does not find, so a bench run on a stand-in that
lacks these nets leaves the file out.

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
corner, and a twin over 20 mismatch samples where the bench has mismatch
rows. A false solution lies volts or 10¹⁵ V outside the rails, so it fails
that row and never becomes a figure.

==============================  =============  ==============================
Row                             Configuration  Mismatch twin
==============================  =============  ==============================
mirror_operating_point          primitives     ``..._mismatch``, 20 samples
source_operating_point          primitives     ``..._mismatch``, 20 samples
resistor_operating_point        primitives     none
ac_operating_point              tia            ``..._mismatch``, 20 samples
noise_operating_point           tia            ``..._mismatch``, 20 samples
supply_operating_point          tia            ``..._mismatch``, 20 samples
tran_operating_point            tia            none
psrr_operating_point            tia            none
==============================  =============  ==============================

Two more rows of the TIA hold a bench's operating point at a crossing of
the specification's ranges where a false solution was once found. They are
described with the TIA's crossings in its datasheet.

The comparison of ``python -m mazlay size --compare`` starts from the same
predicted operating point. It refuses a run in which a node lies more than
1 µV outside the rails, or in which the supply current differs by more than
1 % from the 10 µA reference plus the channel currents of M1 and M2. In a
false solution the current runs through forward-biased junctions instead of
the channels.

Cases found
-----------

``tests/test_operating.py`` runs the supply bench at ``ss_hot``, the slow
process at 125 °C with low resistors, under the header that signoff writes.
The table gives its results on 2026-12-22.

=========  =============  ================================  ===========
Supply     Nodeset        Supply current                    rail_excess
=========  =============  ================================  ===========
1.62 V     none           12.9 mA                           3.3·10¹⁵ V
1.62 V     from the file  the sizing model's value, ±2 %    0
1.98 V     none           71.6 µA                           0
1.98 V     from the file  71.6 µA                           0
=========  =============  ================================  ===========

Before the transistor primitives carried junction geometry, the false
solution appeared at 1.98 V instead, with 5.9 mA drawn and G1 at −1.06 V,
and 1.62 V converged. The unsteered case at 1.98 V stays in the tests as an
expected failure for that reason. A scratch scan of the six corners at
1.62 V, 1.8 V and 1.98 V without the nodeset, run the same day and not kept,
found no other false solution in either schematic.

The false solution needs the kit's start-up file, whose
``set ngbehavior=hsa`` signoff loads for every run. Without it, ngspice
reached the physical solution in every case above. mazlay's own runs, the
gm/ID sweep and the comparison of the sizing models, do not load that file.
The steered supply current of the schematic without junctions at
``ss_hot`` and 1.98 V read 71.5593 µA with it and 71.5364 µA without, a
difference of 0.03 %.

Mismatch spread
---------------

A row with ``samples = 20`` holds every mismatch sample at the typical
corner to its limit. ``make mc`` runs the same benches with more samples,
on the schematic and outside CI, to show how far each figure spreads. For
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
