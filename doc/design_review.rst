Design review
=============

This table follows each finding of the plan's design review from its failing
case to the fix, to the test or run that covers it, and to its state in the
repository today. Rows 1 to 11 are the findings of the design review, with its
scale of critical, major and minor, and row R2-1 comes from a later review of
the plan in which nothing was simulated. A row marked pending is not built yet
and keeps the fix and the coverage that the plan gives.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 22 20 14

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - M2's current is the supply less VGS1 and VGS2, divided by R2, so it
       roughly doubles from the typical corner at 1.8 V to ``ff_hot_high``.
       With the 60 µA first planned, the supply current is 100 to 103 µA
       already at the typical corner and 1.98 V, and 135 to 144 µA at
       ``ff_hot_high``.
     - critical
     - M2 is sized at the corner where its current is largest, which gives
       about 30 µA at the typical corner. A ``pfet_01v8`` source beside R2 is the
       alternative. See the plan, section Budgets.
     - The ``idd`` and ``idd_mismatch`` rows at all six corners. The sizing
       report prints the predicted supply current at 1.98 V for each corner.
     - Pending.
   * - 2
     - ngspice gives the body of ``res_xhigh_po`` no thermal noise, because the
       body is a voltage-dependent expression. The noise row would leave out
       R1 and R2, about 28 % of the noise power, so a true 5.9 pA/√Hz would
       read 5.0 pA/√Hz.
     - major
     - The noise bench puts a noise-only pair across each string. The pair is
       a resistor of the string's value at the corner in parallel with a
       voltage-controlled current source of the opposite conductance. See the
       plan, section Budgets.
     - A unit test that holds a lone string with its pair to 4kT/R within
       5 %, and the ``noise_5m`` rows.
     - Pending.
   * - 3
     - The thesis's noise sum, equations A.32 to A.38, gives 8.45 pA/√Hz
       where ngspice gives 3.35 pA/√Hz for the same sizing. A.36 and A.37
       refer M2's noise through the open-loop gain and ignore the loop from
       M2 to M1, A.32 filters R1's noise with the wrong function, and the
       mirrored noise of M4 and all flicker noise are missing. A sizing from
       this sum would move M2's current the wrong way.
     - major
     - The thesis equations are implemented and compared as written, and the
       disagreement is recorded. The sizing uses a loop-aware model with the
       M4 and flicker terms, held to 15 % of ngspice. See the plan, section
       Sizing.
     - The term-by-term comparison of both models with ngspice ``.ac`` and
       ``.noise`` at the typical corner, with its result recorded in the sizing
       document.
     - Pending.
   * - 4
     - The gm/ID tables had no VSB axis, while M1 runs with VSB near 0.63 V.
       VGS1 is then 0.69 V rather than 0.57 V, so a sizing made at VSB = 0
       sets R2 about 20 % wrong, and every reported margin with it.
     - major
     - The tables are swept over VSB from 0 V to 0.9 V. M1 is looked up at
       VSB = V(IN), and its gmb enters Gm. See the plan, section Sizing.
     - A test that compares one table lookup at VSB = 0.6 V with a direct
       ngspice operating point.
     - Pending.
   * - 5
     - With the temperature coefficient of the model card, which ngspice
       drops, no value of R1 meets both rows. The gain needs R1 of at least
       10.6 kΩ at low resistors and 125 °C. With a 20 MHz input pole, the
       bandwidth needs R1 of at most 10.4 kΩ at high resistors and −40 °C,
       where M2's current and Gm are lowest.
     - major
     - The design target is an input pole of at least 30 MHz at ``ss_cold``. A
       study bench applies the drift at ``ss_cold`` and ``ss_hot``, records the
       result and lists any miss. See the plan, section Budgets.
     - The drift study run and its listed result.
     - Pending.
   * - 6
     - The layout checks rejected legal cells. Both branches of a 1 : 1
       mirror in one row cannot share a centroid, because odd counts sum to a
       half-integer. Odd counts per side cannot centre a two-dimensional pair.
       An end dummy that shares diffusion with a drain was neither shorted
       nor tied to a rail.
     - major
     - Odd counts are split into an even number of fingers, as in
       A A B B B B A A. ``__post_init__`` refuses every combination that
       cannot be centred. A dummy has its gate on the supply and its source
       and drain on one net. See the plan, section Primitive contract.
     - The ``ParameterError`` tests in ``tests/test_mirror.py``, and signoff's
       lvs and drc on the mirror grid of the primitives configuration. The
       centroid check on every grid cell and block is to follow.
     - Partly done. ``mazlay.primitives.Mirror`` splits units into fingers
       that share drains in pairs, for ``nfet_01v8`` and ``pfet_01v8``. It
       places the pairs as a palindrome, so that the centroid of every branch
       lies on the row centre. Its ``__post_init__`` raises ``ParameterError``
       for a branch with an odd finger count and for two branches with odd
       pair counts. Each end of the row carries a dummy whose gate, source
       and drain are on the row's source net S. The differential pair's
       even-count rule and the centroid check of the layout checker are
       pending.
   * - 7
     - The checker did not know what a cell should contain. A clean MIM array
       or resistor string, with no MOS device and no ring, would fail, and
       skipping empty checks would let a deleted or gapped ring pass in a cell
       with two rings. The fault entry called a make target that did not
       exist.
     - major
     - A table in ``tests/cases`` states what every cell must contain. A check
       that does not apply says so in words, and any count that differs from
       the table is an error. The checks run under ``make check-layout``. See
       the plan, section Own layout checks.
     - The ring-gap fault on a single-ring cell and on a two-ring block, and
       tests with a missing file, a missing cell and an unknown group.
     - Pending. The layout checker is not built yet and comes with the
       differential pair and the resistor string.
   * - 8
     - The OTA's common-mode loop lies wholly inside the cell. A signoff deck
       can probe inner nets but cannot split them, so the ``cm.pm`` figure
       could not be measured.
     - major
     - The break of the common-mode feedback is brought out as the ports CMO
       and CMI. The ``cm`` bench joins them through its probe, and a wire joins
       them everywhere else. See the plan, section The fully differential
       OTA.
     - The ``pm_cm`` row at every corner.
     - Pending.
   * - 9
     - The OTA was sized at the nominal corner. With gm1 = 0.31 mS and
       Cc = 1 pF, the unity-gain frequency is 49 MHz at the typical corner
       and about 36 MHz at ``ff_hot_low``, and the phase margin falls to about
       57° at the low-capacitance corners.
     - minor
     - gm1 is at least 0.43 mS at 27 °C, and the second stage has a gm near
       5.3 mS with about 0.45 mA per side. See the plan, section The fully
       differential OTA.
     - The OTA's four stretch rows at all eight corners.
     - Pending.
   * - 10
     - Three parallel sign-off runs of 20 minutes each on 2 cores fill the
       whole 60 minutes of CI and leave no time for install, tables, build
       and tests.
     - minor
     - The whole of CI is held to 45 minutes on 2 cores as measured, and the
       primitive grid to about 30 cells. See the plan, section Sign-off and
       CI.
     - The time stamps of the CI log.
     - Open. The primitives configuration runs in CI. The TIA and OTA
       configurations have no cells yet, so the budget is judged from the
       time stamps once the blocks exist.
   * - 11
     - OUT follows VDD through R1, so the supply rejection of this topology
       is about 0 dB at the typical corner, far below the stretch row.
     - minor
     - No change to the circuit, because the topology sets the rejection.
       The row stays, is measured and printed, and the datasheet states the
       reason. See the plan, section Budgets.
     - The ``psrr_100k`` stretch row.
     - Pending.
   * - R2-1
     - The OTA can latch at power-up in unity feedback. With an NMOS input
       pair, PMOS loads and PMOS second stages, outputs at 0 V hold the
       inputs at 0 V and the pair is off. The loads then pull the first-stage
       outputs to VDD, which turns the second stages off, and their current
       sinks hold the outputs at 0 V. Only leakage can bring the first-stage
       outputs down. A PMOS pair latches at VDD in the same way. Every OTA row
       planned so far is an operating point or a small-signal analysis, which
       may find the good state.
     - not rated
     - Devices beside the input pair carry the tail current while the inputs
       sit at a rail, and are off when the inputs are at 0.9 V.
     - A power-up transient in unity feedback without nodesets at every
       corner, as a row of the project's own.
     - Pending. The OTA does not exist yet.

Cases that held
---------------

The design review also worked the cases below, and each of them held. The
project has not run them again, because the TIA is not built yet.

* Cutting the load resistor to six of its ten segments gives 76.0 dBΩ, which
  fails ``zt_10k``.
* Widening the input current source eightfold gives 13.7 to 17 pA/√Hz, which
  fails ``noise_5m``.
* Cutting the MIM unit spacing to 0.84 µm breaks rule capm.2a.
* A step that cuts M1 off still slews at 1.12 V/µs.
* Equation A.28 of the thesis matches ngspice to within 0.02 dB.
* The TIA has no state with zero current, and it showed no peaking at any
  corner.
* The area of the TIA comes to about 1000 µm².
