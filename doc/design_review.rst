Design review
=============

The architecture was reviewed before any code was written (R1 to R20). A second review
of the plan, by reading only, raised S1 to S5. Each S case was then run in the shortest
simulation that shows it, and the figures below come from those runs. The fixes of S1 and S2
changed the architecture, and one fresh reviewer, given the architecture, the code and these
documents, then reviewed those two changes with short ngspice, Magic and OpenSTA runs (F1 to
F11). The repairs of the first landing (P1 to P10) were reviewed by one more fresh reviewer
(G1 to G8). The timing tables of R1.2 were reviewed by one more fresh reviewer, given the
architecture, the manual and the code, with short ngspice runs in pipe mode (T1 to T7), and signoff
found T8 on the full run that followed. The repairs after the timing tables and the proof
corners (Q1 to Q8) changed the session deck and the settling rule, and one more fresh reviewer
reviewed them with short ngspice runs (I1 to I9). The three-state cell einvp_1 added a second
instance to its session deck, a preset for enable transients and a disable delay taken from the
driver's current, and one more fresh reviewer reviewed it with short ngspice runs (V1 to V6).
An OpenSTA path run against ngspice found V7. A part that is not built yet carries its row on
``signoff/pending``, and that row states the rule the part must follow.

First review and probes
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - The contributor key omitted boundary node levels, so an off PMOS with its drain at VDD
       took the GIDL current of one with its drain at 0 V.
     - high
     - The key holds every boundary level (release 2).
     - pending ``ogleak:contributors:all``
   * - R2
     - A floor of 1e-18 A lies below the 2^-56 A noise of the source currents.
     - high
     - One floor of 1e-15 A for the Kirchhoff check and for zero currents.
     - ``tests/test_measure.py::test_kirchhoff_noise_floor_alone``; the zero rule of the fits is
       pending with ``ogleak:contributors:all``
   * - R3
     - einvp_1 with TE low was cut with Z floating, while the direct run holds Z.
     - high
     - Z is held at each rail and the holds are averaged. The direct run is built this way; the
       cut of release 2 is not built yet.
     - ``tests/test_three_state_session.py::test_held_operating_points``,
       ``tests/test_measure.py::test_held_points_carry_their_hold_and_the_current_of_z``; the cut
       is pending with ``ogleak:contributors:all``
   * - R4
     - hdll slews would read 25% short without ``slew_derate_from_library`` 0.75.
     - high
     - The header carries the kit's derate. An index slew s drives a ramp whose 20% to 80% time is
       d times s, and a measured 20% to 80% time t is written as t divided by d.
     - ``tests/test_liberty.py::test_kit_derate_reaches_written_header``,
       ``tests/test_timing.py::test_thresholds_ramp_and_written``,
       ``tests/test_timing_second.py::test_hdll_inv_1_transition_is_derated``; signoff's arcs and
       reference checks on the hdll libraries of ``ogleak 0.1.0 run 2026-12-20T00:56:52Z``
       (report Release 1 timing tables, section signoff)
   * - R5
     - ``report_power`` counts only VPWR groups, and the design-power check compared it with a total
       holding VPB.
     - medium
     - Superseded by S2. The VPWR group now holds the VPB power too.
     - see S2
   * - R6
     - The kit SPICE splits the m=2 stack of a21oi_2, so the netlist check failed a clean copy.
     - high
     - Both views are reduced to series-parallel form with common multipliers factored out.
     - ``tests/test_netlist.py::test_a21oi_2_compares_equal`` and
       ``test_stack_with_multiplier_equals_split_stacks``
   * - R7
     - The kit-leakage gate could never fail.
     - high
     - Superseded by S4, R21 and R22: a cell that misses is left out of that corner's library and
       listed with its medians, and the run fails on a missing, stale or shifted row.
     - ``tests/test_kit_leakage.py``; the full run and the CI sample of the report Kit comparison
       of leakage
   * - R8
     - A disable delay to a 50% crossing never ends into a capacitive load.
     - medium
     - Superseded by R25. A failed measurement stays confined to its arc.
     - see R25; ``tests/test_three_state_timing.py::test_missing_line_fails_that_arc_alone``
   * - R9
     - The cache key missed the included netlist.
     - medium
     - The key hashes the deck with every include expanded, the ngspice version line and the
       model digest.
     - ``tests/test_spice.py::test_netlist_change_misses_the_cache`` and
       ``test_cache_hit_and_corrupted_entry_rerun``
   * - R10
     - The full run needed about 28,000 transients.
     - high
     - Windows and steps scaled from the nearest point measured, grids refined once per kit, cell and
       process, and the transient count and mean time reported by every run.
     - ``tests/test_timing.py::test_runner_retries_with_a_longer_window``; the full run
       ``ogleak 0.1.0 run 2026-12-20T00:56:52Z`` (report Release 1 timing tables): 65,097 transients
       at 184 ms each, 2,269 s on six workers
   * - R11
     - The CI sample had no inverter or buffer for ABC.
     - high
     - The CI sample is inv_1, buf_1, nand2_1, nand3_1 and einvp_1.
     - ``signoff/ci-hd.limits.toml``; einvp_1 is pending
   * - R12
     - No CI cell has m=2, so the ``mult`` fault changed nothing that CI checks.
     - high
     - The netlist check covers all ten hd cells on every run.
     - ``ogleak run`` output (``netlist hd ...`` lines), ``tests/test_netlist.py::test_every_cell_compares_equal``,
       fault ``tests/faults/netlist_mult.patch`` in ``signoff/ci-hd.toml``
   * - R13
     - CI and the full run wrote libraries of the same name with different cells.
     - medium
     - CI writes under ``build/ci``, and ``[[rebuilt]]`` compares ``lib/`` with it.
     - ``signoff/ci-hd.toml`` check ``rebuilt``
   * - R14
     - The budget claimed that a new corner needs no ngspice run.
     - low
     - Reworded in the architecture (release 2).
     - pending ``ogleak:contributors:all``
   * - R15
     - A contributor terminal that carries channel and junction current fitted one form badly.
     - high
     - Each physical current is fitted on its own (release 2).
     - pending ``ogleak:contributors:all``
   * - R16
     - Fits trained to 125 C missed by 18% at 150 C.
     - high
     - Training runs to 160 C (release 2).
     - pending ``ogleak:contributors:all``
   * - R17
     - The default ``abstol`` left sub-picoampere points unsettled.
     - high
     - Every leakage operating point uses ``abstol=1e-16``, and each session solves a fixed
       sample again at ``abstol=1e-17``. signoff gets the same options.
     - ``tests/test_measure.py::test_settling_bound``,
       ``tests/test_spice.py::test_failed_settling_is_not_cached``, the deck template and the
       ``[spice] options`` of every signoff configuration; the contributor testbenches are
       pending with ``ogleak:contributors:all``
   * - R18
     - A gate miss had no defined effect on the libraries.
     - medium
     - A miss removes the cell from every library of its kit and process (release 2).
     - pending ``ogleak:contributor-gate:all``
   * - R19
     - The grid had one width per key and no width check.
     - medium
     - Three binned widths per bin and a held-out width (release 2).
     - pending ``ogleak:contributors:all``
   * - R20
     - Flipping the polarity field of a key merges nothing.
     - low
     - The fault replaces a NMOS key with an existing PMOS key (release 2).
     - pending ``ogleak:fault:nmos-key-as-pmos``
   * - R21
     - The corner-level kit gate judged nothing where every cell is left out: the median of an
       empty set is nan, and nan above the bound is false.
     - high
     - A proof corner at which every cell is left out stands on the list by name with the median
       over all its cells (and over the CI sample), and the gate fails without that row. The
       median of no values is an error.
     - ``tests/test_kit_leakage.py::test_emptied_corner_needs_its_row``,
       ``test_median_of_nothing_or_garbage_fails``
   * - R22
     - A cell was left out only at the corner where the kit was compared, so the signed-off
       corners of the same process keep leakage from the same models.
     - high
     - Not taken as proposed, because the kit's leakage was made with other models (report Kit
       comparison of leakage, section Cause). Every library of a kit and process whose proof
       corners leave a cell out names those cells and medians in a header comment, ``ogleak lib``
       prints it, and the rows stand.
     - ``tests/test_flow.py::test_cell_that_misses_the_kit_is_written_without_leakage``
   * - R23
     - Release 2 writes the proof corners from the fits, yet eight hd proof supplies are no gate
       point, and ss_n40C_1v28 lies below the lowest training supply of 1.30 V.
     - high
     - Release 2 is not built. Every proof-corner supply is to be a gate supply at its own
       temperature, the training supplies are to start at 1.20 V, and a user corner on the
       training grid or outside its range is to be flagged.
     - pending ``ogleak:contributors:proof-supplies``
   * - R24
     - Proof libraries held leakage and functions only, so pins had no capacitance there.
     - medium
     - Every proof library holds every pin's capacitance, measured at that corner in the session
       of its process, einvp_1 pin Z with TE low.
     - ``tests/test_flow.py::test_proof_corners_join_the_session_of_their_process``,
       ``tests/test_timing_liberty.py::test_three_state_output_capacitance_without_tables``,
       ``tests/test_three_state_second.py`` (Z against a second deck); signoff's liberty and arcs
       items on ``signoff/shipped-hd.toml`` and ``signoff/shipped-hdll.toml`` (report Release 1
       three-state cell)
   * - R25
     - A 10 kOhm pull overpowers the einvp_1 driver, so a disable delay on Z measures the fixture.
     - medium
     - The disable delay runs from 50% of TE until the current that the cell drives into Z, held
       at VDD/2, has fallen to 10% of its enabled value. It is written as a table over the slews
       alone and checked against a separate run and against the kit at tt_025C_1v80.
     - ``tests/test_three_state_timing.py::test_disable_delay_ends_at_a_tenth_of_the_enabled_current``,
       ``tests/test_three_state_checks.py``, ``tests/test_three_state_second.py``; the disable
       checks of every run (report Release 1 three-state cell)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - S1
     - The netlists carried no drain and source junction areas. With areas extracted from the
       kit layout, nand3_1 at tt 1.80 V reads 17.5 times higher in state !A&!B&!C at 125 C and
       30 times at 150 C, and 5 times lower at 25 C, where BSIM4 falls back to a fixed
       1e-14 A junction current for a junction of zero area. The largest state moves 3% to 4%.
     - high
     - Magic extracts each cell from the kit GDS, and ``ad``, ``as``, ``pd`` and ``ps`` are
       matched to the CDL devices and written into every netlist that ogleak and signoff
       simulate. The canonical key of release 2 must hold them.
     - ``tests/test_junctions.py``; pending ``ogleak:contributors:all`` for the key
   * - S2
     - OpenSTA 3.1.0 ``report_power`` counts only groups related to VPWR. A probe library with
       1 nW on VPWR and 10 nW on VPB for one state reported 1 nW.
     - high
     - One ``leakage_power`` group per state, related to VPWR, holds the VPWR and VPB power.
       The split stays in ``leakage_current``. The read-back compares that group with both
       sources.
     - ``tests/test_liberty.py::test_leakage_group_holds_vpwr_and_vpb``,
       ``tests/test_checks.py``; pending ``ogleak:design-power:all`` for the comparison with
       both ngspice sources
   * - S3
     - A disabled einvp_1 with Z held at VDD draws I(Z) through its NMOS stack. At tt 1.80 V
       125 C with A high, VDD times I(Z) is 17.4 pW against 9.9 pW on VPWR without junction
       areas, and 62.6 pW against 21.6 pW of VPWR and VPB with them.
     - high
     - The held-high state adds VDD times I(Z) before the holds are averaged.
     - ``tests/test_liberty.py::test_group_power_adds_the_high_hold_output_alone``,
       ``tests/test_three_state_session.py::test_held_operating_points``; the I(Z) table of the
       report Release 1 three-state cell
   * - S4
     - The plan lists missed kit medians on the pending list, which the specification forbids
       for an accuracy gate.
     - high
     - A cell whose median misses at a proof corner is written there without leakage, so no
       written library holds a miss, and the run fails when a written proof library, read back,
       does. The rows on the pending list name what is left out, not a passing miss.
     - ``tests/test_kit_leakage.py::test_written_leakage_past_the_bound_fails``,
       ``test_left_out_cell_whose_leakage_is_written_fails``; the CI sample on every landing
   * - S5
     - With a 10 kOhm pull the enabled einvp_1 output sits far from its rail (tt 1.80 V 25 C:
       0.674 V for a driven high, 0.527 V for a driven low), beyond the 10% threshold before TE
       moves.
     - high
     - Superseded by R25: no pull is used, and the 10% is taken of the driver's current.
     - see R25

Review of the junction areas and the single leakage group
---------------------------------------------------------

The reviewer reported the figures below from short ngspice, Magic and OpenSTA runs whose decks
were not kept. The probe decks in ``tests/cases/probes`` reproduce the figures of F1 and F3 and
the 125 C and 150 C figures of S1, as their table records. The 25 C ratio of S1 (5 times) holds
at the gmin of 1e-15 that the sessions used then, and reads 8.2 times at today's 1e-16. The
other figures are recorded as the reviewer reported them and were not run again in the project.
The reviewer did not run signoff, the R15 to R17 fit probes with areas, or the other kit
corners.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - F1
     - With junction areas in the release-2 key, device signatures grow from 7 to 33 (hd) and
       NMOS sharing between the kits falls to 1 of 32. The body current of an off pfet_01v8_hvt
       with its drain area is no longer flat in temperature (1.50 pA at 25 C, 13.8 pA at 125 C,
       73.5 pA at 150 C), and a power law in T misses it by -84% to +263%.
     - high
     - Junction currents are to be contributors of their own, scaled by AD and PD and kept out
       of the key. Release 2 is not built yet.
     - pending ``ogleak:contributors:all``
   * - F2
     - Measured facts of the architecture describe netlists without areas: the GIDL current
       "1.5 pA at any temperature" is 13.8 pA at 125 C, the gmin inflation of nand3_1
       !A&!B&!C is 377 times rather than up to 100, the sa, sb and sd effect is 2.48 times, VPB in
       nand3_1 A&B&C is 4.50 of 4.67 pA at 25 C, and the kit medians of nine hd cells move
       (tt_100C_1v80 86.1% to 77.2%, tt_025C_1v80 67.6% to 72.2%, ff_100C_1v95 80.9% to 79.9%).
     - medium
     - The figures here supersede those rows. The kit comparison will measure its medians again
       when it is built.
     - this table; pending ``ogleak:kit-leakage:all``
   * - F3
     - gmin sits in parallel with every junction, and with areas it dominates the smallest
       states at low temperature: nand3_1 at -40 C read 11 to 48 times high at gmin 1e-15.
     - medium
     - gmin is 1e-16 in every session and in the signoff configurations, which lowers the
       -40 C states of nand3_1 by up to 7.4 times against 1e-15. Lower values do not converge
       in every session, so the remaining share is listed.
     - ``ogleak/decks/leakage.sp``, ``signoff/*.toml``; the remaining share is pending
       ``ogleak:gmin:low-temperature``. At gmin 1e-16 signoff's leakage comparison fails eight
       tt_n40C_1v80 states of 2.9e-16 A to 4.8e-16 A, where its own figure depends on the linear
       solver. Those items stand on the pending list as faults of signoff, and the check of
       states below the floor stands in (P3)
   * - F4
     - The S3 rule and the read-back disagree for einvp_1 (reasoned from run figures: a group of
       97.7 pW by the rule, 66.4 pW expected by the read-back).
     - medium
     - The group is defined once (``liberty.group_power``), and the read-back computes the same
       definition apart from the writer and checks it with the pg currents and I(Z) of each hold.
     - ``tests/test_checks.py::test_held_cell_passes``,
       ``test_held_power_just_past_five_percent_fails``,
       ``test_output_current_just_past_five_percent_fails``; the read-back of every run
   * - F5
     - OpenSTA puts ``cell_leakage_power`` in place of a group of zero or less.
     - low
     - The writer refuses a group that is not positive, and the flow leaves such a cell out and
       fails the run.
     - ``tests/test_liberty.py::test_group_must_hold_a_positive_power``
   * - F6
     - A group with no ``related_pg_pin`` is counted by OpenSTA too, and names no pin wrongly.
     - low
     - None. The group stays related to VPWR, which power-aware tools need, and the split stays
       in ``leakage_current``.
     - not applicable
   * - F7
     - No product check tied the written areas to the layout. A planted fault (finger sums in
       place of the mean, ad and as swapped) passed ``ogleak check netlist``.
     - low
     - Every run compares the written areas and perimeters, summed per port and over the
       internal nets for each model, with the extraction, in both kits.
     - ``tests/test_areas.py``
   * - F8
     - The extraction stamp omitted ``sky130A.tech`` and ``sky130A.tcl``.
     - low
     - Both are in the stamp.
     - ``ogleak/junctions.py`` (``TECHNOLOGY_FILES``)
   * - F9
     - The matcher raises on two parallel devices on identical nets whose layout fingers differ,
       although any assignment gives the same circuit. None of the twenty cells has such a pair.
     - low
     - None yet. The error names the cell, so such a cell stops the run and is not written.
     - ``tests/test_junctions.py`` (``demo__twin``)
   * - F10
     - ``.ci/run`` did not check for Magic.
     - low
     - Magic is installed or checked first.
     - ``.ci/run``
   * - F11
     - The read-back had no test of a VPWR group without the VPB power or of a leftover VPB
       group.
     - low
     - Two tests.
     - ``tests/test_checks.py::test_group_without_the_nwell_power_fails`` and
       ``test_leftover_nwell_group_fails``

Repairs of the first landing
----------------------------

These cases were found on a clone of the first landing by the run, break or input named, or by
reading. Each fix has a test that fails without it. The breaks of P1, P2, P4, P5 and P7 were
applied one at a time to a copy of the project, and the named test failed on each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - P1
     - The read-back converted the written values with the writer's own ``kit.unit_scale``, so a
       wrong scale cancelled. With the scale of ``1mA`` changed to 1e-6, every ``pg_current`` was
       written 1000 times too large and the read-back passed. Its bound of 5% or 1 pA was also far
       looser than the printed digits.
     - high
     - The read-back reads the file with its own parser and its own unit table in
       ``ogleak.checks``, and requires every ``leakage_power``, ``pg_current``, ``gate_leakage``
       and ``cell_leakage_power`` to equal the session's currents within 1e-7 of the figure. A
       second deck (every input tied high, the cell in a wrapper) compares one ``pg_current``
       and one ``leakage_power`` figure at gmin 1e-16 within 1%.
     - ``tests/test_checks.py::test_wrong_writer_scale_fails``,
       ``test_just_past_the_printed_digits_fails``, ``test_kit_units_by_hand``;
       ``tests/test_second_simulation.py``; run ``ogleak 0.1.0 run 2026-12-19T22:20:02Z``
       (12 libraries, 549 figures each, worst 0.48 of the bound)
   * - P2
     - ngspice 45 reports a fallback that worked (dynamic, true or spice3 gmin stepping, source
       stepping, the transient operating point) only as a note, and the parser matched only the
       forms that say "failed". A session could have used a fallback and passed.
     - high
     - Every such note fails the session. ngspice runs under ``stdbuf -oL -eL`` with standard
       error merged into its output, so each note stands before the mark of its point, and the
       error names the deck and the point. No session of the full run falls back at gmin 1e-16.
     - ``tests/test_measure.py::test_fallback_fails_naming_its_point``,
       ``tests/test_spice.py::test_fallback_is_named_by_its_point`` (a real ngspice run with
       ``noopiter``)
   * - P3
     - The eight ``tool:`` rows of tt_n40C_1v80 said that the read-back stands in, but its 1 pA
       bound was thousands of times those currents, and their solver figure came from hd nand3_1
       alone.
     - medium
     - Each row now gives its own state's figures: the written value at gmin 1e-16 and 1e-17
       and signoff's figure with KLU and with SPARSE (the Liberty is 1.39 to 1.61 times the KLU
       figure and 0.92 to 1.20 times the SPARSE figure). An own check solves every state below
       1e-15 A again at gmin 1e-17 and fails unless both figures lie below the floor. The
       reference manual says what the Liberty holds for such a state.
     - ``tests/test_checks.py::test_floor_just_past_the_limit``,
       ``test_floor_highest_in_either_order``, ``tests/test_flow.py::test_floor_check_takes_the_states_below_the_floor``,
       ``test_chosen_points_run_in_ngspice``; run ``ogleak 0.1.0 run 2026-12-19T22:20:02Z``
       (34 states below the floor, all at tt_n40C_1v80, all below it at gmin 1e-17 too). The
       KLU and SPARSE figures were taken by running signoff's own leakage decks of the
       ``ogleak-hd`` and ``ogleak-hdll`` runs again in a scratch folder, once as signoff ran them and once
       with ``klu`` replaced by ``sparse`` on their ``.option`` line, in signoff's environment
       (``SPICE_USERINIT_DIR`` and ``OMP_NUM_THREADS=1``). Those decks belong to signoff and are
       not committed
   * - P4
     - The CDL reader dropped a parameter it did not know. With ``sbb=0.265`` in place of
       ``sb=0.265`` the netlist check said equal, and the device's off current rose 2.29 times.
     - high
     - One reader serves the kit CDL, the kit SPICE view, the written netlist and the Magic
       extraction, each with its own set of parameter names. Any other name is an error naming
       the cell, device and line. ``topography``, ``area`` and ``perim`` are dropped on purpose.
     - ``tests/test_netlist.py::test_faulty_cdl_names_cell_and_line`` (``sbb``, ``ad``, ``nf``)
       and the tests of the other views
   * - P5
     - Tests that passed with the code they guard broken: the kit unit test (the ``mA`` scale),
       the ngspice error test (its line also held "could not find"), the deck option test (a
       settling sample always at 27 C). Tests that could not fail for their reason: the inv_1
       hand calculation (equal drain and source areas), the 0.01 to 10 bound on every area,
       ``assert any`` over six area swaps, the "nan current" case, and tests that asserted facts
       of the installed kit.
     - medium
     - Each was made to fail without its code or removed. The hand calculation uses nand2_1,
       whose NMOS drain and source differ. Every swap on a device whose drain and source areas
       differ must be caught. Each refused-input case matches its own message. The kit path test
       runs on a made-up PDK tree.
     - ``tests/test_checks.py::test_kit_units_by_hand``,
       ``tests/test_measure.py::test_ngspice_error_fails`` (one case per pattern),
       ``tests/test_spice.py::test_settling_sample_is_solved_at_its_own_points``,
       ``tests/test_junctions.py::test_nand2_1_matches_hand_calculation``,
       ``test_all_twenty_cells_assign``, ``tests/test_areas.py``,
       ``tests/test_liberty.py::test_bad_cell_data_raises``, ``tests/test_kit.py::test_kit_paths``
   * - P6
     - ``run_sta`` and ``run_yosys`` in the Liberty tests and the test that planted the ``mult``
       fault repeated checks that signoff makes.
     - low
     - Removed. signoff's liberty check reads every written library, and it plants the fault
       through ``signoff/ci-hd.toml``.
     - signoff check ``liberty`` and ``faults``
   * - P7
     - A missing ``PDK_ROOT``, a garbled CDL value and a missing subcircuit ended in a traceback.
       ``ogleak lib --temp 12.5`` ran nine sessions before refusing the temperature, and
       ``--vdd 18`` was accepted. A damaged cache entry was run again without a word. A failed
       session left a library under its normal name that looked complete.
     - medium
     - Known errors print one line and exit 2. ``ogleak lib`` checks its corner before anything
       is simulated (1.00 V to 2.00 V in 10 mV steps, -55 C to 175 C in whole degrees). A damaged
       cache entry is reported in the run log. A library that lacks a planned cell is written as
       ``.lib.incomplete`` with the left-out cells in its first comments, and a file under the
       normal name is removed.
     - ``tests/test_cli.py``, ``tests/test_spice.py::test_cache_hit_and_corrupted_entry_rerun``,
       ``tests/test_flow.py::test_failed_session_leaves_no_library_under_its_name``
   * - P8
     - The own checks lived in four modules, there were three SPICE readers and two tables of
       power pins, ``corners.by_name``, ``kit.liberty_paths`` and ``netlist.read_kit_spice``
       served only tests, and numpy was a dependency that no module imports.
     - low
     - Every own check is in ``ogleak.checks``, one reader with four views is in
       ``ogleak.netlist``, the power pins are in ``ogleak.kit``, the dead code is removed and
       numpy is dropped from ``pyproject.toml``.
     - the whole test suite
   * - P9
     - The fault patches applied with offsets, and the second-simulation deck ran at gmin 1e-15
       while the sessions run at 1e-16.
     - low
     - Both patches were made again from the current files, and the deck runs at 1e-16.
     - ``tests/test_faults.py``; ``tests/cases/second/nand3_high.sp``
   * - P10
     - The README named ``tests/fixtures``, which did not exist, and said that ``make libs``
       writes the reports. This table said that the reviewer ran every figure, with no deck of
       those runs in the project.
     - low
     - The README says that ``make libs`` writes a run summary and that the committed reports
       are written from it and from signoff's ``report.json``. ``tests/fixtures`` stays named for
       files taken from elsewhere, and holds none yet, because the tests read the kit through
       ``PDK_ROOT``. The probe decks of F1, F3 and S1 are committed with the figures they give,
       and the text above says which figures were not run again.
     - ``tests/cases/probes``

Review of the repairs
---------------------

The repairs add an own check (states below the floor), make a convergence fallback fail its
session and change what a failed run leaves behind, so one fresh reviewer, given the
architecture, the changed project and the run log of ``ogleak 0.1.0 run 2026-12-19T22:05:24Z``,
reviewed them with short runs in a copy of the project. The reviewer did not run ``make test``,
``make libs``, signoff or the fault patches, and did not try hdll at the cold corners.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - G1
     - At gmin 1e-16 some sessions of the coldest corners need a fallback and now fail. hd ss at
       1.28 V and -40 C (the shipped corner ss_n40C_1v28, a proof corner) falls back in o21ai_1
       before state 6, and tt at 1.00 V and -55 C in nand3_1 before state 2. The gmin 1e-17
       repeats of mux2i_1 and nand3_1 fall back there too.
     - high
     - None yet. The failure is the intended result, because a fallback is not a settled point.
       The deck is to step gmin down itself, each operating point starting from the last, before
       the proof corners are built. The manual says that such corners fail.
     - pending ``ogleak:gmin:cold-corners``
   * - G2
     - ``ogleak write --ci --kit hd --cell nand3_1`` replaced the four-cell CI library with a
       one-cell library under the normal name, which ``[[rebuilt]]`` would read.
     - medium
     - Runs with ``--cell`` write under ``build/cells``.
     - ``tests/test_flow.py::test_chosen_cells_go_to_their_own_folder``
   * - G3
     - ``write_libraries`` rebound the provenance inside the corner loop, so the "incomplete"
       comment of one corner went into every later library of the kit, complete ones included.
     - medium
     - Each library gets its own copy of the provenance.
     - ``tests/test_flow.py::test_left_out_cell_is_named_in_its_own_library_alone``
   * - G4
     - Reasoned. The cache keeps points and not the log, and its key did not cover the rules
       that judged the log, so a session cached before fallbacks failed would be reused
       unjudged.
     - medium
     - The key holds a hash of ``ogleak/measure.py`` and ``ogleak/spice.py``.
     - ``tests/test_spice.py::test_changed_rules_miss_the_cache``
   * - G5
     - The floor check printed "pass" when its sessions failed, and nothing tied the ``tool:``
       rows to states that the check judged. At the CI corners it judges no state.
     - low
     - A failed floor session makes the verdict FAIL. ``ogleak run`` reads the pending list and
       fails when a ``tool:`` row at one of its corners names a state that the check did not
       find below the floor. With no state to judge the check says so instead of "pass". The
       points deck runs in ngspice in the unit tests (hd nand2_1, tt 1.80 V, -40 C), so CI
       exercises it.
     - ``tests/test_flow.py::test_floor_verdict_counts_failed_sessions_and_rows``,
       ``test_chosen_points_run_in_ngspice``, ``tests/test_checks.py::test_row_without_a_judged_state_fails``
   * - G6
     - The floor check adds model loads beyond one per cell and process: 12 more in the full
       run, about 10 s each.
     - low
     - None yet. The wall time stays small (104 s for the full run on 8 workers), and the
       repeats can move into the main session once it can choose them itself.
     - pending ``ogleak:budget:model-loads``
   * - G7
     - The manual said that a failed check exits with 2 (it exits with 1), an argument refused
       by the parser prints the usage line too, and ``--temp -55.0000000001`` printed as -55 C.
     - low
     - The manual states each exit code, and refused values print with ten digits.
     - ``tests/test_cli.py::test_lib_refuses_a_corner_before_simulating``
   * - G8
     - The SPARSE figures of the ``tool:`` rows have no deck or log in the project.
     - low
     - None. They come from signoff's own decks run again in a scratch folder, which the project does
       not copy. P3 says how they were taken.
     - P3

Review of the timing tables
---------------------------

The reviewer read the architecture sections on the session deck, Liberty, timing tables and budgets,
R4 and R10, the manual sections Timing tables and Liberty, and ``ogleak/timing.py``,
``ogleak/decks/edge.sp``, ``ogleak/decks/leakage.sp``, ``ogleak/spice.py``, ``ogleak/measure.py``,
``ogleak/flow.py``, ``ogleak/liberty.py`` and ``ogleak/cli.py``, and ran short ngspice probes one at
a time. The reviewer did not read signoff's rules for senses and did not review the three-state arcs,
which are not built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - T1
     - mux2i_1 pin S took each entry from the side state with the largest delay, across both senses.
       Where S rise and S fall cross (hd, tt 25 C, 17.2 fF: 430.1 ps and 430.2 ps at 1.365 ns), the
       transition table stepped from 155 ps to 324 ps, so no grid met the between-point bound and hd
       mux2i_1 lost its tt tables.
     - high
     - Cases are grouped by sense, so pin S gets a negative_unate and a positive_unate timing group,
       as the kit writes it. Within a group each delay and each transition entry is the largest over
       the side states, taken separately.
     - ``tests/test_timing.py::test_mux_select_tables_follow_their_own_side_state``,
       ``test_mux_entry_takes_largest_delay_and_largest_transition_apart``,
       ``tests/test_timing_liberty.py::test_pin_of_both_senses_writes_a_timing_group_per_sense``; hd and hdll mux2i_1
       in the report Release 1 timing tables, section Grids
   * - T2
     - A deck that fails to load skips its ``.control`` block, so pipe mode waited 900 s for a mark
       that never came and then named no ngspice error.
     - medium
     - ``source deck.sp`` is followed by a mark of its own, and a log without the end of the
       operating points fails at once with the ngspice error lines quoted.
     - ``tests/test_timing_session.py::test_deck_that_fails_to_load_ends_the_session``
   * - T3
     - A SpiceError or TimingError during the transients failed the whole session, so the cell lost
       operating points that had passed their checks.
     - medium
     - The operating points stand, the timing records "transients stopped" with the error, and the
       session is not cached.
     - ``tests/test_timing_session.py::test_stopped_transients_keep_the_points_and_skip_the_cache``,
       ``tests/test_timing_liberty.py::test_listed_cell_whose_transients_stopped_fails``
   * - T4
     - A pending row excused any reason for leaving a cell out, a state without positive power among
       them, and excused inv_1, buf_1 and nand2_1, without which a library cannot be mapped.
     - medium
     - A row excuses only a failed transient measurement or grid, and never a mapping cell.
     - ``tests/test_timing_liberty.py::test_listed_mapping_cell_still_fails``,
       ``test_listed_cell_left_out_for_another_cause_fails``, ``test_listed_cell_leaves_the_library_complete``
   * - T5
     - ngspice reported "Timestep too small" at the stop itself (3 of 9,991 transients), so the block
       failed and ran again. With the stop on a whole number of steps the full run of
       2026-12-19T23:43:06Z still lost hd a21oi_2 at tt_n40C_1v80 this way, in all four windows of one
       point, and 900 windows of that arc in a sweep of step and stop failed so at the stop in 1 of 300
       whichever way the stop was rounded.
     - medium
     - The stop stays a whole number of steps, printed with twelve digits. A "Timestep too small"
       whose time lies within one step of the stop, and the abort line after it, pass, because every
       point of the window has been solved. Any other such report fails the arc.
     - ``tests/test_timing.py::test_runner_stop_is_a_whole_number_of_steps``,
       ``test_commands_print_stop_and_step_to_twelve_digits``,
       ``test_step_too_small_passes_only_at_the_end_of_the_window``
   * - T6
     - At a user corner far below the signed-off supplies (hd nor3_1, ss, 1.10 V, -55 C) the 20 fF
       probe transition is 16.7 ns, beyond the window's three retries, and a line through the probes
       can put the top load at or below zero.
     - low
     - A top load not above 4 fF fails the cell by name. The window keeps its limit by count, so
       such a corner fails its cells by name rather than running on.
     - ``tests/test_timing.py::test_top_load_must_lie_above_ten_lightest_loads``
   * - T7
     - The cache key left out ``ogleak/logic.py``, which gives the side states, and the kit's spinit,
       and the run summary added the transients of cached sessions to the run's own.
     - low
     - Both are hashed, and the summary reports transients run apart from those of cached sessions.
     - ``tests/test_timing_session.py::test_rules_digest_follows_logic``,
       ``test_cache_key_follows_the_spinit``, ``test_summary_counts_transients_of_fresh_sessions_apart``
   * - T8
     - Found by signoff on the full run ``ogleak 0.1.0 run 2026-12-20T00:17:10Z``, not by the reviewer.
       The window sizing added the longer input ramp to the expected output transition as well as to
       the delay, so under a slow input the step was sized for an edge far slower than a buffer's. hd
       buf_1 at tt_150C_1v80, 1.131 ns and 0.4 fF wrote a fall transition of 34.67 ps against signoff's
       32.29 ps (a deck stepped at 0.02 ps gives 32.16 ps), and at tt_025C_1v80, 1.6 ns and 0.4 fF
       44.08 ps against 36.89 ps.
     - high
     - The longer ramp lengthens the expected delay and the window alone, and the step follows the
       output edge of the nearest point measured.
     - ``tests/test_timing.py::test_step_follows_the_output_edge_not_a_slower_input``,
       ``tests/test_timing_second.py::test_hd_buf_1_transition_under_the_slowest_input``; signoff's
       arcs on the full run ``ogleak 0.1.0 run 2026-12-20T00:56:52Z`` (report Release 1 timing tables)

Review of the kit comparison and the device starts
--------------------------------------------------

The proof corners and the kit comparison were built as R21 to R24 give them. The cold sessions
that fell back were probed first, one session at a time with up to three ngspice processes, for
nine cells of both kits over every proof supply and temperature of their process and over a
wider grid (K1). One fresh reviewer, given the architecture, R21 to R24, the manual and the
uncommitted changes, then reviewed the device starts and the kit gate with short ngspice probes
in a copy of the decks (K2 to K7). The reviewer did not review the full run, the shipped signoff
configurations, the pin capacitances of the proof libraries or the study module, and judged the
reset before the transients from the code alone. K8 was found while reading the shipped files.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - K1
     - At gmin 1e-16, 7 of 54 sessions of the proof and signed-off grids fell back to gmin
       stepping or the transient operating point, among them hd o21ai_1 A1&A2&!B1 at every ss
       supply at -40 C, hdll a21oi_2, mux2i_1, nor3_1 and o21ai_1 at ss -40 C, and hdll nor3_1
       A&B&!C at ff 1.76 V 100 C. A node between two off PMOS is held only by the junctions'
       gmin, and Newton moved it 1.5 mV to 16.7 mV per step against a tolerance of about 1.3 mV.
       ``.nodeset`` cards, ``itl1`` up to 10,000, KLU and a first ``op`` at a larger gmin did not
       help, because every ``op`` starts afresh. At tt 1.00 V -55 C, hd and hdll nand3_1 and hdll
       nor3_1 fell back too.
     - high
     - Every operating point starts each device from its state's switch-level node levels
       (``alter ... ic``), floating nodes at half the supply, with ``vntol`` at 10 mV for the
       operating points. No session of the 54 falls back, nor any at tt 1.00 V -55 C. Where both
       decks converge, 3,163 points by four currents move by at most 1.2e-4 of themselves
       (3.0e-13 A on 2.44e-9 A, VGND, hd mux2i_1 ff 1.95 V 100 C), except three VPB currents
       below the floor that move by 1.25e-16 A, within their Kirchhoff residual. The session
       time is 3.54 s against 3.47 s.
     - ``tests/test_device_starts.py``; pending row ``ogleak:gmin:cold-corners`` removed
   * - K2
     - The settling sample solved its points again from the same start at the same ``vntol``,
       so Newton stopped at the same iterate (254 settle points within 0.09 of the bound), and
       a point accepted by the voltage test alone could not be seen.
     - medium
     - The settling sample starts floating nodes at three quarters of the supply. A quarter
       (and 0.4) of the supply sends hdll nor3_1 A&B&!C at ff 1.76 V 100 C back to gmin
       stepping. In a probe that repeated every point of all 54 sessions of both kits over the
       proof and signed-off grids from three quarters, every point met the settling bound.
     - ``tests/test_device_starts.py::test_settling_sample_starts_floating_nodes_elsewhere``; the
       full run
   * - K3
     - Rows naming no cell of the comparison (``hdll/nand3_l``), a corner that is no proof
       corner of the kit, or an emptied corner that is no proof corner passed silently.
     - medium
     - In the full run and the CI sample every row of a kit of the run must name one of the
       ten cells or one of that kit's proof corners, and each corner it lists must be a proof
       corner of the kit.
     - ``tests/test_kit_leakage.py::test_rows_of_no_cell_or_corner_of_the_kit_fail_in_the_full_run_and_the_ci_sample``
   * - K4
     - A transient operating point spoils the later points of its session (hd o21ai_1 ss 1.76 V:
       10 of 22 points off Kirchhoff by up to 145 times the bound, and !A1&!A2&B1 at 25 C reads
       2.49e-14 A against 2.127e-14 A), while the manual said that every ``op`` starts afresh.
       With the starts and ``vntol`` at 1 uV, hdll a21oi_2, mux2i_1, nor3_1 and o21ai_1 at ss
       1.6 V -40 C still fall back.
     - low
     - Any fallback fails its session, as before. The manual now says that a converged ``op``
       leaves nothing for the next and a transient operating point does.
     - ``tests/test_spice.py::test_fallback_is_named_by_its_point``
   * - K5
     - A state with no positive VPWR and VPB power was excused when the kit comparison left the
       cell's leakage out.
     - low
     - Such a state fails the run whatever the kit comparison says.
     - ``tests/test_flow.py::test_state_without_positive_power_fails_even_where_the_kit_leaves_its_leakage_out``
   * - K6
     - A proof corner with no compared cell (every session of its process failed) raised on an
       empty median and stopped the run before its libraries and reports.
     - low
     - Such a corner is a named failure and the run goes on.
     - ``tests/test_flow.py::test_proof_corner_without_a_compared_cell_fails_and_the_run_goes_on``
   * - K7
     - The report matched gate failures to corners by text, so some failed corners read pass,
       and a median of 50.05% printed as 50.0%.
     - low
     - Gate failures carry their kit and corner, and a median above the bound prints with as
       many decimals as it needs to stay above it.
     - ``tests/test_report.py``,
       ``tests/test_kit_leakage.py::test_a_median_above_the_bound_never_prints_as_the_bound``
   * - K8
     - The architecture says that the hdll ss_n40C_1v44 file has no leakage groups. 34 of its
       324 cells have them, though none of the ten cells does.
     - low
     - A shipped file is a proof corner when one of the ten cells holds leakage groups, and
       the report names the file as holding no leakage data for them.
     - ``tests/test_shipped.py``


Repairs after the timing tables and the proof corners
-----------------------------------------------------

These cases were found on a clone of the landing of the proof corners by the run, probe or
mutation named. Each fix has a test that fails without it. The tests of Q1, Q3, Q5, Q6 and Q7
were run on a copy of the project without the fix, and failed there. The mutations of Q2 were
applied one at a time to a copy, and each failed the named test.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - Q1
     - A kit comparison that compared nothing passed: ``ogleak lib --kit hdll --process ss``
       printed that no cell was left out, and a copy of the hdll Liberty files without leakage
       groups gave "0 proof corners ... pass" and exit 0.
     - high
     - A kit and process without a proof corner says so in those words in what the command
       prints, in the header of each of its libraries and in the report. A run that asks for the
       comparison and finds no shipped leakage value in a kit fails with "nothing was compared".
     - ``tests/test_kit_leakage.py::test_kit_without_any_shipped_leakage_fails_as_nothing_compared``,
       ``tests/test_kit_leakage.py::test_lib_on_a_kit_without_any_shipped_leakage_fails``,
       ``tests/test_kit_leakage.py::test_every_library_of_a_process_without_proof_corner_says_so``,
       ``tests/test_cli.py::test_lib_says_that_hdll_ss_has_no_proof_corner``,
       ``tests/test_report.py::test_report_lists_the_processes_without_a_proof_corner``
   * - Q2
     - Four one-line mutations passed the suite: the cell's median replaced by the maximum or the
       mean, the 50% bound taken inclusive, pin capacitance kept from the first side state, and
       pin capacitance measured at 60 fF.
     - medium
     - Tests of the product's own modules with states whose median differs from both, a cell at
       exactly 50% and one just past it, fake runners with unequal side states in both orders and
       a record of each transient's load, and second decks of hd inv_1 pin A and hd mux2i_1 pin S.
     - ``tests/test_kit_leakage.py::test_cell_figure_is_the_median_over_states``,
       ``tests/test_kit_leakage.py::test_cell_at_exactly_the_bound_is_kept_and_one_just_past_is_left_out``,
       ``tests/test_timing.py::test_capacitance_is_the_largest_over_side_states``,
       ``tests/test_timing.py::test_capacitance_is_measured_at_its_slew_and_the_lightest_load``,
       ``tests/test_timing_second.py::test_hd_mux2i_1_select_capacitance_is_the_largest_side_state``
   * - Q3
     - Leakage above the floor depended on the start point: hd o21ai_1 !A1&!A2&!B1 at tt 1.80 V
       25 C gave 1.3734e-14, 1.3709e-14 and 1.3736e-14 W from floating starts at a quarter, half
       and three quarters of the supply, and the settling bound allowed 13% at that current.
     - medium
     - Every point above the floor is finished from its 10 mV solution at the default
       ``vntol``, and the parser requires that finish. The VPWR current of the three starts then
       agrees within 2.3e-4. The settling sample is held to 1e-3 of the state's largest current
       plus 2^-52 A, never more than the floor term it had. The printed digits are not reached,
       because the source currents move in steps of 2^-60 A there, and VPB in that state holds
       only the Kirchhoff residual, which sets the written power to about 1.6% (I2).
     - ``tests/test_device_starts.py::test_o21ai_state_above_the_floor_does_not_follow_its_start``,
       ``tests/test_measure.py`` (finish and settling cases)
   * - Q4
     - Rise and fall capacitance were one number by construction, because the charge was
       integrated over a window in which everything settles (hd inv_1 A: 2.0842061 fF rise,
       2.0841917 fF fall).
     - medium
     - The charge is integrated over the input ramp alone, per edge, at the lightest load of the
       grid (hd inv_1 A: 2.0809111 fF rise, 2.0515789 fF fall at tt_025C_1v80). The run summary
       gives the median error of the written rise and fall capacitance against the kit at
       tt_025C_1v80 for each kit.
     - ``tests/test_timing_second.py::test_hd_inv_1_pin_capacitance_per_edge_against_a_second_deck``,
       ``tests/test_timing.py::test_kit_capacitance_errors_per_pin_and_edge``,
       ``tests/test_timing_session.py::test_summary_gives_the_median_capacitance_error_against_the_kit``
   * - Q5
     - A SIGINT that reached ngspice alone cut a transient short, and ``meas ... integ`` then
       integrated up to the last point reached without an error. Ctrl-C on ogleak printed a
       23-line traceback.
     - medium
     - An interruption line fails the measurement, and every transient prints its last time
       point, which must lie within one step of the stop. Ctrl-C prints one line and exits 130,
       and the workers block SIGINT so that their ngspice keeps running to the end of a transient.
     - ``tests/test_timing.py::test_each_interruption_line_fails_the_block``,
       ``tests/test_timing.py::test_transient_may_end_at_most_one_step_before_its_stop``,
       ``tests/test_timing_session.py::test_sigint_to_ngspice_fails_the_transient``,
       ``tests/test_timing_session.py::test_sigint_leaves_the_transient_of_a_shielded_worker_whole``,
       ``tests/test_interrupt.py``
   * - Q6
     - A read-only output folder was reported after every session had run, two runs into one
       output folder shared their run folders, and ``--workers`` ignored the process's affinity.
     - low
     - The output, library, cache, netlist and extraction folders are probed before anything is
       simulated, every call of the worker pool takes its own run folder, and the default number
       of workers is the number of cores the process may use.
     - ``tests/test_flow.py::test_folder_that_cannot_be_written_stops_the_run_before_it_simulates``,
       ``tests/test_flow.py::test_two_runs_into_one_folder_read_their_own_decks``,
       ``tests/test_cli.py::test_workers_default_to_the_cores_this_process_may_use``
   * - Q7
     - ``ogleak lib`` printed no model loads or time, ``gate_leakage`` was written as ``-0``, and a
       library whose cells' leakage was all left out gave 0 W in ``report_power`` without a word.
     - low
     - The command prints sessions, model loads and time, a zero is written as 0, the header
       comment names each left-out cell with its median and says that ``report_power`` counts
       only the written cells, and the manual says so and that internal power waits for release 3.
     - ``tests/test_cli.py::test_lib_prints_sessions_model_loads_and_time``,
       ``tests/test_liberty.py::test_gate_leakage_of_a_zero_current_reads_0``,
       ``tests/test_kit_leakage.py::test_library_names_its_own_left_out_cells_with_their_medians``
   * - Q8
     - The README did not mention ``make venv``, the options of ``ogleak lib`` or where
       ``signoff`` comes from.
     - low
     - The README says each, with the option defaults taken from the parser in the test.
     - ``tests/test_readme.py``

Review of the repairs after the timing tables
---------------------------------------------

One fresh reviewer, given the architecture, the manual, the issue and the uncommitted changes of
Q1 to Q8, reviewed them with short ngspice runs in a copy (at most two ngspice processes), and
compared sessions with the code before the repairs. The reviewer did not run ``make``, ``ogleak
run``, signoff, the full test suite or the second decks, read items Q2, Q7 and Q8 only in part,
and reviewed Q1 by reading and through its tests.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - I1
     - A finish that fell back spoiled every later point of its session. In a session of hdll
       a21oi_2 at ss 1.28 V and 1.30 V, -40 C, the finish of A1&A2&B1 ran gmin and source
       stepping, both failed, and every 1.30 V state then read up to 3.9 times a 1.30 V session
       alone, with Kirchhoff residuals of 1.7e-15 to 2.8e-15 A. With ``srcsteps=0`` the session
       passes; with ``gminsteps=0`` alone it does not.
     - high
     - A finish runs with ``srcsteps=0`` and restores the default of 1 after it. The option was
       first set for the whole session, and the full run ``ogleak 0.1.0 run 2026-12-20T10:03:35Z``
       then lost hd o21ai_1 at every ss -40 C proof corner, because the B1 rise capacitance
       transient (A1 and A2 high) fell back to gmin stepping there, which it had not done without
       the option. Any fallback outside a finish fails the session as before.
     - ``tests/test_device_starts.py::test_finish_that_falls_back_leaves_the_later_points_alone``
       (fails with the Kirchhoff residual above on a copy without the option)
   * - I2
     - The finished power of hd o21ai_1 !A1&!A2&!B1 (1.3970075e-14 W) is set by VPB, which equals
       the Kirchhoff residual in that state (-2.08e-16 A finished, -1.32e-16 A with KLU), so the
       written power is known to about 1.6%, and the issue's bound of the printed digits is not
       met.
     - medium
     - The test compares the VPWR current across starts, and the manual states the precision of
       such a state. The printed digits stay unmet and are named in the closing note of the
       repairs.
     - ``tests/test_device_starts.py::test_o21ai_state_above_the_floor_does_not_follow_its_start``
   * - I3
     - The settling sample still cannot see a start dependence of 0.3% at 7.5e-15 A (the old
       deck's repeat moved 0.32% and passed at 0.10 of the new bound), and the parser did not
       require a finish after a point above the floor.
     - medium
     - The parser fails a point above the floor without a finish and a point below it with one.
       The manual says that below about 2.2e-13 A the settling bound is wider than 1e-3 of the
       current, so the finish, not the sample, removes the dependence there.
     - ``tests/test_measure.py::test_point_above_the_floor_without_its_finish_fails``,
       ``tests/test_measure.py::test_point_below_the_floor_with_a_finish_fails``
   * - I4
     - The basis stated for 2^-52 A (the largest Kirchhoff residual, 1.7e-16 A) is stale:
       residuals reach 4.25e-16 A (hdll a21oi_2 tt 1.80 V -40 C !A1&A2&!B1), and the quarter-start
       figure of Q3 read 1.3741e-14 W in place of 1.3734e-14 W.
     - low
     - The bound rests on the settling changes measured between the floor and 2.2e-13 A (at most
       1.7e-16 A over every point of nine cells of both kits at tt, ss and ff), and the figures
       are corrected.
     - manual, section Leakage session
   * - I5
     - Two runs at once share ``build/extract`` and ``build/netlist`` whatever ``--out`` says;
       two extractions into an empty folder failed in one of three trials with "subcircuit not
       found".
     - low
     - Extraction and netlist writing take a lock on ``build/extract/.lock``.
     - ``tests/test_flow.py::test_two_runs_extract_and_write_netlists_into_one_folder_at_once``
   * - I6
     - The run summary counted its failures before the capacitance comparison added its own, so
       a failed comparison read "failures 0".
     - low
     - The comparison runs first.
     - ``tests/test_timing_session.py::test_summary_counts_a_failed_capacitance_comparison``
   * - I7
     - The README said that ``ogleak lib`` writes a run summary, which it does not.
     - low
     - The README names what the command writes.
     - ``tests/test_readme.py``
   * - I8
     - A Ctrl-C while libraries are renamed into place leaves some new beside some old, and a
       worker stopped inside a cache write leaves a ``.tmp`` file, while the manual said that an
       interrupted run leaves everything as it was (read, not run).
     - low
     - The manual says both. The libraries are still renamed into place one at a time.
     - manual, section Command line
   * - I9
     - The write probe covered the output folder and its ``lib`` folder, but not ``lib/KIT``,
       ``build/cache``, ``build/netlist`` or ``build/extract`` (read, not run, since the review
       ran as root).
     - low
     - Each of them is probed.
     - ``tests/test_flow.py::test_folder_that_cannot_be_written_stops_the_run_before_it_simulates``


Review of the three-state cell
------------------------------

einvp_1 was built as R3, R24 and R25 give it. The session places the cell twice, a B source
presets Z for the enable transients, the disable delay is taken from the driver's current, and the
read-back, the separate disable run and the kit's disable tables check what is written. One fresh
reviewer, given the architecture, the issue, the manual and the change, ran short ngspice decks of
its own against the CI sample ``ogleak 0.1.0 run 2026-12-20T12:54:50Z`` and the signoff runs on its
libraries, and read the rest. It did not run make, ``ogleak run`` or signoff.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - V1
     - signoff fails the hdll einvp_1 enable of Z falling at tt_025C_1v80, slew 46.8 ps, load
       0.4 fF: 31.13 ps written against 28.96 ps. The preset leaves the node between the two NMOS
       (sndA) at its DC level of 1.50 V, while signoff's bench pulls Z to the rail for 1.5 ns from
       a start with Z floating and leaves it at 1.10 V; the two benches' starts give 31.13 ps and
       28.98 ps. The wrong-rail check read Z at time 0, while the preset still held it.
     - high
     - The definition stays: a bus held at the other rail leaves every node at its DC level,
       which is also the slowest start. The item, and the six of the same cause in the signoff
       runs of ``make libs`` (hdll tt_025C_1v80 twice, ss_125C_1v60 twice and tt_150C_1v80, hd
       ss_125C_1v60), stand on the pending list as faults of signoff, with a second simulation
       from a held bus in their place.
       Z is now read for the wrong-rail check when the preset has let go.
     - ``tests/test_enable_second.py``,
       ``tests/test_three_state_timing.py::test_enable_that_starts_at_the_wrong_rail_fails_in_ngspice``;
       the pending rows and report Release 1 three-state cell
   * - V2
     - The kit disable check takes the median over both edges. The 0 to Z edge alone misses the
       kit by a median of 41.6% (hd) and 27.3% (hdll), against 21.8% and 14.9% for both: its delay
       falls from 15.2 ps at 10 ps to -1.8 ps at 1.5 ns, where the kit's rises from 12.9 ps to
       43.9 ps, because at TE = VDD/2 the NMOS stack already passes only 9.9% of its enabled
       current. At ss 125 C 1.60 V the same definition gives -61.2 ps at 1.5 ns. No single current
       share fits both edges.
     - medium
     - No change of the bound, which the architecture sets over the delays of both edges as
       signoff's reference check does. Each edge's own median is printed and reported beside it,
       and the manual states that the 0 to Z delay turns negative under slow ramps. The
       definition is the architecture's (R25).
     - ``tests/test_cli.py::test_summary_gives_the_disable_checks``; report Release 1 three-state
       cell
   * - V3
     - The read-back judged held states by 5% or 1 pA, which at 25 C and -40 C judges nothing: a
       group without VDD times I(Z), with the low hold's I(Z), or doubled all passed at 25 C.
     - medium
     - A held state's group, pg currents and gate leakage are the session's own numbers and are
       now held to the printed digits, and I(Z) of each hold, taken by Kirchhoff's law from the
       written currents, to the session's Kirchhoff bound plus the printed digits.
     - ``tests/test_checks.py::test_writer_fault_of_a_held_group_fails_at_any_size``,
       ``test_output_current_just_past_its_bound_fails``
   * - V4
     - The pending list did not match the run: no kit-leakage rows for einvp_1, stale corner
       medians and einvp_1 ``present`` rows under which nothing failed.
     - medium
     - The list was written again from the runs of this change.
     - the kit gate and signoff on every landing
   * - V5
     - The Z capacitance is taken over the 167 ps ramp alone and reads about 4% below the charge
       once settled (hd tt 25 C, A low: 2.305 fF against 2.404 fF).
     - low
     - None. Every pin's charge is taken over its input ramp, as the repairs after the timing
       tables decided (Q4), so that both edges and the load show in it; Z follows the same rule.
     - ``tests/test_three_state_second.py``
   * - V6
     - Writing the libraries a second time, after a disable miss, reported every left-out cell
       twice; and a kit table that could not be read dropped the separate run's miss of the same
       cell (read, not run).
     - low
     - The second writing replaces what the first reported, and the separate run's miss is kept.
     - ``tests/test_timing_liberty.py::test_libraries_written_again_report_each_left_out_cell_once``,
       ``test_separate_run_miss_stands_when_the_kit_table_cannot_be_read``
   * - V7
     - OpenSTA adds the Z capacitance to the load of the driving einvp_1, whose tables already
       hold it, so paths through an enabled einvp_1 are timed late.
     - medium
     - Not fixed yet. The miss stands on the pending list.
     - pending ``ogleak:timed-paths:all``
