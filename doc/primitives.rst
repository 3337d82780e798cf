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
``lef/``      size, a pin for each port from its labelled metal1 shape,
              and obstructions over all other li1 and metal1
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

``Guarded(inner, width=0.5)`` places a mirror inside the ring of its body,
a substrate ring for nfet_01v8 and an n-well ring for pfet_01v8. The ring
keeps 0.38 µm of implant spacing from everything the mirror draws, and
metal1 joins it to the mirror's B bus on both sides. The cell has the
mirror's ports and is drawn flat.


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

``signoff``'s LVS refuses a schematic that holds no device, so a guard ring
on its own is not in the grid. Its single net and its closed band are
checked by the unit tests instead.


Specification
-------------

The mirror bench ``benches/primitives/mirror.sp`` feeds 10 µA into REF of
the 1 : 4 nfet point and holds OUT at the voltage of REF, so both drains see
the same voltage. It prints the error of the output current against four
times the reference.

=============  ==================================  ===============  ======
Row            Figure                              Limit            Kind
=============  ==================================  ===============  ======
mirror_ratio   ``mirror.ratio_error``              −1 % to +1 %     binding
=============  ==================================  ===============  ======

The row holds at the three corners of the primitives' specification on the
extracted netlist. The systematic error that ``signoff sim
signoff/primitives.toml mirror`` printed was below 1e-10 % at all three,
because equal drain voltages leave only the layout's own asymmetry. The same
command with ``--samples 20`` printed a mismatch spread of 4.1 % one sigma at
the typical corner for this small unit of 2 µm². No row limits the mismatch.

The planted fault ``tests/faults/mirror_finger_width.patch`` widens one
finger of every mirror in the drawing code alone. signoff's LVS must fail on
it.
