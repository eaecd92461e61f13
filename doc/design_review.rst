Design review findings
======================

The plan was reviewed before design work started, and a second set of cases came in later from a reading of the plan and the specification. Each finding below carries the case that fails, our fix, and the test or run that covers it. Where the part is not built yet, the finding names the row of ``signoff/pending`` that holds it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 30 30

   * - #
     - finding
     - severity
     - fix
     - covered by
   * - 1
     - Hold reference on the wrong output edge. With one reference taken with the data settled before the clock, a hold job timed the opposite Q edge, so at a clock slew of 18.6 ps every offset failed the 1.10 criterion (or, for the other edge, the target landed at a 22 % pushout).
     - high
     - Every figure has its own reference: the same capture on the same outputs and edges with the data settled. For hold that is the old value captured while the data moves ten reference delays after the clock, so a hold rise_constraint times Q falling and Q_N rising, exactly as its search does.
     - ``tests/test_constraint.py::test_hold_reference_times_the_same_output_edge_as_the_hold_search``
   * - 2
     - Budget several times too small. The plan counted 15 runs at 0.4 s a point and 16 points a table.
     - high
     - The budget is kept in counted runs times a unit cost measured in the real control loop at the four corner slew pairs. References are run once a clock slew and shared by every point of a table, data edges move with ``alter``, brackets start from the interpolated neighbours, and batches are split into parts of four points that run on every free core.
     - the budget tables in ``doc/method.rst``: the unit costs from ``python -m umsel.budget``, the old and new constraint search of sg13g2_dfrbp_1 measured side by side in one run, and the CI wall time on two cores with the host's unit cost
   * - 3
     - Clock gate modelled as edge-triggered, with no disabled hold case.
     - high
     - CLK to GCLK is a combinational, positive_unate arc, and each of the four gating setup and hold cases has its own criterion, which follows the value the gate captures.
     - ``tests/test_clock_gate.py::test_a_disabling_capture_is_steady_and_an_enabling_one_a_transition`` and ``test_each_criterion_passes_far_on_the_safe_side_and_fails_far_on_the_other`` (all four cases), ``tests/test_gate_plain.py`` (a plain testbench against one setup and one hold figure), and ``make sta-gate`` in CI (``sta/clock_gate.tcl``, a clock propagated through the gate to a register)
   * - 4
     - Nelder-Mead on a flat objective: started at 300 ps, it only shrank and returned 300 ps at the (2.5074 ns, 18.6 ps) setup fall point.
     - high
     - The simplex starts at the passing end of the bisection's bracket and minimises the distance of the least swing share at 1.10 reference delays from one half. We found the share flat far from the knee at slow clock slews too, so the start is the bracket once it is 50 ps wide (see ``doc/method.rst``).
     - ``tests/test_constraint.py::test_nelder_mead_agrees_with_the_bisection_at_the_slow_data_corner``, and the cross-check at the four corners of one setup and one hold table in every CI run
   * - 5
     - Wrong-edge fault on the latch not caught on a value.
     - high
     - A plain GATE-falling testbench in ``tests/cases/latch_plain/`` against the written table, and a geometrically widening bracket. The fault's build searches the testbench's grid point in the copy (``make latch-point``), and the testbench reads that point (``make latch-plain``).
     - the ``latch_setup_gate_rising`` ``[[fault]]`` of ``signoff/umsel.toml``, and ``tests/test_latch.py::test_the_wrong_edge_fault_ends_on_a_number_that_the_plain_testbench_rejects``, where the patched search ends near -0.94 ns at (18.6 ps, 18.6 ps)
   * - 6
     - Runs where the output never switches. At (18.6 ps, 18.6 ps) the 0 ps bracket end does not capture, so a failing ``meas`` failed the whole job.
     - high
     - A search step measures only what cannot fail (the output level 1.10 reference delays after the clock, and its least and greatest level from two reference delays to the end of the window) and prints an index-numbered pass flag. Variables live in the const plot and are set afresh every step. A ``meas`` that can fail runs only where a capture must happen (the references), and its failure stops the job.
     - ``tests/test_constraint.py::test_a_bracket_end_that_does_not_capture_is_an_outcome`` and ``test_a_reference_whose_output_never_switches_is_an_error``
   * - 7
     - Cache key misses the model files.
     - high
     - The key covers every file the deck reaches through ``.lib``, ``.include`` and ``osdi`` lines, in the deck and in ``.spiceinit``, with ``PDK_ROOT`` and ``PDK`` expanded, plus the ngspice version.
     - ``tests/test_cache.py::test_changed_model_byte_misses_cache``
   * - 8
     - Refinement rule fills the point cap at once.
     - medium
     - Probes go only where the second differences predict a miss of more than half the bound, only the coordinates of missed probes join the index, and an axis may grow to 25 points in four passes.
     - ``tests/test_grid.py::test_refine_adds_only_missed_probes`` and the refined inv_1 tables of every CI run. Constraint tables probe fewer lines, and their grid sizes from the side-by-side ``make lib`` runs are in the budget of ``doc/method.rst``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - case
     - outcome
     - covered by
   * - 1
     - Search steps ended 1.2 reference delays after the clock, before a lost capture could show, so a hold step could pass while Q later fell back.
     - Fixed. Every step now runs until both ramps have ended plus ten reference delays, and it passes only if each output stays within 10 % of the swing of the captured value from two reference delays after the clock to the end of the window.
     - ``tests/test_constraint.py::test_search_window_sees_a_lost_capture``
   * - 2
     - Latch setup shared one D-to-Q reference across data slews, though that delay follows the data slew.
     - Fixed. A latch table has one relaxed D-to-Q reference for each data slew (its data edge is fixed), and the 10 % limit is timed from the D edge.
     - ``tests/test_latch.py::test_each_data_slew_takes_its_own_d_to_q_reference_in_both_orders``, ``test_searches_at_two_data_slews_measure_unequal_references`` and ``test_a_latch_reference_whose_q_never_moves_fails``

Review of the budget change
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - case
     - outcome
     - covered by
   * - 9
     - ``[[rebuilt]]`` fails once the committed library holds more cells than the fresh sample.
     - Fixed. ``make lib`` commits one single-cell library for each sampled cell under ``liberty/tt/``, and ``signoff/ci.toml`` has one ``[[rebuilt]]`` entry each, against ``build/tt/single/``. The merged library of every cell is judged by ``signoff/umsel.toml``.
     - the ``rebuilt`` check of ``signoff run signoff/ci.toml`` in every CI run
   * - 10
     - A seeded run could add grid points, so an unchanged cell failed ``[[rebuilt]]`` and grids crept towards their limit.
     - Fixed. A seeded run keeps the seed's grid, judges the stored probes again and fails naming the interval when one misses. Only an unseeded ``make lib`` grows a grid, and its last pass has looked at every interval.
     - ``tests/test_constraint.py::test_a_seeded_table_keeps_its_grid_and_adds_no_point`` and ``test_a_seeded_table_whose_stored_probe_misses_fails_naming_the_interval``
   * - 11
     - The run-count targets were below what the step-out rule can reach.
     - Targets restated as half the search runs of an unseeded table and 2.5 runs a point for a seeded rebuild. Both are measured in ``doc/method.rst`` (Budget), with the runs named.
     - ``tests/test_constraint.py::test_a_seed_that_still_holds_costs_two_runs`` and the Budget tables
   * - 12
     - CI still overran the hour on the slow host.
     - CI characterises the sample seeded from the committed library, searches unseen points from the table's interpolated value in parallel, and its wall time on two cores is recorded beside the host's unit cost.
     - the CI table in ``doc/method.rst`` (Budget)
   * - 13
     - Two faults were no longer caught, because their builds did not characterise what their patches touch, or their checks read the committed library.
     - Fixed. The latch fault's build searches the grid point of the plain testbench in the copy, and its check reads that point. The leakage fault's build characterises sg13g2_inv_1 alone in the copy into a library of its own, and its check runs the unseen-leakage check on that library. Both checks build what they read themselves when the copy's build did not run, because signoff runs a fault's command on a clean copy without its build.
     - the ``latch_setup_gate_rising`` and ``swapped_leakage`` ``[[fault]]`` entries of ``signoff/umsel.toml``

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - case
     - outcome
     - covered by
   * - 14
     - The release report could describe another library than the one it names: ``signoff/ci.toml`` and ``signoff/umsel.toml`` both said ``name = "umsel"``, so both runs wrote ``build/signoff/umsel/`` and each emptied it first.
     - Fixed. ``signoff/ci.toml`` is named ``umsel-ci``. ``make lib`` runs ``signoff run signoff/umsel.toml`` on the library it has just written before ``make release``, and ``make check`` builds the release report after that run. The report takes the ``report.json`` it reads as an argument and fails unless that run has the configuration's name and judged the same library file (by SHA-256) and the same cell list. The corner samples have no configuration yet, because no corner is built.
     - ``tests/test_release.py``: ``test_a_run_on_another_library_fails``, ``test_a_run_on_another_cell_list_fails``, ``test_a_run_of_another_configuration_fails`` and ``test_the_two_configurations_have_names_of_their_own``, and the ``release report`` part of ``make check`` in every CI run
   * - 17
     - A whole-netlist simulation cannot sensitise most register pairs of the counter: every edge at D_1 to D_3 is launched by Q_0 rising, so six of the ten launch and capture pairs never produce an edge at the capture pin.
     - Fixed. Each path that OpenSTA reports runs in ngspice from its own ``write_path_spice`` deck, with the side inputs at sensitising levels and our converted cells, and a path that does not switch fails the run with its name. The whole counter is simulated once, as the second simulation of Q_0 rising to D_3 at 0110 to 0111, and for the smallest period that counts.
     - ``make paths`` in every CI run, ``tests/test_paths.py`` (``test_a_path_that_does_not_switch_in_ngspice_fails``, ``test_the_path_deck_meets_the_whole_counter_run_of_the_same_path``), and the counter period in the record ``reports/checks_tt.json``, checked by ``make records-check``
   * - 18
     - The CI hour is already spent on the slow host, and each later item adds work: 36 min at 0.442 to 1.190 s a run is 50 to 65 min at 0.612 to 2.131 s, and the two corners, the new tables and the doubled unseen points would take it to 90 to 125 min.
     - The end-state budget is written first, in ``doc/method.rst`` (CI budget), with an allowance for every part of ``.ci/run`` at the slow host's unit cost, summing to at most 50 minutes. Unseen points are judged by the two-run window of a refinement probe and searched on only when it misses, so they cost about 2 runs a point instead of 8.
     - the CI budget table in ``doc/method.rst``, the two-core CI run recorded under it with the host's unit cost, and ``tests/test_validate.py`` (windows just held and just missed in both directions)

Fourth review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - case
     - outcome
     - covered by
   * - 19
     - No library that CI writes could be mapped by ``abc -liberty``: with an inverter and a NAND2 ABC stops with "Library with only 2 cell classes cannot be used", so the mapping and the timed paths never judged fresh models.
     - Fixed. sg13g2_buf_1 is in the cell list and the tt sample, and ``make mapping`` maps the counter with ``abc -liberty`` on the library that CI has just written and on the committed library, then times it in OpenSTA. The timed paths are not built yet (``spec:timed_paths``), and no corner sample exists yet.
     - ``tests/test_mapping.py`` (ABC's refusal and crash on libraries without a buffer) and the ``mapping`` part of ``make check`` in every CI run
   * - 20
     - A record of the own checks could stay fresh while the inputs of its verdict changed: a kit update of one cell's CDL, or a new side state in ``cells/sg13g2.toml``, changes neither the library, nor the check modules, nor the model files. A key built like the result cache's would also hold the absolute kit path.
     - Fixed. The key of ``reports/checks_CORNER.json`` hashes the library's probes file, the cell list, every module and deck template, the converted netlists and the kit CDL, the ``.spiceinit``, the model files and the ngspice version, with kit paths relative to ``PDK_ROOT``. The record lists the tables and states it judged, and CI compares that list with the library.
     - ``tests/test_records.py``: ``test_one_changed_byte_makes_the_record_stale`` (the library, the cell list, a converted netlist, a deck template, a module), ``test_record_made_under_another_pdk_root_matches``, ``test_table_missing_from_the_judged_list_fails``, ``test_table_added_to_the_library_fails``, ``test_missing_record_fails``, ``test_garbled_record_fails``, ``test_failing_constraint_verdict_fails`` and ``test_committed_record_is_fresh_and_passing``, and ``make records-check`` in every CI run
   * - 21
     - The ported TSPC sizes left five devices without contacts: 0.27 um scaled by 0.13/0.18 is 0.195 um, where the kit's PCells draw no contact row.
     - Not built yet. Widths round to 10 nm, and the layout script fails on a device without a contact.
     - ``signoff/pending``, row ``spec:tspc_flip_flop``
   * - 22
     - The custom cell could not be signed off: a ``cells`` configuration without ``[routed]`` fails its routed check, and nothing gated the custom library.
     - Not built yet. ``make routed`` places and routes a shift register of the cell with the installed flow, CI runs ``signoff/custom.toml``, and the custom library has a record of its own.
     - ``signoff/pending``, row ``spec:tspc_flip_flop``
   * - 23
     - Sharding by job could not finish a cell whose tables share a grid or a fold, because the shared-grid decks exist only once jobs on other shards have finished.
     - Not built yet. The shard unit is a group that shares a grid or a fold, and the Slurm test includes a flip-flop whose setup and hold share a grid.
     - ``signoff/pending``, row ``spec:shard``
   * - 24
     - A buffer into eight CLK or D pins was timed 12 to 16 % late: each pin capacitance was the charge settled 0.5 ns after its ramp.
     - Fixed: the charge over one 40 ps ramp.
     - ``make paths`` (``fanout``, ``chain``)
