Design review
=============

This table follows each finding of the plan's design review from its failing
case to the fix, to the test or run that covers it, and to its state in the
repository today. Rows 1 to 11 are the findings of the design review, with its
scale of critical, major and minor, and row R2-1 comes from a later review of
the plan in which nothing was simulated. Rows 12 and 13 were found when a
second bench, written apart from the project's, ran the sized schematic at
every locked corner, and row 14 when the TIA's mismatch samples were run at
every corner and not only at the typical one. Rows 15 and 16 came from
simulating the TIA's extracted netlist, and row 17 from the MIM array's.
Row 23 came from a mismatch draw of the signed-off TIA at every corner,
row P1 from one of the primitives' mirrors, rows 24 to 28 from the
plan's review of the OTA's common-mode loop, and row 36 from running the
OTA with its strings' thermal drift.
Rows 18 to 22 and 29 to 32 of the plan's review belong to the TIA's
revisions for the resistors' drift and for the slew, and rows 33 to 35 to
the OTA's mismatch draws. None of them is in this table yet, and
``signoff/pending`` lists what each leaves to build. A row marked pending
is not built yet and keeps the fix and the coverage that the plan gives.
The findings of rows 1 to 11 and R2-1 quote the plan's review, which
simulated nothing. Every other figure names the run that made it, or the
section of the manual that does.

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
     - Done on the schematic. ``python -m mazlay size`` sets M2's current at
       the corner where it is largest, which is ``ff_hot_high``, and gives
       29.5 µA at the typical corner. It predicts the supply current at
       1.98 V at every corner, 77.4 µA at ``ff_hot_high`` as simulated and
       90.0 µA with the drift of R1 and R2. In ``signoff run
       signoff/tia.toml`` of 2026-12-23 the supply bench reads 48.4 µA to
       77.5 µA over the six corners, at most 61.3 µA over 20 samples at the
       typical corner and at most 79.0 µA over 20 samples at
       ``ff_hot_high``, and the drift study reads at most 90.1 µA, at
       ``ff_hot_high``.
       After extraction, ``signoff run signoff/tia.toml`` of 2026-12-23 at
       02:30 UTC reads 48.1 µA to 76.8 µA over the six corners, and the rows
       hold. See the TIA's datasheet, sections Results and Drift study.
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
     - Done. The pair is in
       ``benches/common/noise_pair.sp``, and ``tests/test_noise_pair.py``
       holds R1's string with its pair to 4kT/R within 5 %, and fails a case
       just outside 5 % and a missing string value. The heads of the card
       that signoff simulates are plain resistors with their own noise,
       12.9 % of the power at R1's point, so the pair's resistor is the
       string's value divided by the body's share. The noise bench puts a
       pair across R1 and R2, each from the value of a copy of its string
       measured in the same run, and reads 3.28 to 4.42 pA/√Hz over the six
       corners on the schematic, and 3.30 to 4.45 pA/√Hz on the extracted
       netlist in ``signoff run signoff/tia.toml`` of 2026-12-23 at
       02:30 UTC. See the TIA's datasheet, section Benches.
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
     - Done. On the committed sizing, ngspice gives 3.73 pA/√Hz at 5 MHz, the
       sizing model 3.76 pA/√Hz and the thesis's sum 9.53 pA/√Hz, 2.55 times
       high. Every term of the sizing model lies within 9 % of ngspice's.
       ``tests/test_sizing.py`` holds the sizing model to 15 % and lists the
       thesis's sum as a miss. See the sizing document, section Comparison
       with ngspice.
   * - 4
     - The gm/ID tables had no VSB axis, while M1 runs with VSB near 0.63 V.
       VGS1 is then 0.69 V rather than 0.57 V, so a sizing made at VSB = 0
       sets R2 about 20 % wrong, and every reported margin with it.
     - major
     - The tables are swept over VSB from 0 V to 0.9 V. M1 is looked up at
       VSB = V(IN), and its gmb enters Gm. See the plan, section Sizing.
     - A test that compares one table lookup at VSB = 0.6 V with a direct
       ngspice operating point.
     - Done. The tables are swept over VSB from 0 V to 0.9 V, and the sizing
       looks M1 up at VSB = V(IN), 0.631 V at the typical corner, with gmb1
       in Gm. ``tests/test_gmid.py`` holds a lookup at VSB = 0.6 V to a direct
       operating point within 2 %. The solved bias agrees with ngspice's
       operating point of the whole TIA to 0.1 mV at IN.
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
     - Done, with the design target open. The sizing report gives R1's
       window as simulated, 8.50 kΩ to 12.84 kΩ, and with the card's drift,
       10.38 kΩ to 11.14 kΩ, and R1 is 10.46 kΩ. ``make drift`` of
       2026-12-23 ran the schematic with R1 and R2 drifting as the card
       says: ``zt_10k`` is 77.06 dBΩ at ``ss_hot`` and ``bw_3db`` 5.51 MHz at
       ``ss_cold``, so every row holds and none is listed. The input pole at
       ``ss_cold`` is 18.0 MHz, short of the 30 MHz target, which stays in
       ``signoff/pending``. See the TIA's datasheet, section Drift study.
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
     - The ``ParameterError`` tests of the mirror and the differential pair,
       signoff's lvs and drc on their grid points in the primitives
       configuration, and the centroid and dummy checks of ``make
       check-layout`` on every grid cell.
     - Done. ``Mirror`` splits units into fingers that share drains in
       pairs and places the pairs as a palindrome, so that every branch has
       its centroid on the row centre. ``DiffPair`` takes only even unit
       counts per side and swaps the sides between its two rows, so both
       centroids coincide in x and y. Both refuse every count and finger
       combination they cannot centre. A mirror's dummies have gate, source
       and drain on S. A pair's dummies stand on their own diffusion with
       every terminal on B, because signoff's LVS keeps a device whose gate
       is on B while its source and drain are on S. The layout checker finds
       the centroids of every matched group within 0.0 nm on all grid cells
       in the run of ``make check-layout``.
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
     - The ring-gap fault, planted as two ``[[fault]]`` entries on a
       single-ring mirror and on a grid cell that holds an nfet mirror in its
       substrate ring beside a pfet mirror in its n-well ring. The tests in
       ``tests/test_layoutcheck.py`` with a missing GDS, a missing cell, a
       garbled table entry and a group net that the layout lacks.
     - Done. ``mazlay.layoutcheck`` reads the contents of every cell from
       ``tests/cases/layout_contents.toml``, and ``make check-layout`` runs it
       on every configured cell. A check with nothing to judge says why in
       words. The planted gap opens only the substrate ring, so in the
       two-ring cell the n-well ring stays closed and the check still fails
       on the count of closed substrate rings. The three MIM arrays of the
       grid have entries of their own, with their unit count, plate nets and
       dummy net, and pass all four checks.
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
     - Done on the schematic. ``fd_ota``'s schematic brings the break out
       as CMO, the error amplifier's diode, and CMI, the loads' gates. The
       ``cm`` bench joins them through its probes, and the ``diff`` and
       ``power_up`` benches join them with a wire. Rows 24 to 28 give the
       figure that the row now reads.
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
     - Done on the schematic for three rows. ``python -m mazlay size ota``
       sizes the OTA at all seven corners of the specification and gives
       gm1 = 0.56 mS at 27 °C with Cc = 1.181 pF. The nulling string's zero
       cancels the second pole, so the second stage needs less than the
       plan's 5.3 mS, and it carries 388 µA a side at the typical corner,
       which the sizing reads from an ngspice run of the sinks. In the
       sign-off run that ended at 17:37 UTC on 2026-12-24 the crossover
       reads 66.7 MHz to 125 MHz, the phase margin 69.5° to 85.7° and the
       gain 67.8 dB to 71.4 dB over the seven corners, and ``pm_cm`` reads
       57.9° to 73.6°. See the OTA's datasheet, section Results on the
       schematic.
   * - 10
     - Three parallel sign-off runs of 20 minutes each on 2 cores fill the
       whole 60 minutes of CI and leave no time for install, tables, build
       and tests.
     - minor
     - The whole of CI is held to 45 minutes on 2 cores as measured, and the
       primitive grid to about 30 cells. See the plan, section Sign-off and
       CI.
     - The time stamps of the CI log.
     - Open until the OTA is laid out. With the TIA laid out and signed
       off on its extracted netlist, ``.ci/run`` on a clean clone of commit 4f2164d,
       held to 2 cores, ran from 02:34:58 to 02:46:27 UTC on 2026-12-23, in
       11 min 29 s. The tests and the table sweep took 4 min 7 s, and the
       three sign-off runs together 7 min 5 s. With the three MIM arrays
       added to the grid, the same run on a clean clone of commit 70e6854
       took 13 min 48 s, from 04:04:51 to 04:18:39 UTC, of which the
       sign-off runs took 8 min 31 s. With the ac and psrr benches back on
       the default solver, the same run on a clean clone of commit 7ec9911
       took 15 min 56 s, from 08:53:53 to 09:09:49 UTC, of which the
       sign-off runs took 11 min 42 s. With the two mirrors' mismatch rows
       at three corners and 120 and 300 samples, the same run on a clean
       clone of commit fc764e9 took 25 min 58 s, from 13:18:19 to
       13:44:17 UTC, of which the sign-off runs took 19 min 17 s and the
       primitives' benches 612 s. With the OTA's schematic and its
       ``diff`` and ``power_up`` benches at seven corners, the same run on
       a clean clone of commit 53bc58b took 24 min 54 s, from 16:38:39 to
       17:03:33 UTC. The tests took 5 min 42 s, the sizing of both blocks
       39 s and the three sign-off runs together 18 min 33 s, of which the
       OTA's took 6 min 45 s (229 s of benches and 176 s for its fault).
       With the OTA's ``cm`` bench and its offset rows at three corners,
       the same run on a clean clone of commit 0d778f0 took 36 min 10 s,
       from 20:55:46 to 21:31:56 UTC. The tests took 2 min 35 s, and the
       three sign-off runs together about 27 min, of which the OTA's
       spent 928 s on its benches and 185 s on its fault. The OTA's
       layout and extracted netlist will add their share.
   * - 11
     - OUT follows VDD through R1, so the supply rejection of this topology
       is about 0 dB at the typical corner, far below the stretch row.
     - minor
     - No change to the circuit, because the topology sets the rejection.
       The row stays, is measured and printed, and the datasheet states the
       reason. See the plan, section Budgets.
     - The ``psrr_100k`` stretch row.
     - Done. The psrr bench reads 0.003 dB to 0.008 dB over the six
       corners on the schematic, and 0.003 dB to 0.009 dB after extraction,
       in the runs of ``signoff run signoff/tia.toml`` of 2026-12-23.
       The TIA's datasheet gives the reason, and ``signoff/pending`` lists
       the stretch row with its figure.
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
   * - 12
     - ngspice can settle on a false DC solution with the ``res_xhigh_po``
       card, whose body is an expression of its own voltage. At ``ss``,
       125 °C, low resistors and 1.98 V, the conditions of the ``idd`` row
       at ``ss_hot``, a plain ``op`` gave 5.9 mA with G1 at −1.06 V and R2's
       inner nodes near 1.7·10¹⁵ V, where a sane start gives 71.5 µA.
     - major
     - Every bench steers its solve and prints ``rail_excess``, the
       distance of its furthest node outside the rails, which a row of its
       configuration holds. The primitives' benches start from a
       ``.nodeset``, and the TIA's ramp their sources up from zero, as row 14
       describes. See the chapter Benches.
     - ``tests/test_operating.py`` runs the supply bench at ``ss_hot`` with
       and without the steering. The rows ``*_operating_point`` of the
       primitives and the TIA.
     - Done for the benches that exist. The mirror, source, resistor and
       all five TIA benches are steered and their rows hold at every corner
       and sample. Since the schematic carries junctions, the unsteered
       false solution appears at 1.62 V and no longer at 1.98 V, and the
       1.98 V case stays in the tests as an expected failure. The TIA's
       crossings found two more false solutions. One was mended at first
       by nodesets on the strings' junctions and is now left to source
       stepping, and the other by copies of the strings fed with a current.
       Two rows keep those cases. See the TIA's datasheet, section
       Crossings.
   * - 13
     - The transistor primitives wrote zero drain and source area and
       perimeter, so no schematic bench saw the junctions. G1, loaded by
       M1's 115 fF of gate, is the TIA's node most sensitive to them.
     - minor
     - Each finger's ``AD``, ``AS``, ``PD`` and ``PS`` come from its drawn
       strips, a shared strip split between its fingers. See the chapter
       Primitives, section Source and drain junctions.
     - ``tests/test_junctions.py`` against a hand calculation, Magic's
       extraction of seven grid cells, and LVS over the grid.
     - Done. The values equal Magic's on every active finger extracted. The
       junctions move the TIA's simulated bandwidth and noise by less than
       0.02 %, so the sizing model takes no junction term. See the sizing
       document, section Comparison with ngspice.
   * - 14
     - At ``ss_cold`` with mismatch, 11 of 100 ac runs and 16 of 100 noise
       runs of the TIA's schematic stopped with ``2 out of range for ^`` in
       a string's body during the first Newton iterations of ``op``. Out of
       the kit's compatibility mode, 7 of those 27 runs still stopped,
       though sample 3 ran clean. gmin stepping then found the physical
       solution, but signoff voids a run in which ngspice printed an error,
       so the rows went unmeasured there. ``noopiter`` alone left 2 of 200.
       The other five corners voided nothing.
     - major
     - The TIA's benches ramp their sources up from zero with
       ``.option noopiter gminsteps=0`` and carry no nodeset. Mismatch rows
       of the project's own hold each binding row at the corner where it
       comes closest to its limit. mazlay's own ngspice runs load the kit's start-up file, so
       they run in the mode that signoff runs in. See the chapter Benches.
     - ``signoff sim signoff/tia.toml ac noise supply --schematic
       --samples 100`` at each of the six corners, now ``make mc-corners
       N=100`` on both netlists, recorded in the TIA's datasheet, section
       Mismatch. The rows ``*_mismatch_ss_hot``, ``*_mismatch_ss_cold``,
       ``*_mismatch_ff_hot_low`` and ``*_mismatch_ff_hot_high`` in every
       ``signoff run``. ``tests/test_operating.py`` runs the failing sample.
     - Done. The six runs of 2026-12-23 at 01:00 UTC voided none of their
       1830 runs on the schematic, and the new rows hold there and after
       extraction. The gm/ID tables were swept again in the kit's mode, and
       the sizing record moved by 0.09 % in M2's current alone. The ac
       bench later took the KLU solver, and the same draw at ``ss_cold``
       then voided 8 of 100 ac runs for another reason, which row 23
       covers. See the chapter Benches, sections Simulator mode and
       Mismatch at every corner.
   * - 15
     - On the netlist that Magic extracts with wire resistance, R1 reads
       5.7 % above the schematic's string at the typical corner, which is
       the 0.48 dB by which the transimpedance there exceeds the
       capacitance-only netlist's. The R+C netlist that ``signoff run
       signoff/tia.toml`` extracted on 2026-12-23 at 12:55 UTC holds a
       resistor of 61.87 Ω at each junction of two segments, for Magic's
       own poly contacts and the local interconnect over the heads, while
       the card's head resistance already holds the contact. The
       transimpedance reads 0.42 dB to 0.57 dB high and the bandwidth
       4.1 % to 6.1 % low against the schematic over the six corners, in
       the runs that the TIA's datasheet, section Cost of extraction,
       names.
     - minor
     - The rows stay on the R+C netlist, as the specification asks, and
       the datasheet gives the figures on the capacitance-only netlist
       beside them, where the least transimpedance is the schematic's
       78.80 dBΩ. ``make capacitance`` runs that netlist.
     - The run of ``make capacitance`` recorded in the TIA's datasheet,
       section Cost of extraction.
     - Done. The capacitance-only netlist reads within 0.3 % of the
       schematic at every corner, so the whole cost of the R+C netlist is
       the strings' added resistance, and every row holds on both.
   * - 16
     - On the R+C netlist, with about 11,000 resistors, one transient run
       of the TIA took 226 s with ngspice's default solver, and the whole
       ``signoff run signoff/tia.toml`` took 37 minutes of processor time,
       which on 2 cores would take about half of the CI budget.
     - minor
     - The ac, tran and psrr benches use the KLU solver. The noise bench
       keeps the default, because ngspice refuses a noise analysis under
       KLU.
     - Two whole sign-off runs, before and after the change, compared figure
       by figure. The CI log's time stamps.
     - Done for the transient bench, which alone keeps KLU. The two runs
       of 2026-12-23 at 02:21 and 02:25 UTC gave the same 335 figures, as
       the chapter Benches, section Solver, records with the times of one
       run under each solver. The ac and psrr benches went back to the
       default solver for the reason that row 23 gives.
   * - 17
     - On the netlist that Magic extracts, the 1 : 1 MIM array reads 4.6 %
       above the card between TOP1 and BOT1 at the typical corner, the
       ``card_error_1`` of ``signoff run signoff/primitives.toml`` on
       2026-12-23 at 12:55 UTC. Magic counts the metal4 over
       metal3 across every unit's capm at 84.03 aF/µm², because its
       extraction style keeps capm on a plane outside the order of planes
       that shield one metal from another. In the part the capm plate lies
       between the two metals.
     - minor
     - The prediction that the row ``mim_capacitance`` holds is the card's
       value plus this overlap, both read from the kit's files, and the
       bench prints the error against the card alone beside it. A block
       that sizes a capacitor from the card must allow for the extra 4 %
       in its extracted netlist.
     - ``tests/test_cap_mim.py`` and ``tests/test_capacitance.py``, and the
       MIM bench in every ``signoff run signoff/primitives.toml``.
     - Done. The remaining wiring reads 0.48 %, the ``error_1`` of the
       same run at the typical corner. See the chapter Primitives, sections
       Capacitance prediction and MIM capacitance.
   * - 23
     - On the schematic at ``ss_cold``, 8 of 100 ac runs gave no figure.
       In sample 11 the bench's ``op`` was right and its rail guard
       passed, but the ``ac`` solved its operating point again from the
       ``op``'s solution and landed on a false one, with G1 at −0.954 V,
       IN at 0 V and OUT at VDD, so ``zt_10k`` read −48 dB. With ``reset``
       before the ``ac`` the same draw gave 81.62 dBΩ and 6.19 MHz. The
       guard checked a different solution from the one that the figures
       came from, and a false solution with a plausible figure would have
       passed.
     - major
     - Every bench runs ``reset`` before each analysis, so that the
       analysis solves from the state in which its ``op`` started. The ac
       and noise benches keep each analysis's own solution with
       ``.option keepopinfo`` and print it, and the transient's is read
       from ngspice's log. ``python3 -m mazlay.operating`` prints
       ``op_shift``, the greatest difference from the guarded ``op``, and a
       row ``*_analysis_point`` holds it to at most 10 mV beside every rail
       row. With the ``reset`` alone, 200 samples at ``ss_cold`` under KLU
       still gave no figure in 8 runs, because KLU's source stepping ended
       on a false solution in the ``op`` itself or stopped on an error. The
       ac and psrr benches therefore run on ngspice's default solver again,
       as the noise bench always did. See the chapter Benches, sections
       Analyses on the guarded point and Solver.
     - Samples 11 and 102 as cases in ``tests/cases/ac_ss_cold``, run in
       ``tests/test_operating.py`` with the bench as it is and with the
       patch ``tests/faults/ac_klu_no_reset.patch``, which puts KLU back and
       takes the ``reset`` out. A stand-in with two solutions, one chosen
       by a nodeset, on which a planted ``alterparam`` moves the analysis to
       the other. ``make mc`` with 200 samples and ``make mc-corners
       N=100``.
     - Done. On both cases the bench reads the physical point and both
       guards read 0. With the patch, sample 11's ``ac`` lands on G1 at
       −0.954 V and ``op_shift`` fails, and sample 102's ``op`` lands on
       G1 at −0.956 V while its ``ac`` gives plausible figures, and both
       guards fail. ``make mc`` on 2026-12-23 at 08:31 UTC voided none of
       its 200 samples at any of its corners, and ``make mc-corners
       N=100`` none of its 1830 runs on either netlist. See the TIA's
       datasheet, section Mismatch.
   * - P1
     - The mismatch rows of the 1 : 4 nfet mirror and of the long 1 : 1
       mirror ran 20 samples at the typical corner only. At ``ss_cold``,
       where the reference's gm/ID is highest, ``signoff sim
       signoff/primitives.toml mirror source --samples 20 --corner
       ss_cold,ff_hot_high`` read 15.33 % against the ±15 % of
       ``mirror_mismatch`` and 3.63 % against the ±4 % of
       ``source_mismatch``. With 100 samples and ``--seed 7`` the same
       rows read 11.54 % and 3.40 %, so the miss was the spread of a
       20-sample figure, about 16 %, on a row with 27 % of room.
     - minor
     - Both rows and their two guard rows run at ``tt``, ``ss_cold`` and
       ``ff_hot_high``, with 120 samples for the 1 : 4 mirror and 300 for
       the 1 : 1 mirror, so that the spread of each 3σ figure is at most a
       quarter of the room between its hand figure at ``ss_cold`` and its
       limit. The Pelgrom estimate of the chapter Primitives gives the
       error at each of the three corners from the gm/ID that signoff
       reports there.
     - The rows ``mirror_mismatch`` and ``source_mismatch`` at three
       corners in every ``signoff run signoff/primitives.toml``. A second
       draw with ``--seed 7``, outside the sign-off.
     - Done. ``signoff run signoff/primitives.toml`` on 2026-12-23 at
       12:55 UTC read 13.29 % and 3.69 % at ``ss_cold``, and the
       draw with ``--seed 7`` read 11.52 % and 3.47 %. Both rows hold at
       every corner. See the chapter Primitives, sections Pelgrom
       estimate, Sample count and Mismatch results.
   * - 24
     - With unity feedback the input common mode follows the output's, so
       the tail closes a second, positive common-mode loop through both
       stages. The return ratio at the CMO and CMI break reads 180° at
       10 Hz and holds a pole in the right half plane, so its Bode margin
       is not defined.
     - major
     - ``cm.pm`` is the margin of L = T_held − 1 + T_held / T_real, the
       loop whose characteristic equation is the closed loop's. See the
       plan, section The fully differential OTA.
     - The ``cm`` bench at every corner. ``tests/test_common_mode.py``
       holds L to T_held − A_i on a hand case of two loops, and a stand-in
       of those loops run through the bench to the hand margin within
       0.3°. The inner loop taken as negative reads 27° higher there.
     - Done on the schematic. On ``fd_ota`` the return ratio on the real
       wiring reads 180° at 10 Hz at every corner, as the plan foretold.
       In the sign-off run that ended at 17:37 UTC on 2026-12-24,
       ``cm.pm`` reads 57.9° at ``ss_hot`` to 73.6° at ``ss_cold``. The
       first sizing read 12.6° at ``tt`` with a crossover of 23 MHz. The
       221 kΩ sense strings against the error amplifier's gate put a pole
       near 16 MHz by hand, and 250 fF across each string lifted the same
       bench to 65.7°. Each sense string is now bypassed by a MIM
       capacitor at least as large as that gate. See the OTA's datasheet,
       section Common-mode loop.
   * - 25
     - The first fix measured the inner gain with CMO joined to CMI, which
       reads A_i / (1 + T_held) and could never exceed one.
     - major
     - A_i is read with CMI held for ac by 1 GH and 1 F.
     - ``cm.inner_gain`` at every corner. The stand-in reads 50 with CMI
       held and A_i / (1 + T_held) with CMO joined to CMI, within 0.1 %.
       On the schematic at ``tt`` the held reading agrees with
       1 − T_held / T_real from the two breaks within 1 %.
     - Done on the schematic. ``cm.inner_gain`` reads 94.5 at
       ``ff_hot_low`` to 266 at ``ss_cold`` in the same run, so the inner
       loop is positive and far above one, as in the plan's reference.
       With CMI held the inner loop runs away in a transient, so the bench
       shrinks the hold to a wire before its step. The stand-in showed
       this, when ngspice stopped its first transient on a time step too
       small.
   * - 26
     - The first fix judged the row on T_held, which the closed loop's
       characteristic equation shows to overstate the margin.
     - major
     - ``cm.pm`` from L, and T_held's margin printed as ``held_pm``.
     - The ``cm`` bench at every corner.
     - Done on the schematic. ``held_pm`` reads 1.6° to 2.7° above
       ``cm.pm`` over the seven corners in the same run, less than the
       plan's 7° to 13° for its reference. The cause of the difference was
       not studied.
   * - 27
     - A third common-mode loop through the bias line peaks T_held and can
       put a pole pair in the right half plane, and an unwrapped margin
       then passes.
     - major
     - No bench grounds the bias line. A loop figure fails on a rise of more
       than 1 dB or a phase rise of more than 90° below its crossover, and
       margins are wrapped.
     - ``tests/test_loop.py`` and a planted resonance in
       ``tests/test_common_mode.py``, which fails. The ``cm`` bench at
       every corner, each of its three copies fed by its own 20 µA.
     - Done on the schematic. Neither L nor T_held shows a rise at any
       corner in the same run. The bias node is the reference diode of
       two 15.2 µm units, and no bench decouples it.
   * - 28
     - A step of VCM measures the path from VCM to the outputs, not the
       loop's damping.
     - major
     - A 10 mV step in the probe source on the real wiring, read at CMO.
     - ``cm.step_overshoot`` at every corner. The stand-in reads the hand
       overshoot of its closed loop within 2 %, and planted second-order
       steps read exp(−πζ / √(1 − ζ²)) within 0.1 %.
     - Done on the schematic. The overshoot reads 4.1 % at ``ss_cold`` to
       11.9 % at ``ss_hot`` in the same run, in the order of the margins.
   * - 36
     - With the strings' thermal drift, which ngspice drops, the margin fell
       to 57.8° at ``ss_cold``.
     - minor
     - The sizing judges the drift. Cc 1.181 pF, nulling 1.2 µm.
     - Row ``pm_diff_drift_ss_cold``, ``make drift``.
     - Done on the schematic, 65.5° to 80.9°.

Found while building the primitives
-----------------------------------

Building the primitives showed four statements of the plan to be wrong or
incomplete. Each is handled where it arises, and none changes a limit.

* signoff's LVS drops a dummy only when its gate, source and drain are all
  on one net. A dummy with its gate on B and its source and drain on S is
  kept as a device, so the differential pair's dummies stand on their own
  diffusion with every terminal on B.
* signoff simulates the kit's combined library, whose ``res_xhigh_po`` card
  differs from the older one. Its two heads are plain resistors, with
  thermal noise and a temperature coefficient of −4.3·10⁻⁴ per kelvin, and
  only the body lacks both. The noise-only pair therefore restores the
  body's share alone, and the drift study must leave the heads' drift to
  ngspice. At the resistor corners the body moves by 15 % and the heads by
  12.5 %.
* signoff's LVS compares the merged length of a string, although the plan
  says it does not compare resistor bodies. With the TIA's fault
  ``load_cut`` applied to a copy, which draws R1 with six of its ten
  segments, ``signoff run signoff/tia.toml --only lvs`` failed on
  2026-12-23 with R1 at L = 6.75 µm in the schematic and 4.05 µm in the
  layout. A change within LVS's tolerance still passes, and the resistor
  bench catches it.
* Magic's extraction with wire resistance adds the head contacts that the
  card already holds, which row 15 measures on the TIA. The primitives'
  strings are therefore extracted with capacitance only.

Cases that held, and one that did not
-------------------------------------

The design review also worked the cases below. Each names the run that
repeats it. All held but the slew.

* Cutting the load resistor to six of its ten segments gives 76.0 dBΩ by
  the plan's review, which fails ``zt_10k``. Drawn so in the layout, as
  the fault ``load_cut`` of ``signoff/tia.toml`` plants it, it failed
  ``zt_10k`` in the fault check of ``signoff run signoff/tia.toml`` on
  2026-12-23 at 12:55 UTC. The TIA's datasheet, section Planted faults,
  gives its figures.
* Widening the input current source eightfold gives 13.7 to 17 pA/√Hz by
  the plan's review, which fails ``noise_5m``. Drawn so, as the fault
  ``source_wide`` plants it, it failed ``noise_5m`` in the same run.
* Cutting the MIM unit spacing below 0.84 µm breaks rule capm.2a. The
  fault ``mim_space`` of ``signoff/primitives.toml`` draws one dummy's
  capm 0.80 µm from the next, and its entry passes only when capm.2a
  fires, as it did in ``signoff run signoff/primitives.toml`` on
  2026-12-23 at 12:55 UTC.
* Equation A.28 of the thesis gives ``zt_10k`` within 0.01 dB of
  ngspice at the typical corner, in the comparison that ``make size``
  runs. See the sizing document, section Comparison with ngspice.
* The TIA has no state with zero current, and it showed no peaking. The
  ``peaking`` row held at every corner in ``signoff run
  signoff/tia.toml`` on 2026-12-23 at 12:55 UTC.
* The area of the TIA comes to about 1000 µm² by the plan's review. The
  same run reports 1027.4 µm² as drawn.
* The plan's review expected a step that cuts M1 off to slew at
  1.12 V/µs, above the 1 V/µs of the stretch row. This case did not
  hold. After extraction the transient bench reads 0.83 V/µs at
  ``ss_hot`` in the same run, so the stretch row is missed and stands in
  ``signoff/pending``. The TIA's datasheet, section Results, gives the
  reason.

signoff plants six faults on every run, two in ``signoff/tia.toml`` and
four in ``signoff/primitives.toml`` from three patches, as the fault
tables of the TIA's datasheet and of the chapter Primitives list them.
The unit tests apply one more, ``tests/faults/ac_klu_no_reset.patch``, as
row 23 describes.
