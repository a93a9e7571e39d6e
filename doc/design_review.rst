Design review record
====================

"Design review of the architecture" reviewed the plan "Sahmir architecture"
once, before any design work. Three reviewers had only the requirements and the
plan. One looked for faults in ordinary operation, one at limits, errors and
mode changes, and one against the budgets. Each worked concrete cases from the
kit's models and single-device ngspice operating points, and the findings were
checked against schematic runs of the whole mirror with ideal sinks at tt. The
plan was then fixed, and no requirement was eased. This record keeps each
finding with its fix and with what covers it in the project now.

Findings of the review
----------------------

The bulk-driven mirror is sized and has a schematic and its DC benches, so
the findings that a schematic can show are covered by tests. The rest are held
by pending rows until the layout, the power-down benches and the study exist.
The sizing tests are in ``tests/test_bdrc_sizing.py`` and the tests of the
``dc_out`` bench in ``tests/test_dc_out_bench.py``.

.. list-table::
   :header-rows: 1
   :widths: 4 8 32 32 24

   * - number
     - severity
     - finding
     - fix in the design
     - covered now
   * - 1
     - critical
     - With every gate at VSS, M3 cannot saturate while its drain stays within
       a safe forward bias of X, so its gain is below one and Rout at
       Vout = 0.6 V is about 0.17 MOhm.
     - VG is set by a diode-connected PMOS replica at about 0.2 V of
       overdrive, so that M1, M2, M3, M5 and M6 saturate. The literal VSS case
       stays as a schematic study case.
     - ``test_a3_from_operating_points_agrees_with_the_schematic`` and
       ``test_hand_rout_agrees_with_the_small_signal_run``. The VSS case is
       held by ``sahmir:bdrc:study:vss_case``.
   * - 2
     - critical
     - The mismatch budget held only the threshold terms of M3 and M6, yet
       1% of sink mismatch moves X by about 21 mV, which costs 8.9% of Iout
       while M2 is in triode.
     - M2 and M5 saturate, so X against Y acts only through the Early voltage.
       The sizing code budgets the sink, current-factor, width and length terms
       from the kit's mismatch figures, for a true three sigma of 2.4%.
     - ``test_every_mismatch_term_is_printed`` and
       ``test_a_budget_line_prints_its_shortfall``, and the mismatch row at 30
       samples on the schematic in CI.
   * - 3
     - critical
     - The power-down switch grounded the sink gate line, which IBIAS alone
       recharges at enable in microseconds against a settling row of 500 ns.
     - The sink gate line stays biased, and power-down opens the sink drains
       instead. The settling budget is split over the VG line, the wells at A,
       B and IIN, and the output.
     - The enable bench is not written. The pending row
       ``bdrc:spec:settling`` holds it.
   * - 4
     - major
     - At ff and 125 C a minimum lv NMOS pull-down leaks 2.1 nA, which uses up
       the 10 nA power-down row before the sinks, the replica and the path
       through M2 and M1 are counted.
     - Every switch that is off in power-down is a stack or has a long channel.
       The budget has a subthreshold line, and gate tunnelling is taken from
       the power-down node voltages.
     - The power-down bench is not written, and the switches are
       placeholders. The pending rows ``bdrc:spec:powerdown`` and
       ``sahmir:bdrc:powerdown_switches`` hold it.
   * - 5
     - major
     - The gain error is read at Vout = 0.6 V while the input sits near 0.8 V,
       which at 2 MOhm costs 1% by itself, and M4 at a small VSD needs more
       drive than its bulk bias gives.
     - The Rout target is 10 MOhm, and M4 is wider than M1 so that B equals A
       at Vout = 0.6 V.
     - ``test_a_equals_b_at_the_test_point``, and the gain_error row on the
       schematic at every corner in CI.
   * - 6
     - major
     - Current into the A and B wells flows in the 1 uA sink legs and moves X
       by that current over gmb3, so 10 nA there shifts X by 15.6 mV.
     - The sizing code caps the forward bias of M1 and M4 so that this term
       stays inside the well-current line of the gain budget.
     - ``test_well_forward_bias_is_capped`` at ff_hot and
       ``test_well_cap_stops_at_the_budget``, and the well_current row on the
       schematic at every corner in CI.
   * - 7
     - major
     - Sign-off renumbers the devices of the extracted netlist, so a plain
       deck that names one device for ``ibe`` stops ngspice and voids every
       figure of the run.
     - ``dc_out`` is a command bench for ``bdrc`` that reads the netlist, sums
       ``ibe`` of every PMOS on a signal well, and keeps the locked figure
       names.
     - ``test_well_current_follows_the_diode_equation``, which runs the
       bench on a stand-in cell at 0.8 V of forward bias.
   * - 8
     - major
     - At VG = VSS, removing the gain of M3 changes Rout by only 3.5%, and a
       narrower M3 even raises that gain, so the ``shrink_m3`` fault could
       never fail the rout row.
     - The fault takes M3 to the smallest legal device, which cannot carry IB2
       at a safe bulk bias. Its effect is shown at schematic level first.
     - The fault is not written. The pending row
       ``sahmir:bdrc:faults:shrink_m3`` holds it.
   * - 9
     - minor
     - The junctions between the signal wells and the substrate are in neither
       PSP nor the extracted netlist, so the enable bench reads the slow pole
       at node A about 45% fast.
     - One study run at ss_hot adds the well diodes to a copy of the extracted
       netlist. The datasheet names this gap and the unmodelled vertical PNP.
     - The study is not run. The pending row
       ``sahmir:bdrc:study:well_junctions`` holds it.
   * - 10
     - minor
     - Thirty fixed-seed samples put the measured sigma between 0.78 and 1.21
       times the true one, and a reordered netlist hands the draws to other
       devices.
     - The design is sized for a true three sigma of 2.4%, and 300 samples run
       outside CI with a new seed at each review.
     - The 30-sample row runs in CI. The 300 samples are held by
       ``sahmir:bdrc:study:monte_carlo``.
   * - 11
     - minor
     - The 4 uA bias row closes with no margin at a sink ratio of 1:1:1, and
       large sink arrays break the 2000 um2 area row.
     - Both are stretch rows, and the sizing code reports both before layout.
     - The sizing prints both estimates, and the bias_current row runs on
       the schematic in CI. The area is held by ``sahmir:bdrc:area``.
   * - 12
     - minor
     - A Rout of 10 MOhm changes Iout by 30 nA over the chord, close to what
       ngspice resolves with its default relative tolerance.
     - Benches set ``reltol`` to 1e-6, and the chord is compared once with an
       AC small-signal run.
     - ``test_chord_agrees_with_the_integrated_small_signal_conductance``,
       and ``reltol`` of 1e-6 in ``dc_out``.

Finding 2 also led to the library's rule that a channel longer than the
model's range is made of units in series. That part is covered now by the
``series`` field of ``Transistor`` and its unit tests, which refuse a unit
longer than the model allows and check that the netlist chains the units from
source to drain.

Findings raised after the review
--------------------------------

Two cases came up after the review, both in the change between power-down and
normal operation. Each is held by a pending row until the power-down is
built.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 18

   * - case
     - severity
     - failing case
     - planned fix
     - pending row
   * - a
     - major
     - With EN low, the driving sink still draws 10 uA out of IIN while VG
       sits at VDD and M5 is off. The current can then only come from the
       source junctions of M2 and M5 into the IIN well, at about 0.7 V of
       forward bias, which is 100 times the well_current limit. It is also
       base current of the unmodelled vertical PNP to the substrate, a
       latch-up risk beside the NMOS array. The powerdown row sets IIN to
       zero and well_current is taken with EN high, so no row sees it.
     - A shunt PMOS from VDD to IIN carries Iin while EN is low and until VG
       has settled. The enable bench checks the forward bias of the IIN well
       through the whole run.
     - ``sahmir:bdrc:iin_well_powerdown``
   * - b
     - major
     - The power-down current and the enable settling are never simulated at
       the crossings ff at 125 C and ss at -40 C. Subthreshold leakage is worst
       at the first and settling is slowest at the second.
     - The powerdown and enable benches run on the extracted netlist at every
       crossing, as well as ``dc_out``, and are held to the same 10 nA and
       500 ns limits.
     - ``sahmir:bdrc:powerdown_crossings``

Findings while building the library
-----------------------------------

Building ``CommonCentroid`` and the layout check of rings and dummies gave three
more cases. The first two are fixed in the library and the third stands open.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 18

   * - case
     - severity
     - failing case
     - fix
     - covered by
   * - c
     - major
     - The kit's PCell widens the Activ of a finger under 300 nm to 300 nm at
       the source and drain contacts, while the gate heads and the rows of an
       array were placed from the finger width. A scratch DRC of an array of
       150 nm fingers broke Gat.d, Cnt.e, Gat.b and M1.b.
     - The gate row and the row pitch are taken from the top of the PCell's
       Activ. Wider fingers are drawn as before.
     - the unit test of the narrow finger's gate row, and a scratch DRC, LVS
       and LEF run of nine array variants outside CI
   * - d
     - minor
     - ``MatchedPair`` drew its pSD over the bounding box of all pSD on the
       canvas. In a block drawn on one canvas that box would reach over every
       other PMOS and tap drawn before it.
     - The implant covers the pair's own units only.
     - the unit test of the pair on a shared canvas
   * - e
     - minor
     - The layout check groups every gate inside one innermost ring as one
       array. Two arrays side by side in one ring are read as one row, so an
       inner row end without a dummy passes, and a lone switch beside an array
       fails as a missing dummy. The mirror's layout puts its power-down
       switches inside the block's ring.
     - Not fixed yet. An array must be told apart within a ring before the
       check runs on the mirror's layout.
     - two expected failures in the unit tests of the check

Findings while sizing the mirror
--------------------------------

Sizing the mirror and running its benches and CI gave four more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 18

   * - case
     - severity
     - failing case
     - fix
     - covered by
   * - f
     - major
     - An earlier sizing ran the sinks as 2 um by 8 um devices in weak
       inversion and left M4 30 mV of VSD. In a sign-off run of that
       schematic the input side collapsed at tt. M4 kept 3 mV, B fell to 0.44 V, the gain error was
       5.2% and the wells carried 106 nA.
     - The sinks are long strong-inversion units, the hand solution takes each
       sink current at its own drain voltage, and M4 keeps 60 mV.
     - the dc_out rows at every corner in CI
   * - g
     - minor
     - ngspice prints only a warning when a printed vector does not exist, and
       exits with success, so a misspelt operating-point name could pass a
       run as clean.
     - ``sahmir.ngspice`` treats that warning as a failed run.
     - ``test_a_missing_vector_raises``
   * - h
     - minor
     - The ideal diode equation underestimates the well current at the
       design's forward bias. Single-device runs at 21 C gave 26 times the
       ideal term at 0.4 V, since recombination dominates there.
     - The sizing takes every well current from PSP's ``ibe``. The diode
       equation is used only for the bench check at 0.8 V.
     - ``test_well_current_follows_the_diode_equation``
   * - i
     - minor
     - The kit's PCell library writes its preprocessed modules under fixed
       names in the temporary folder and deletes them after import. Two
       builds at once, as the sign-off runs its faults, raced on those files,
       and one of them stopped with a missing file.
     - ``sahmir.kit`` points the temporary folder at a private one while the
       PCell library loads.
     - ``test_concurrent_builds_load_the_pcells``
