Primitives
==========

Every primitive is a frozen dataclass in ``mazlay.primitives``. Lengths are in
µm and must lie on the 5 nm grid. A field that is off the grid, outside its
bounds or not one of the allowed choices raises ``ParameterError``, whose
message names the class, the field, the value and the bound. The cell name is
built from the parameters, so equal objects have equal names, and
``mazlay.cells.from_name`` turns a name back into its object.

Each primitive writes three views with ``write(folder)``.

============  ==========================================================
View          Contents
============  ==========================================================
``gds/``      the drawn cell, lower left corner at the origin
``spice/``    the subcircuit in the kit's device names, one instance per
              finger and no ``m=``, written from the parameters alone
``lef/``      size, a pin for each port from its labelled metal shape,
              and obstructions over all other metal from li1 to metal4
============  ==========================================================


Current mirror
--------------

``Mirror(device, w, l, units, fingers=2, dummies=1)`` draws one row of
vertical gates. Branch 0 is the diode-connected reference, and every other
branch is an output with its gate on the reference.

==========  ===================================  ===========================
Field       Meaning                              Bounds
==========  ===================================  ===========================
device      ``nfet_01v8`` or ``pfet_01v8``
w           width of one unit, all its fingers   0.42 µm to 10 µm per finger
l           gate length                          0.15 µm to 20 µm
units       unit count of each branch            2 to 4 branches of 1 to 16
fingers     fingers per unit                     1 to 16
dummies     dummy gates at each end of the row   1 to 4
==========  ===================================  ===========================

The finger width is ``w / fingers`` and must also lie on the grid. The upper
bound keeps the far end of every finger within the 15 µm latch-up distance of
the row's tap strip.

Ports
~~~~~

=========  ===========================================================
Port       Function
=========  ===========================================================
REF        drain and gate of the reference branch
OUT        drain of the output branch, or OUT1, OUT2 and OUT3 when the
           mirror has more than one output
S          sources of every branch, and the dummies
B          body, through the row's tap strip
=========  ===========================================================

Drawing
~~~~~~~

Two neighbouring fingers of one branch share a drain strip, so the row is a
sequence of finger pairs separated by source strips. The pairs form a
palindrome. Each branch puts half of its pairs on each side of the centre,
spread evenly, and the one branch with an odd pair count takes the middle.
Every branch therefore has its centroid on the row's centre, and the row
starts and ends on a source strip. For a 1 : 4 mirror with two fingers a unit
the pairs read B B A B B. A 1 : 1 mirror needs four fingers a unit and reads
A A B B B B A A.

Two cases cannot be centred and are refused. A branch whose unit count times
the finger count is odd leaves a finger without a partner. Two branches with
odd pair counts would both need the middle slot.

Each end of the row carries the given number of dummy gates. Their gates,
their outer strips and the strips between them are joined to S, so the extra
devices are shorted and LVS drops them. The dummy gates are contacted over
the outermost strip, whose li1 carries the connection.

The source strips run down on metal1 to the S bus. The drain strips rise on
li1 to the bus of their branch above the row, passing under the buses
nearer the row. The gates of the active fingers share one poly strap with
its contacts over the inner source strips, and the REF bus lies directly over
those contacts. A tap strip of the body's type runs under the whole row, with
the B bus on it. A pfet row sits in an n-well that also covers its n-tap
strip.


Differential pair
-----------------

``DiffPair(device, w, l, units, fingers=2, dummies=1)`` draws two rows of
vertical gates. Side 1 has its drains on D1 and its gates on G1, side 2 has
them on D2 and G2, and both sides share the source S.

==========  ===================================  ===========================
Field       Meaning                              Bounds
==========  ===================================  ===========================
device      ``nfet_01v8`` or ``pfet_01v8``
w           width of one unit, all its fingers   0.42 µm to 10 µm per finger
l           gate length                          0.15 µm to 20 µm
units       unit count of each side              2 to 16, even
fingers     fingers per unit                     1 to 16
dummies     dummy gates at each end of a row     1 to 4
==========  ===================================  ===========================

The finger width ``w / fingers`` must lie on the grid. Each row holds half
of each side's units, so the unit count is even. Two fingers of one side
share each drain strip, so half the unit count times the finger count must
be even as well. Any other combination cannot be centred and is refused.

Ports
~~~~~

=========  ===========================================================
Port       Function
=========  ===========================================================
D1         drains of side 1
D2         drains of side 2
G1         gates of side 1
G2         gates of side 2
S          sources of both sides, the tail
B          body, through the tap strip of each row, and every terminal
           of the dummies
=========  ===========================================================

Drawing
~~~~~~~

Each row is a sequence of drain-sharing finger pairs separated by source
strips. The lower row holds half of each side's pairs as a palindrome, which
reads A B B A for two pairs a side. The upper row is the lower one with the
sides swapped. Each side then fills every position once over the two rows
and has equal counts in both, so the gate-area centroids of the two sides
coincide in x and in y. When a row holds an odd pair count of each side, one
pair of each side takes the middle, as in A B or A B A B B A, and the swap
still brings the centroids together.

Each end of each row carries the given number of dummy gates on a diffusion
of their own, with gate, source and drain all on B, so that LVS drops them.
A dummy on the row's diffusion would have its source and drain on S and its
gate on B, and signoff's LVS keeps such a device.

The rows face each other across four drain buses, D1, D2, D1 and D2 from
the bottom. Each drain rises on li1 to the bus of its side, passing under
the nearer one. The D1 buses are joined at the left end and the D2 buses at
the right end. Beyond each row lie the gate contacts, the S bus, the two gate
buses and the tap strip with its B bus. Each finger pair has its own poly
strap, contacted over its drain strip. Metal1 columns at the sides join the
two S buses on both sides, the G1 buses on the left and the G2 buses on the
right. No metal2 is used. Both B buses run the full width of the cell with no
other metal1 at their height, so that a ring can join them from either side.
A pfet pair sits in one n-well that covers both tap strips.


Device row
----------

``Row(device, w, l, fingers=4, dummies=1)`` draws one transistor as a row of
vertical gates with its gate on a bus of its own. The TIA's M1 and M2 are
rows.

==========  ===================================  ===========================
Field       Meaning                              Bounds
==========  ===================================  ===========================
device      ``nfet_01v8`` or ``pfet_01v8``
w           width of all fingers together        0.42 µm to 10 µm per finger
l           gate length                          0.15 µm to 20 µm
fingers     finger count, even                   4 to 32
dummies     dummy gates at each end of the row   1 to 4
==========  ===================================  ===========================

=========  ===========================================================
Port       Function
=========  ===========================================================
D          drains
G          gates
S          sources, and the dummies
B          body, through the row's tap strip
=========  ===========================================================

The row is drawn as a mirror whose first bus carries the gates and no drain.
Fingers share drains in pairs, and the gate contacts sit over the source
strips between pairs, so a row needs at least two pairs. The dummies are
those of the mirror, with gate, source and drain on S.


Source and drain junctions
--------------------------

Every finger of a mirror, a row or a differential pair carries the area and
perimeter of its drain and source as ``AD``, ``AS``, ``PD`` and ``PS``, so
that a bench on the schematic sees the same junction capacitance as one on
the extracted netlist. The values are computed from the parameters, with the
same strip and gate columns and the same diffusion span that the drawing
uses.

A strip of drawn width *s* across a finger of width *W* has the area *s*·*W*
and the perimeter 2\ *s* + 2\ *W*. The perimeter includes the edge along the
gate, because the kit's BSIM4 cards set ``permod = 1``. A strip between two
gates is split equally between the two fingers, and a strip at the outer end
of a diffusion belongs to its one finger. Dummies count as fingers, so an
active finger next to a dummy gets half of the strip between them, and the
dummy's share stays off the schematic with the dummy. The kit runs with
``.option scale=1.0u``, so areas are written in µm² and perimeters in µm,
exactly and without trailing zeros.

=====================  ========  ====================  ===================
Strip                  Width     Each finger's area    Each finger's
                                                       perimeter
=====================  ========  ====================  ===================
between two gates      0.28 µm   0.14 µm · *W*         0.28 µm + *W*
at a diffusion's end   0.285 µm  0.285 µm · *W*        0.57 µm + 2\ *W*
=====================  ========  ====================  ===================

An inner strip is a licon with its space to the gate on each side. The end
strip holds the licon's space to the gate, the licon and the diffusion's
enclosure beyond it. In a mirror and a row the dummies take the end strips,
so every active finger has equal drain and source values. A finger of 2 µm
reads ``AD=0.28 AS=0.28 PD=2.28 PS=2.28``. In a differential pair the
dummies stand on a diffusion of their own, so the first and last finger of
each row have their source on an end strip. With fingers of 1 µm such a
finger reads ``AD=0.14 AS=0.285 PD=1.28 PS=2.57``, and every other finger
reads ``AD=0.14 AS=0.14 PD=1.28 PS=1.28``. ``signoff``'s LVS ignores the four
values, because the kit's netgen setup deletes them.

On 2026-12-22 ``signoff extract signoff/primitives.toml`` gave every active
finger of ``mirror_nfet_w2_l1_u1x4_f2_d1``, ``row_nfet_w8_l0p5_f4_d1``,
``diffpair_nfet_w2_l0p5_u4_f2_d1``, ``diffpair_nfet_w0p84_l0p15_u2_f2_d1``,
``diffpair_pfet_w16_l1_u8_f4_d2``,
``mirror_nfet_w1p01_l0p155_u1x4_f2_d2_ring0p415`` and
``row_pfet_w4_l1_f4_d2_ring0p5`` the same four values as the subcircuit.
``tests/test_junctions.py`` holds an end finger of a pair and an inner finger
of a row and of a mirror to the calculation above, checks every finger of
the grid for all four values, and compares the values with the strips of the
drawn cell.


Resistor string
---------------

``ResistorString(width, length, segments=1, taps=())`` draws equal
``sky130_fd_pr__res_xhigh_po`` segments side by side and joins them in
series. Junction *i* is the node between segment *i* and segment *i* + 1.

==========  =====================================  ================================
Field       Meaning                                Bounds
==========  =====================================  ================================
width       width of every bar                     0.35, 0.69, 1.41, 2.85 or 5.73 µm
length      body length of one segment             0.51 µm to 100 µm
segments    segments in series                     1 to 32
taps        junctions brought out as ports         1 to segments − 1, rising
==========  =====================================  ================================

The kit models each width as a subcircuit of its own, so the width is one of
the five. The length is the body between the inner edges of the head
contacts, which is the extent of the poly resistor marker and the L that
Magic extracts. Magic counts 0.08 µm at each end of the body as part of the
head, and the rest must still meet the resistor's minimum width of 0.35 µm,
so the shortest body is 0.51 µm. ``resistance()`` returns the predicted
value of the string at the typical corner.

Ports
~~~~~

=============  ====================================================
Port           Function
=============  ====================================================
T0             free end of the first segment
T\ *i*         junction *i*, for each tap
T\ *segments*  free end of the last segment
B              body, the substrate under the bars, through the tap
               strip
=============  ====================================================

Drawing
~~~~~~~

The bars are vertical, at a pitch of their width plus 0.48 µm. Each end is a
poly head with 0.19 µm by 2.0 µm contact slots across the bar, ending where
the body begins. li1 and metal1 cover every head. Neighbouring segments are
joined at alternate ends, the odd junctions at the top and the even ones at
the bottom, and the metal1 over a head carries the pin of its port. URPM,
NPC and PSDM each cover the whole array.

A dummy bar of the same size stands at each side at the same pitch, so that
every segment has the same neighbours. Magic extracts a dummy as a resistor
like any other, so both of its heads are tied to B, and the subcircuit lists
the two dummies as XD0 and XD1 with every terminal on B. Both netlists hold
them, and signoff's LVS drops the shorted devices on both sides.

A p-tap strip runs below the bars, and its metal1 is the B pin. The pin runs
the full width of the cell, so that a substrate ring can join it from either
side.

Resistance prediction
~~~~~~~~~~~~~~~~~~~~~

``mazlay.sky130.xhigh_po`` predicts a segment from the model card
``sky130_fd_pr__res_xhigh_po`` of the kit's combined library, which is the
library that signoff simulates. The card puts a body between two heads. The
table gives its terms at the typical corner for R1's segment of 1.41 µm by
0.68 µm.

===============  ================================================  ==========
Term             Card equation                                     R1 segment
===============  ================================================  ==========
effective width  w − 0.056 µm, less 0.0672 (0.69 µm − w) below     1.354 µm
                 0.69 µm
head, each       188.2 Ω µm / (effective width + 1.41 µm), with     68.03 Ω
                 tc1 = −4.3·10⁻⁴ and tc2 = −1.3·10⁻⁵ from 25 °C
body             2000 Ω × (l − 0.0592 µm) / effective width        916.99 Ω
segment          two heads and the body                            1053.04 Ω
===============  ================================================  ==========

The card's process and mismatch terms are zero at the typical corner.
ngspice applies the heads' temperature coefficients but not the body's,
because the body's value is a voltage-dependent expression, so the heads are
taken at 27 °C. The prediction is the small-signal value at zero bias. A
string is the segment count times a segment, and the metal between segments
is neglected. R1's string of ten segments is 10530.4 Ω, and its body is
0.8708 of the whole, which ``body_fraction`` returns.

At the resistor corners the card scales the body's sheet resistance to 1700
and 2300 Ω per square and the heads by 0.875 and 1.125. The body's own
temperature coefficient, tc1 = −1.47·10⁻³ − 5·10⁻⁷ times the sheet
resistance per kelvin and tc2 = 2.7·10⁻⁶ from 25 °C, is the one that ngspice
leaves out. ``segment_resistance`` and ``string_resistance`` take the
resistor corner and the temperature, and return the value that ngspice
simulates, or with ``drift=True`` the value with the body's drift as well.
R1's string reads 8779.8 Ω at the low corner at 125 °C and 12036.0 Ω at the
high corner at −40 °C as simulated, and 7182.0 Ω and 13952.2 Ω with the
drift. ``tests/test_xhigh_po.py`` holds the simulated value of one such
segment to ngspice within 0.5 % at those two corners. ``segment_length`` gives the grid length
whose nominal segment is nearest a wanted value.

The kit's older ngspice library loads another card, with one head term of
232.4 Ω at this width, and its equations give 1196.9 Ω for the same
segment. mazlay does not use it.

Noise-only pair
~~~~~~~~~~~~~~~

ngspice gives the body of ``res_xhigh_po`` no thermal noise, while the heads
keep theirs. ``benches/common/noise_pair.sp`` holds the subcircuit
``noise_pair plus minus resistance fraction``, a resistor of resistance
divided by fraction in parallel with a voltage-controlled current source of
the opposite conductance. It adds the body's missing noise at the string's
ends and carries no current of its own.

A noise bench includes the file and places one pair across each string by
the string's net names. It measures the string's value at an operating point
in the same run, passes it to the pair with ``alterparam`` and ``reset``
before the noise analysis, and takes the fraction from ``body_fraction``.

``tests/test_noise_pair.py`` runs R1's string alone at the typical corner
and 27 °C. The figures below come from that deck.

=========================  ======================  ==================
Case                       Noise current density   Share of √(4kT/R)
=========================  ======================  ==================
string with its pair       1.2546 pA/√Hz           1.000
string alone               0.4510 pA/√Hz           0.359
=========================  ======================  ==================

The string measured 10530.4 Ω, for which √(4kT/R) is 1.2546 pA/√Hz. The
string alone carries 12.9 % of the noise power 4kT/R, which is the heads'
share. The test holds the paired string to 4kT/R within 5 % and the bare
string below 20 % of that power. A bound of 20 % on the density itself
fails, because of the heads, and that case stays in the tests as a known
failure. At 1 V the pair alone carried no current.


MIM capacitor array
-------------------

``MimArray(width, length, rows=1, columns=1, units=(1,), dummies=True)``
places ``sky130_fd_pr__cap_mim_m3_1`` units of one size in a grid, gives
each unit to one of one or two terminals, and surrounds the grid with a
ring of dummy units. Two terminals make a matched pair, such as the OTA's
two Miller capacitors.

==========  =====================================  ================================
Field       Meaning                                Bounds
==========  =====================================  ================================
width       side of one unit's capm along x        1 µm to 50 µm
length      side of one unit's capm along y        1 µm to 50 µm
rows        rows of active units                   1 to 16
columns     columns of active units                1 to 16
units       active units of each terminal          one or two counts adding up to
                                                   rows × columns
dummies     a ring of dummy units                  ``True`` or ``False``
==========  =====================================  ================================

Neither side may exceed 20 times the other. Magic extracts width as ``w``
and length as ``l``.

Every active unit and its mirror image through the grid's centre belong to
the same terminal, so the centroid of each terminal is the centre of the
grid. The pairs of units are handed out in raster order, each to the
terminal that is furthest from its count, which gives a checkerboard for
equal counts. In a grid with an odd number of rows and columns the centre
unit goes to the terminal with the odd count. Two odd counts in a grid of
an even number of places cannot share a centre and are refused.

Ports
~~~~~

=========  ================================================================
Port       Function
=========  ================================================================
TOP1       top plates of terminal 1, metal4 pin at the bottom edge, left
BOT1       bottom plates of terminal 1, metal2 pin at the bottom edge, left
TOP2       top plates of terminal 2, metal4 pin at the bottom edge, right
BOT2       bottom plates of terminal 2, metal2 pin at the bottom edge, right
DUMMY      both plates of every dummy, metal3 pin at the lower left corner
=========  ================================================================

An array of one terminal has no TOP2 or BOT2, and one without dummies has
no DUMMY. DUMMY should be tied to a quiet net such as VSS.

Drawing
~~~~~~~

Each active unit has a metal3 bottom plate of its own around its capm. The
top plate is reached through a via3 array inside the capm under a metal4
pad of the unit's size. The via2 of a bottom plate sits in a lane along its
left side. The table gives the rules that set the drawing and the values
that ``mazlay/sky130/rules.py`` holds for them.

=================  ========  ==================================================
Rule               Value     Use
=================  ========  ==================================================
capm.1             1.0 µm    least side of a unit
capm.2a            0.84 µm   least gap between two units
capm.2b            1.2 µm    gap between two bottom plates
capm.3             0.14 µm   metal3 around the capm
capm.4             0.14 µm   capm around a via3
capm.5             0.14 µm   a via3 outside the capm to the capm
capm.6             20        greatest ratio of a unit's sides
capm.8             0.14 µm   a via2 to the capm
capm.11 (Magic)    1.34 µm   capm to any metal3 of another plate
m4.5ab             0.4 µm    metal4 beside a pad wider than 3 µm
via3.5             0.09 µm   metal3 around a via3 on two adjacent sides
=================  ========  ==================================================

Magic's full rules ask 1.34 µm under the name capm.11 where the KLayout deck
asks 0.5 µm, and the drawing keeps the larger. The gap between columns is
therefore the lane of 0.405 µm, the plate spacing and the plate's margin,
1.745 µm in all. The gap between rows is the plate spacing and two margins,
1.48 µm.

The bottom plates of terminal 1 join a metal2 bus along the bottom of each
row, which runs left to a metal2 trunk. Those of terminal 2 join a bus
along the top of each row, which runs right to a trunk on the other side.
The top plates are joined by metal4 wires in the gaps between rows,
counting the gap below the first row as gap 0. Terminal 1 takes the odd
gaps and terminal 2 the even ones. Each unit extends its pad into the gap
above or below it that belongs to its terminal, so the wires of the two
terminals never cross. They end on metal4 trunks, on the left for TOP1 and
on the right for TOP2. All four trunks leave the grid downwards through the
gaps between the dummies, and the pins are at the cell's bottom edge.

The dummies are units of the same size at the same pitch. Their bottom
plates merge into one metal3 frame, and the pad of each dummy reaches
through via3 to that frame on its outer side, so both plates are on DUMMY.
The subcircuit lists every dummy as a device with both terminals on DUMMY,
and signoff's LVS matches 35 devices for the 7 : 8 array of the grid. In a
scratch LVS run with the dummies left out of the subcircuit, it still
matched, with 15 devices, because it drops shorted devices. The layout
checker proves the dummies instead.

Capacitance prediction
~~~~~~~~~~~~~~~~~~~~~~

``mazlay.sky130.cap_mim`` reads the card ``sky130_fd_pr__cap_mim_m3_1`` of
the kit's combined library, which is the library that signoff simulates.
The card widens each side of the capm by ``sw_cap_mim_dw`` and multiplies
the widened area by ``sw_cap_mim_ca``. It has no perimeter term of its own,
and the widening takes its place. The older library's card has an area term
of 2.0 fF/µm² and a perimeter term of 0.19 fF/µm, and mazlay does not use
it. Both coefficients are read from the kit's files at each use, at the
capacitor corner of the run.

=========  ==============  ============  ====================
Corner     Area term       Widening      Unit of 11 µm square
=========  ==============  ============  ====================
low        1.78 fF/µm²     0.055 µm      217.54 fF
typical    2.00 fF/µm²     0.15 µm       248.65 fF
high       2.23 fF/µm²     0.245 µm      281.98 fF
=========  ==============  ============  ====================

By hand, a unit of 11 µm square at the typical corner is 2.00 fF/µm² times
11.15 µm squared, 248.645 fF, and four of them give 994.58 fF.
``tests/test_cap_mim.py`` holds the prediction to this figure, to 51.045 fF
for a unit of 4 by 6 µm, and to 2.645 fF for the smallest unit, where the
widening is about a quarter of the value.

Magic counts the metal4 over metal3 across each unit's whole capm as wiring
between the two plates, at the 84.03 aF/µm² of its nominal extraction
style, because it keeps the capm layer on a plane outside the order of
planes that shield one metal from another. In the part the capm plate lies
between the two metals. For a unit of 11 µm square this adds 10.17 fF, or
4.1 % of the card's value, to every extracted netlist. The bench's row
therefore compares the measured value with the card's value plus this
overlap, which is also read from Magic's technology file, and prints the
error against the card alone beside it.

Guard ring
----------

``GuardRing(kind, inner_width, inner_height, width=0.5)`` draws a closed tap
ring around an inner box. Its only port is B.

============  ====================================  ===================
Field         Meaning                               Bounds
============  ====================================  ===================
kind          ``substrate`` (p-tap) or ``nwell``
              (n-tap, with the n-well over the
              whole ring and its inside)
inner_width   width of the box inside the ring      0.63 µm to 500 µm
inner_height  height of the box inside the ring     0.63 µm to 500 µm
width         width of the tap band                 0.41 µm to 5 µm
============  ====================================  ===================

The tap, li1 and metal1 bands coincide. Contacts run along the full top and
bottom sides at the mcon pitch, with licon and mcon stacked. The left and
right sides carry as many contacts between the two rows as the pitch allows,
spread evenly, so that their steps differ by at most one grid step. The pin
is the bottom side's metal1.

``Guarded(inner, width=0.5)`` places a mirror, a differential pair or a
resistor string inside the ring of its body, a substrate ring for nfet_01v8
and res_xhigh_po and an n-well ring for pfet_01v8. The ring keeps 0.38 µm of
implant spacing from everything the inner cell draws, and metal1 joins it to
every B bus of the inner cell on both sides. The cell has the inner cell's
ports and is drawn flat.

``Beside(left, right, space=2.0)`` places two primitives side by side, the
given space apart, in one flat cell. Every port, net label and instance of
the left one gains the suffix ``_L`` and those of the right one ``_R``. The
space is at least the n-well spacing of 1.27 µm. The grid uses it for a cell
that holds two rings of different kinds.

Grid
----

``signoff/primitives.toml`` lists the cells that are signed off. They are
three points of each mirror device, the smallest legal point (1 : 2, one
0.42 µm finger a unit at L = 0.15 µm), a 1 : 1 point at long L like the
TIA's current source (W = 8 µm, L = 4 µm, four fingers) and a 1 : 4 point
(W = 2 µm, L = 1 µm), each of them also inside its ring, and the smallest
point inside a ring of the minimum width. Each ring kind is thus signed off
at two widths. Three more points cover a mirror with two outputs, a pfet row
of sixteen fingers a unit with four dummies at each end, and an nfet point
whose finger width, length and ring width are odd multiples of the grid.

Five differential pairs cover the smallest legal point (two units of two
0.42 µm fingers at L = 0.15 µm), an nfet point near the OTA's input pair
(8 µm a side in four units at L = 0.5 µm) alone and inside its ring, and a
pfet point of 128 µm a side in eight units of four fingers at L = 1 µm with
two dummies, alone and inside its n-well ring.

Five resistor strings cover the smallest point (one 0.35 µm segment of
0.51 µm), the TIA's R1 (ten 1.41 µm segments of 0.68 µm, 10.5 kΩ
predicted), R2 inside its ring (four 1.41 µm segments of 2.505 µm,
15.0 kΩ), a 5.73 µm string of three segments with both junctions tapped,
whose length is an odd multiple of the grid, and a 2.85 µm string of two
segments at the shortest length with its junction tapped.

Two device rows cover an nfet of four 2 µm fingers at L = 0.5 µm and a
pfet of four 1 µm fingers at L = 1 µm with two dummies inside its n-well
ring.

Three MIM arrays cover the smallest unit of 1 µm square alone and without
dummies, the matched pair at the unit that the OTA's Miller capacitors use,
and an array with an odd number of rows and columns. The pair has units of
11 µm square in two rows of four, a checkerboard of four units a terminal,
each terminal 994.58 fF by the card at the typical corner, with its ring of
dummies. The third array has three rows of five units of 4 by 6 µm split
7 : 8 about the centre unit, with dummies, so that an oblong unit and an
odd count are signed off.

One cell holds the 1 : 4 nfet mirror in its substrate ring beside the
1 : 4 pfet mirror in its n-well ring, so that a cell with two rings of
different kinds is signed off and checked.

``signoff``'s LVS refuses a schematic that holds no device, so a guard ring
on its own is not in the grid. Its single net and its closed band are
checked by the unit tests instead.


Specification
-------------

Two benches characterise the mirror at the grid points that designers use
most. ``benches/primitives/mirror.sp`` drives the 1 : 4 nfet point (W = 2 µm,
L = 1 µm) and ``benches/primitives/source.sp`` the 1 : 1 long point
(W = 8 µm, L = 4 µm), which is the TIA's current source. Each feeds 10 µA
from VDD into REF. It first holds OUT at the voltage of REF and then at
0.9 V, and it prints the following figures.

===============  ============================================================
Figure           Meaning
===============  ============================================================
``ratio_equal``  output current against the unit ratio times 10 µA, both
                 drains at the voltage of REF, in %
``vgs``          voltage of REF
``gm_id``        gm/ID of the reference branch, read from the impedance of
                 REF at 1 Hz with equal drains, in V⁻¹
``ratio_error``  the same error as ``ratio_equal`` with OUT at 0.9 V, in %
``rout``         small-signal resistance seen into OUT at 0.9 V, in MΩ
===============  ============================================================

The equal-drain figure shows only the layout's own asymmetry, and it is kept
as the row that has held since the mirror was first signed off. The other
rows give what a designer sizing from the grid needs. A mismatch row runs
at the typical corner, at ``ss_cold``, where the error is largest, and at
``ff_hot_high``, where it is smallest, and judges the mean plus and minus
three standard deviations. The section Sample count below sets how many
samples each row takes.

===================  ==========================  ===================  =======
Row                  Figure                      Limit                Kind
===================  ==========================  ===================  =======
mirror_ratio         ``mirror.ratio_equal``      −1 % to +1 %         binding
mirror_ratio_0v9     ``mirror.ratio_error``      −2 % to +2 %         binding
mirror_rout          ``mirror.rout``             at least 0.2 MΩ      binding
mirror_mismatch      ``mirror.ratio_error``      −15 % to +15 %       binding
source_ratio_0v9     ``source.ratio_error``      −1 % to +1 %         binding
source_rout          ``source.rout``             at least 2 MΩ        binding
source_mismatch      ``source.ratio_error``      −4 % to +4 %         binding
string_resistance    ``resistor.error``          −0.05 % to +0.05 %   binding
mim_capacitance      ``mim.error_1``             −1 % to +1 %         binding
mim_mismatch         ``mim.difference``          −0.15 % to +0.15 %   binding
===================  ==========================  ===================  =======

Each of the four benches also prints ``rail_excess``, which shows whether
its operating point is physical. The rows ``mirror_operating_point``,
``source_operating_point``, ``resistor_operating_point`` and
``mim_operating_point``, with mismatch twins for the two mirrors and the
MIM array, hold it as the chapter Benches describes. The mirror, source
and MIM benches also print ``op_shift``, how far the operating point of
each ac analysis lies from the ``op`` before it, and the rows
``mirror_analysis_point``, ``source_analysis_point`` and
``mim_analysis_point`` hold it beside the rail rows.

The ratio and output-resistance limits are round figures beyond the worst
corner of the first run, with 23 % to 55 % of margin. The mismatch limits
are 1.5 times the three standard deviations that the Pelgrom estimate below
gives at the typical corner, rounded up to a whole percent. For the 1 : 4
mirror that is 1.5 × 9.81 % = 14.7 %, which gives 15 %, and for the 1 : 1
mirror 1.5 × 2.63 % = 3.94 %, which gives 4 %.

The table gives the figures of ``signoff run signoff/primitives.toml`` on
the extracted netlists, run on 2026-12-22 in the change that added these
rows. The equal-drain error stayed below 1e-10 % at every corner.

==========================  ========  =========  =============
Figure                      tt        ss_cold    ff_hot_high
==========================  ========  =========  =============
1 : 4, ``vgs`` (V)          0.795     0.847      0.734
1 : 4, ``gm_id`` (V⁻¹)      9.15      10.60      7.89
1 : 4, ``ratio_error`` (%)  0.93      0.50       1.42
1 : 4, ``rout`` (MΩ)        0.294     0.272      0.314
1 : 1, ``vgs`` (V)          0.752     0.794      0.704
1 : 1, ``gm_id`` (V⁻¹)      9.46      10.91      8.06
1 : 1, ``ratio_error`` (%)  0.54      0.44       0.64
1 : 1, ``rout`` (MΩ)        2.85      2.47       3.26
==========================  ========  =========  =============

The two output-resistance figures agree with the change of current between
the equal-drain point and 0.9 V. At the typical corner the 1 : 4 output
gains 0.37 µA over 0.105 V, which is 0.28 MΩ, and the 1 : 1 output gains
54 nA over 0.148 V, which is 2.76 MΩ.

Pelgrom estimate
~~~~~~~~~~~~~~~~

The kit's nfet_01v8 card varies only the threshold voltage between devices.
Every instance, here every finger, draws its own shift. Its standard
deviation is 3.356 mV·µm divided by √(W·L) and multiplied by the card's
size factor (0.064/L + 0.992)·(0.245/W + 0.965)·(0.056/(W·L) + 0.999),
with W and L of the finger in µm. The reference sets VGS from the mean
shift of its fingers, so the ratio error has the standard deviation
gm/ID · σVT · √(1/nref + 1/nout), where nref and nout are the finger counts
of the two branches. The current factor does not vary in the card, so no
β term enters.

=================================  ===========  ===========
Quantity                           1 : 4        1 : 1 long
=================================  ===========  ===========
finger W × L                       1 × 1 µm     2 × 4 µm
fingers, reference and output      2 and 8      4 and 4
size factor of the card            1.348        1.103
σVT of one finger                  4.52 mV      1.31 mV
σ of the branch difference         3.58 mV      0.925 mV
=================================  ===========  ===========

The threshold spread is the same at every corner, so the error's standard
deviation follows the reference's gm/ID alone. The table takes gm/ID and
the error without mismatch from the operating points that signoff reports
at each corner, in the table above.

==============================  ========  =========  =============
Quantity                        tt        ss_cold    ff_hot_high
==============================  ========  =========  =============
1 : 4, gm/ID (V⁻¹)              9.15      10.61      7.90
1 : 4, σ of the error (%)       3.27      3.80       2.83
1 : 4, error + 3σ (%)           10.74     11.89      9.91
1 : 1, gm/ID (V⁻¹)              9.46      10.92      8.06
1 : 1, σ of the error (%)       0.875     1.010      0.746
1 : 1, error + 3σ (%)           3.17      3.47       2.88
==============================  ========  =========  =============

At ``ss_cold`` the reference of the 1 : 4 mirror needs 0.847 V of VGS
for its 10 µA, against 0.795 V at the typical corner, and runs with a
higher gm/ID, closer to weak inversion. The same shift
of threshold then moves the current by 16 % more than at the typical
corner, and the error's σ grows in the same proportion. At ``ff_hot_high``
gm/ID and the error are least.

Sample count
~~~~~~~~~~~~

A 3σ figure from N samples is itself uncertain by about 1/√(2(N − 1)) of
its value. Each mirror's row takes enough samples that this spread is at
most a quarter of the room that its limit leaves above the hand figure at
``ss_cold``, where that room is least. The same count holds at all three
corners, and the bench's two guard rows take the same samples, so that
every sample's operating point is checked.

====================================  ===========  ===========
Quantity                              1 : 4        1 : 1 long
====================================  ===========  ===========
limit                                 ±15 %        ±4 %
room for the 3σ figure above hand     27.3 %       17.5 %
samples                               120          300
spread of the 3σ figure               6.5 %        4.1 %
error + 3σ at ``ss_cold``, one        11.15 % to   3.34 % to
spread either side of hand            12.63 %      3.59 %
====================================  ===========  ===========

With 20 samples the spread is 16 %, more than half of the 1 : 4 mirror's
room, and ``signoff sim signoff/primitives.toml mirror source --samples
20 --corner ss_cold,ff_hot_high`` read 15.33 % at ``ss_cold``, past the
limit, where the hand figure is 11.89 %.

Mismatch results
~~~~~~~~~~~~~~~~

The table gives the mismatch rows of ``signoff run
signoff/primitives.toml`` on the extracted netlists, run on 2026-12-23 at
12:55 UTC in the change that set these sample counts. Both rows hold at
every corner.

==================  ============  ========  =======  =========================
Row                 Corner        Mean (%)  3σ (%)   Mean − 3σ to mean + 3σ (%)
==================  ============  ========  =======  =========================
mirror_mismatch     tt            1.12      10.86    −9.74 to 11.99
mirror_mismatch     ss_cold       0.74      12.55    −11.81 to 13.29
mirror_mismatch     ff_hot_high   1.59      9.43     −7.84 to 11.01
source_mismatch     tt            0.56      2.80     −2.24 to 3.35
source_mismatch     ss_cold       0.46      3.23     −2.76 to 3.69
source_mismatch     ff_hot_high   0.66      2.38     −1.72 to 3.04
==================  ============  ========  =======  =========================

The simulated σ is 1.10 to 1.11 times the hand figure for the 1 : 4
mirror and 1.06 to 1.07 times for the 1 : 1 mirror, at each of the three
corners, which agrees within the factor of 1.5 that the project allows. A
second draw outside the sign-off, ``signoff sim signoff/primitives.toml
mirror source --seed 7``, read 11.52 % and 3.47 % at ``ss_cold``.

String resistance
~~~~~~~~~~~~~~~~~

The resistor bench ``benches/primitives/resistor.sp`` feeds 1 µA into T0 of
R1's string with T10 and B at ground, so that no segment sees more than
about 1 mV. It prints the resistance between the ends and its error against
the prediction, which the deck holds as a parameter that a unit test keeps
equal to ``string_resistance``. The row runs at the typical corner only,
because the prediction is the card's nominal value. One grid step on one
segment of R1 moves the string by 0.07 %, so the limit of 0.05 % catches a
wrong length that LVS would let through. The strings are extracted with
capacitance only, so the metal adds no resistance to the figure. In the run
of ``signoff run signoff/primitives.toml`` the error was −0.0003 %.

Extraction with wire resistance would read R1 about 6 % high, because Magic
then adds the head contacts that the card already holds. A block that
extracts its strings with resistance must allow for this.

MIM capacitance
~~~~~~~~~~~~~~~

``benches/primitives/mim.sp`` measures the 1 : 1 MIM array at 1 MHz. It
drives TOP1 with 1 V and holds every other port at ground through a source
of its own, and it takes the capacitance from the imaginary part of the
current that returns through BOT1's source. It then drives TOP2 alone in the
same way. Whatever couples a driven top plate to other nets returns through
their sources and stays out of the figure. ``python3 -m mazlay.capacitance``
reads the two values and the run's capacitor corner and prints the figures
below, for each terminal *n*.

==================  ==========================================================
Figure              Meaning
==================  ==========================================================
``capacitance_n``   capacitance between TOPn and BOTn, in fF
``card_n``          the card's value for the terminal's units, in fF
``predicted_n``     the card's value plus Magic's overlap inside the units,
                    in fF
``error_n``         ``capacitance_n`` against ``predicted_n``, in %
``card_error_n``    ``capacitance_n`` against ``card_n``, in %
``difference``      capacitance of a unit of terminal 1 against one of
                    terminal 2, in %
==================  ==========================================================

The row ``mim_capacitance`` holds terminal 1 at every corner. Beyond the
overlap, the metal4 wires that reach into the gaps and run over other units'
bottom plates add about 0.5 % between TOP1 and BOT1. The limit of 1 % holds
that with room, and still catches a unit left out, which costs 25 %, or a
prediction without the card's widening, which reads 2.7 % high. The row
``mim_mismatch`` takes 20 samples at each of the three corners, because
the capacitor corners move the units by 11 % to 13 %, and judges the mean
plus and minus three standard deviations.

The card gives each unit its own mismatch, with a standard deviation of
``sw_mm_cmim`` = 0.0047 divided by the square root of the widened area in
µm². For a unit of 11 µm square that is 0.0047 / 11.15 = 0.0422 %, for a
terminal of four units half of it, 0.0211 %, and for the difference of two
such terminals √2 times that, 0.0298 %. Three standard deviations are
0.089 %, and the limit is 1.5 times that, 0.134 %, rounded up to a
multiple of 0.05 %, which gives 0.15 %.

The tables give the figures of ``signoff run signoff/primitives.toml`` on
the extracted netlists, run on 2026-12-23 at 04:00 UTC in the change that
added the array.

=========================  ========  =========  =============
Figure                     tt        ss_cold    ff_hot_high
=========================  ========  =========  =============
``capacitance_1`` (fF)     1040.22   1173.58    915.80
``card_1`` (fF)            994.58    1127.93    870.16
``error_1`` (%)            0.48      0.43       0.55
``card_error_1`` (%)       4.59      4.05       5.25
``difference`` (%)         0.017     0.015      0.019
=========================  ========  =========  =============

=============  ===========  ============  ==========================
Corner         Mean (%)     3σ (%)        Mean − 3σ to mean + 3σ (%)
=============  ===========  ============  ==========================
tt             0.026        0.094         −0.068 to 0.119
ss_cold        0.024        0.093         −0.070 to 0.117
ff_hot_high    0.028        0.094         −0.066 to 0.122
=============  ===========  ============  ==========================

The simulated standard deviation is 1.05 times the hand figure at every
corner. The mean of about 0.02 % is the wiring, which the two terminals do
not share alike, as the difference without mismatch shows.

Planted faults
~~~~~~~~~~~~~~

Three patches guard the primitives. signoff plants them as four faults,
because the ring-gap patch has one entry for each cell that it must fail.

=====================================  ==========================================
Fault                                  Caught by
=====================================  ==========================================
``tests/faults/mirror_finger_width``   signoff's LVS
``tests/faults/ring_gap``              ``make check-layout``, on the 1 : 4 nfet
                                       mirror in its ring and on the cell with
                                       two rings
``tests/faults/mim_space``             signoff's DRC, by rule capm.2a
=====================================  ==========================================

The finger-width fault widens one finger of every mirror in the drawing code
alone. The ring-gap fault leaves a gap of one grid step in the tap of every
substrate ring, while the n-well rings stay closed. Each of its two entries
names the line that must fail.

The MIM-spacing fault widens the capm of the dummy under the first column
of every array with dummies, so that it ends 0.80 µm from the next dummy,
below the 0.84 µm of capm.2a. Its entry passes only if the DRC item capm.2a
goes from pass to fail. Two active units cannot be brought that close
alone, because each has its own bottom plate and the plates keep their
spacing only with the units at least 1.48 µm apart. The patch trips capm.2a
alone, because the two dummies share one metal3 frame, so no plate, metal3
or metal4 moves. The faulty copy's own log, ``run.log`` under
``build/signoff/primitives/faults/mim_space``, lists its DRC items. In
``signoff run signoff/primitives.toml --only faults`` on 2026-12-23 at
13:12 UTC four of 35 failed, capm.2a in the KLayout deck and in Magic on
each of the two arrays with dummies, and no other rule.
