Layout checks
=============

DRC, LVS and R+C extraction cannot see whether a guard ring is closed,
whether every device row and every MIM array ends in dummies, whether
matched devices share a centroid, or whether the top plate of every MIM
unit is wired to a named net. ``mazlay.layoutcheck`` proves these four
properties on the GDS of each built cell. It reads the drawn layers with
``klayout.db`` and extracts the MOS devices, the MIM units and the named
nets with KLayout's ``LayoutToNetlist``. It never reads what the generators
know about their own cells.

Running the checks
------------------

``make check-layout`` builds the views and runs ``python -m mazlay check``
on every cell and block that a configuration in ``signoff/`` lists with a
layout.
``make test`` runs it after the unit tests. Single cells can be named on the
command line.

======================  ================================================
Option                  Meaning
======================  ================================================
``CELL ...``            these cells instead of every configured cell
``--config FILE``       cells of this configuration only
``--gds FOLDER``        folder that holds ``CELL.gds``, ``build/gds``
                        by default
``--table FILE``        the contents table,
                        ``tests/cases/layout_contents.toml`` by default
======================  ================================================

Each cell gives one line for each check, with the state ``pass``, ``fail``
or ``not applicable`` and the reason in words. The command exits with 0
when nothing failed, 1 when a check failed, and 2 when a check could not
run.

Contents table
--------------

The table states what every cell must contain. It is written from each
primitive's parameters, or from a block's netlist, one entry per cell.

============  ===========================================================
Key           Meaning
============  ===========================================================
rings         closed rings by kind, for example ``{substrate = 1}``, or
              ``{}`` for none
rows          number of MOS device rows
supplies      nets on which a dummy's gate may sit
groups        matched groups, each a list of the nets that the members'
              drains are on, or their top plates in a MIM array
mim           for a MIM array only, its units with the dummies counted,
              the nets of the active top plates and the dummy net, for
              example ``{units = 24, dummy = "DUMMY", plates = ["TOP1",
              "TOP2"]}``. An array without dummies has no ``dummy``.
============  ===========================================================

A MIM array's entry lists no rings, no rows and no supplies.

A missing GDS, a file that is not GDS, a missing cell, a configured cell
without an entry, an entry for a cell that no configuration builds, an
entry with a missing, extra or mistyped key, and a group, plate or dummy
net that the layout does not have are errors, never a pass.

Checks
------

Ring closed
  The tap of each kind is merged, p-tap outside the n-well for substrate
  rings and n-tap inside it for n-well rings. A merged polygon with one hole
  is a closed ring. The number of closed rings of each kind must equal the
  table's. Every n-channel device must lie in the hole of a substrate ring
  and every p-channel device in the hole of an n-well ring, when the table
  lists a ring of that kind. Along each side of a ring, no stretch longer
  than the contact pitch of 0.36 µm may be without a contact. A ring with a
  gap is an open shape without a hole, so it shows as a missing closed ring,
  also where another ring of the cell is closed. A tap shape with more than
  one hole fails. The contact rule follows rectangular rings only, and any
  other ring shape fails.

Dummies present
  Devices of one polarity whose gates overlap in height and lie no more
  than 2 µm apart form a row. The number of rows must equal the table's.
  The outermost device at each end of a row must have its gate on one of
  the table's supplies and its source and drain on one net.

  In a MIM array, units whose heights overlap, directly or through other
  units, form a row, and units whose widths overlap form a column. Every
  row and every column that holds an active unit must begin and end with a
  dummy, and every dummy must be on the table's dummy net. An array whose
  entry has no dummy net fails when any unit is a dummy.

Centroids coincident
  A group is looked for in the rows that hold an active device on every
  one of its nets. The members of a group are the devices of those rows,
  dummies aside, that have their source or drain on the member's net, so
  that in a block a member's net may also reach devices elsewhere, as the
  TIA's IN reaches M1's source. Each member's centroid is the gate-area
  weighted mean of its gate centres. All members of a group must agree
  with the first to less than one grid step, 5 nm, in x and in y. A group
  that no row holds whole fails.

  A group whose nets are all top plates of active MIM units is matched on
  those units instead. Each member's centroid is the capm-area weighted
  mean of the centres of the active units on its net, under the same
  tolerance. A group that mixes top plates with other nets fails.

Top plates reached
  The number of units must equal the table's. Every unit's top plate must
  be on a labelled net, so that no plate floats. Every active unit's top
  plate must be on one of the table's plates, every dummy must be on the
  dummy net, and every plate must hold at least one active unit. Units on
  a cell without a ``mim`` entry fail.

The ring and dummy checks report ``not applicable`` only when the table
lists no ring or no row and the layout holds none. For a MIM array without
dummies, the dummy check is not applicable only when no unit is a dummy.
The centroid check is not applicable to a cell whose entry lists no group,
and the top plate check to a cell that neither lists nor holds a MIM unit.

MIM units
---------

Each MIM unit is one merged shape on capm, GDS layer 89/44. Its top plate
is the net of the capm, and its bottom plate the net of the metal3 under
its centre. Extraction joins capm to metal4 only through the via3 that lies
on the capm, and metal3 to metal4 through the via3 beside it. Capm never
joins the metal3 below it. Labels name nets on li1 and metal1 to metal4. A
unit whose two plates are on one net is a dummy, and any other unit is
active.

Limits
------

The checker extracts MOS devices and MIM units on capm only. Resistor
bodies, marked on the poly resistor layer, are cut out of the poly so that a
resistor's two heads stay two nets, and resistors, other capacitors and
bipolar devices are not checked. A capm shape that is not a rectangle fails
the top plate check, and the dummy and centroid checks wherever they would
place it.
