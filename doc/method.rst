umsel method
============

umsel characterises SG13G2 standard cells from the kit's CDL netlists. Every number it writes into a Liberty file comes from our own ngspice 45 runs on the kit's PSP models. The shipped Liberty is read for its header only (units, thresholds, ``slew_derate_from_library`` and the index grids), and signoff compares our tables with it.

The flow for one corner is short. ``umsel/netlist.py`` rewrites the CDL ``M`` lines as subcircuit instances of ``sg13_lv_nmos`` and ``sg13_lv_pmos`` (the model computes the junction areas when ``as`` is zero). A DC logic pass checks every input vector and stored state against the function in ``cells/sg13g2.toml``. Then the deck templates in ``umsel/decks/`` are rendered for capacitance, delay and constraint jobs, run by ``umsel/spice.py`` in a pool of single-threaded ngspice processes, and the results are written by ``umsel/liberty.py`` as one Liberty file per cell, which ``make`` merges under the header.

Setup and hold
--------------

The study's sweep
~~~~~~~~~~~~~~~~~

The reference study (Setup-time optimisation of a TSPC D flip-flop for a time-based SAR ADC, section 2.5 and Appendix A) drives WinSpice from MATLAB. Its plotting script steps the data-to-clock offset from 300 ps down to 0 in 10 ps steps, runs one transient per step, and takes clock-to-Q and data-to-clock between the samples nearest to the 50 % level of each waveform. The setup time is read off the plot of clock-to-Q against data-to-clock, where clock-to-Q starts to grow.

``python -m umsel sweep CELL PIN`` runs the same sweep at the smallest slews for each data edge, in one deck, and ``make report`` plots it (``reports/sweep_sg13g2_dfrbp_1_D.png``) with the pushout and pass-fail points marked. We take the crossings by interpolation rather than the nearest sample, and a step whose outputs do not reach the captured value is drawn as "no capture" without a delay. The study's nearest-sample rule would pick a glitch there, because 50 % of the maximum of a flat Q is no crossing at all.

The sweep gives a picture, not a number. Its resolution is 10 ps, and nothing in it says where on the knee the setup time lies, so we define the number by a pushout criterion and find it by a bracketing search to 0.1 ps.

Pushout criterion
~~~~~~~~~~~~~~~~~

The setup time is the smallest data-to-clock offset (data 50 % to clock 50 %) at which every observed output still switches no later than 1.10 times its own reference clock-to-output delay. The hold time is the smallest clock-to-data offset at which the old value is still captured the same way. Offsets are positive when the data moves before the clock for setup and after the clock for hold, which is Liberty's sense for ``setup_rising`` and ``hold_rising``.

A search step only has to tell whether each output crossed 50 % by then, so it measures the output level at exactly ``t_clock + 1.10 ref`` with ``meas find at=``, which cannot fail. An output has crossed 50 % by that time exactly when its delay is within 1.10 reference delays. A step passes when every output (Q and Q_N) is past 50 % towards its captured value at that time and stays within 10 % of the swing of that value from two reference delays after the clock to the end of the window. The window runs until both ramps have ended plus ten reference delays, so a capture that is lost late (the master overwritten after Q has moved) fails the step. The fold over outputs happens inside the step, so the worse output rules.

References
~~~~~~~~~~

Each table has its own references, one per clock slew, shared by every data slew. A reference is the same capture on the same outputs and edges with the data settled.

.. list-table::
   :header-rows: 1

   * - table
     - data edge
     - captured
     - reference
   * - setup rise_constraint
     - D rises before CLK
     - 1 (Q rises, Q_N falls)
     - D settled: its ramp ends 1 ns before the clock ramp starts
   * - setup fall_constraint
     - D falls before CLK
     - 0
     - as above
   * - hold rise_constraint
     - D rises after CLK
     - 0, the old value (Q falls, Q_N rises)
     - D moves ten reference delays after the clock, measured in two runs: first with the data far after the clock, then at ten of those delays
   * - hold fall_constraint
     - D falls after CLK
     - 1
     - as above

A hold step first stores the opposite of the old value with a fast clock pulse, then sets the old value with a fast data edge, and then captures it at the measured clock edge while the data moves to the new value at the offset. Preset edges use the smallest index slew (18.6 ps), so a slow index slew never stretches the preset. Both outputs carry 1 fF (the smallest index load).

The references are run in a deck of their own before the search decks of a table, and their values are written into every later deck of the table, so all points of a table see exactly the same references.

A reference run ends its window like a search step, ten reference delays after both ramps. The first run of a clock slew has no delay to go by, so it takes a placeholder of 0.2 ns and ends 2 ns after the ramps, which is several times the clock-to-output delay at 1 fF. The second hold run takes ten times the delay that the first one measured. The placeholder was 2 ns before (a 20 ns tail in a run of 26 to 31 ns). On the hold fall_constraint table of sg13g2_dfrbp_1 (the kit's 16 points, 12 points between them and one pass-fail point, uncached, one core each, commit d3c0bea against af2552c) the shorter tails, together with one deck a batch (see Search), gave the same answer at every point with the same 206 runs, in 121.0 ngspice seconds against 127.9.

Search
~~~~~~

The whole search of a point runs inside one ngspice ``.control`` loop, with one model load a job. Between steps the data and clock sources are changed with ``alter @vdat[pwl]`` and ``alter @vclk[pwl]``, which needs no ``reset``. Loop state is kept in vectors created in the const plot before the first ``tran``, so ``destroy all`` after each step keeps it. Control lines use ``gt`` and ``lt``, never ``>`` and ``<``, which ngspice reads as redirections. Scratch measures are named ``m_...`` and the runner does not read them as figures, because every step prints them again. The phases of the loop are named once in ``umsel/constraint.py`` (``PHASES``) and listed in a comment of every rendered deck.

A search ends when its bracket is at most 0.1 ps wide and both of its ends were simulated, the lower one failing and the upper one passing. The upper end is written. How the first two ends are found depends on what is known about the point.

.. list-table::
   :header-rows: 1

   * - point
     - start
   * - the first point of a table (the study's)
     - the bracket [0, 300 ps], passing end run first
   * - a point of the kit's grid after the first in a deck
     - the answer before it ± 25 ps
   * - a point among the answers so far
     - an estimate from them, then steps of 0.5 ps away from it, each twice the last, until the verdict changes
   * - a point of a seeded run (``--from``)
     - the written value, then steps from 0.1 ps
   * - an end that does not do what it should
     - the end moves by the width, which then doubles, at most 12 times

The estimate for a point among answers is a local cubic through the answers on each grid line through the point, corrected by the same cubic's residuals on the crossing line, and the mean of the two directions. A point on no line with two answers around it takes linear interpolation over the triangulation of the answers. This follows the curvature that made the point a grid point, where bilinear interpolation would not.

Every step also records the least share of the swing that the outputs have covered at the criterion's limit (1.10 reference delays after the clock for the pushout point). A step passes the pushout criterion only when that share is above one half, and near the answer the share is close to linear in the offset. A sweep of fixed offsets at (18.6 ps, 18.6 ps), setup rise, run with the decks of commit b148199 while this rule was chosen (not repeated in CI), gave a least share of 0.4985 at 125.5 ps, 0.5008 at 125.7 ps and 0.5032 at 125.9 ps, with the verdict changing between the first two. So once the bracket exists, the next offset is taken where the secant of the share through the last two runs (or else the bracket ends) meets one half, 0.045 ps past it on the side of the farther end. When the secant is right, the next run lands on the far side and the one after it on the near side, and the bracket is closed. Halving takes over when the secant leaves the bracket or two aimed runs in a row did not halve it, so at least every third run of the closing phase halves the bracket, and the phase fails the job after 40 runs. While stepping out, a step goes to the secant's crossing instead where that lies within 16 steps.

A widening or halving count that reaches its limit fails the job with the point named. A bracket end that does not capture is an outcome of the search, never an error, while a ``meas`` that fails where a capture must happen (a reference) stops the job.

Refinement probes
~~~~~~~~~~~~~~~~~

A constraint table refines by the rule of the delay tables (see Grid refinement below), with three differences that make it cheaper without moving the bound.

* A flagged interval is probed at its midpoint on the kit's index coordinates of the other axis and on every line whose own curvature estimate flagged it, not on every coordinate. The line where the estimate is largest against the bound is probed first, and the others only when it held, because one miss adds the coordinate. The first ``make lib`` of this change probed only the kit's lines and that largest line. Its hold rise_constraint table of sg13g2_dfrbp_1 then lacked the data slew 0.20526 ns, and three probes of the old search's run (see Old and new search side by side) missed its interpolation by up to 1.61 ps against the 1.5 ps bound. So every flagging line is probed now. With that rule the table has the coordinate again, and none of the old run's 635 probes over the four tables misses the new tables.
* A probe asks only whether its answer lies within the bound of the interpolated value. Its window is the range of measured values that the interpolation holds (``umsel.grid.window``, exact for the 1.5 % and 1.5 ps bound). The search runs both ends of the window, and the probe held when the upper end passes and the lower end fails. That costs two runs and keeps no value. A probe that misses is searched on from the end that did not hold, because its coordinate joins the grid and its answer is needed there.
* Every pass looks at every interval, not only at those next to new coordinates, and the refinement ends when a pass adds nothing, so the last pass has checked every interval under the same rule. No window is judged twice, but one that held is searched again as a grid point when another probe of its interval misses.

The probes of every table are stored beside the library (``liberty/umsel_tt.probes.json``) as (data slew, clock slew, axis).

Seeded runs
~~~~~~~~~~~

``python -m umsel characterise --from LIB`` takes the grids of a written library and its values as the first guesses. With a first step of 0.1 ps, a value that still holds costs two runs (it passes, and 0.1 ps below it fails), and a value that moved is found as any other. The answer never rests on the seed, because both bracket ends are simulated. A seeded run adds no grid point. It judges the stored probes of each table again, with windows from the new values, and when one now misses it fails and names the interval, because only an unseeded ``make lib`` may grow a grid. A seeded rebuild therefore has exactly the committed index, which is what ``[[rebuilt]]`` compares. The delay and slew tables of a seeded run keep the written grid of each table too: the union of an arc's grids is simulated once, and no probe is run, because signoff's arcs check measures every delay table between grid points on the committed library.

Shared grids and the window check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The setup and the hold of one data edge mark the two ends of the window in which the data must be stable, and their sum is its width. In one run the edge is captured either new or old, so that width can never be negative. Each table is refined on its own, but the two are then searched on one grid, the union of both refined grids (and of every side state's grid, see The scan flip-flop), so the sum is measured at every written point. Before this rule, sg13g2_dlhq_1 D rise_constraint had the data slew 1.8852 ns in its hold table only, and at (1.8852 ns, 18.6 ps) the hold value written there plus the setup interpolated between 1.263 and 2.5074 ns came to -0.83 ps, while the sums at the shared grid points were 3.25 to 5.0 ps (the committed library of commit 47dd972). Two tables that each hold their 1.5 ps bound can close so narrow a window between them.

``python -m umsel.window LIB``, run by ``make validate``, checks every setup and hold pair of the written library (setup_falling with hold_falling for the latch) at every point of the union of the two grids and at the midpoint of every cell of it. It fails when a sum is below zero, naming the pair and the point, and when the two tables do not share one grid. The grid points decide: on each cell of the union grid both tables are bilinear, so their sum is bilinear as well, and a bilinear function on a cell is a convex combination of its four corner values, so it is never below the least of them. The midpoints are checked all the same. Recovery with removal and the non-sequential setup with hold join the same rule once they are written.

Unseen points
~~~~~~~~~~~~~

The unseen-point check (``make validate``) judges every written constraint table of a library at two slew pairs that no table was built on, (0.12385 ns, 0.37235 ns) in the first interval of the kit's 4 x 4 grid on both axes and (1.2835 ns, 1.4032 ns) in its last, so both end intervals of each axis keep a point. The first interval of the clock axis is where the tables bend most. The points were drawn once with a fixed seed (``umsel/validate.py`` says how) and are kept as a fixed list. A point that lies on a written coordinate or on the line of a stored probe of the table it judges fails the check, rather than being drawn again.

A point is judged by the window of a refinement probe (see Refinement probes), with the unseen-point bound of 5 % or 3 ps: the upper end of the window must pass and the lower end must fail, which costs two runs. Where a table folds several side states, the upper end must pass in every state and the lower end must fail in at least one, because the written value is the greatest of them. Only a window that misses is searched on to 0.1 ps, so that the miss is reported with its measured error. ``build/tt/unseen.md`` says for every point whether its window held or it was searched. The worst errors quoted in the cell sections below come from the earlier form of this check, which searched two random points of each table to 0.1 ps.

Committed records
~~~~~~~~~~~~~~~~~

The unseen points and the unseen leakage states (see Leakage) run ngspice for minutes, so CI does not run them on the committed library. ``make lib`` ends with ``make records CORNER=tt`` (``python -m umsel.records make``), which runs both through ``umsel/validate.py`` and ``umsel/leakage_check.py`` on every cell of ``cells/sg13g2.toml`` that the committed library holds, and writes ``reports/checks_tt.json``. The record holds the SHA-256 of the library file, a key, each check's verdict, point count and worst figure (for the constraint tables the worst error in ps against its bound, with its table and point, or that every window held; for leakage the worst error against its allowance), the tables and states it judged (every constraint table by the check's label, and every ``when`` state of each cell with ``cell_leakage_power``), and the run that made it: the command line, the commit with a flag for uncommitted changes, and the date, which are kept for the reader and not verified.

The key is a SHA-256 over the sorted names and SHA-256 of every file that can change a verdict, and the ngspice version line. The files are the library's probes file, ``cells/sg13g2.toml``, every module of the package and every deck template, the converted netlists in ``build/netlists`` and the kit CDL they come from, the kit's ``.spiceinit``, and every model file that a deck reaches from it and from its ``.lib cornerMOSlv.lib`` line, followed by the same code that keys the result cache. Kit files are named relative to ``$PDK_ROOT`` and project files relative to the project, so a record made under another ``PDK_ROOT`` with the same content still matches.

A record is stale when the library's bytes or the key differ from the record's: a changed byte in any of those files, a module or template added or removed, another ngspice. It is incomplete when the library holds a table or state that the record did not judge, or the record judged one that the library does not hold. ``make records-check`` (``python -m umsel.records verify``) recomputes the hashes and the key, reads the library's tables (``umsel.liberty.written_tables``) and states, and fails when the record is missing, stale, unreadable, incomplete or holds a failing verdict, with one line a problem and a last line that names ``make records CORNER=tt``. ``make check`` runs it on the committed library, keeps the window check live there, as it runs no simulation, and runs the unseen points and leakage states live only on the library that CI has just built from the sample (``build/tt/umsel_tt.lib``, the cells of ``CI_CELLS``). So a committed library lands only with a passing check of exactly its bytes by exactly the current code and kit, and a change to any module or deck template lands only with a record made again.

The committed record is that of the library of commit 8ad8593, which ``make lib`` wrote and judged on eight cores: all 72 unseen points of the 36 constraint tables held by window, and the 148 leakage figures of the eight cells were met again, the worst against its allowance being sg13g2_nand2_1 ``A&B`` at 0.00036 pW of the allowed 3.18 pW. With an empty result cache, ``make records`` took 395 s on two cores (``taskset -c 4,5``, ``UMSEL_JOBS=2``) for the library of commit af2552c, with the same verdicts. ``make records-check`` takes 2 s in CI.

Pass-fail point
~~~~~~~~~~~~~~~

The pass-fail point is the smallest offset at which every output still reaches the captured value (within 10 % of the swing) ten reference delays after the clock and holds it to the end of the window. It is found by the same search to 0.1 ps, aimed at a share of 0.9 ten reference delays after the clock, at the four corner points of every table. Its bracket comes from the pushout search's own runs: the pushout point is the passing end, and the lowest offset that search tried, or 25 ps below the pushout point where that is lower, is the first failing end. A seeded search tries only 0.1 ps below its answer, hence the 25 ps. A seeded table starts its pass-fail searches from the pass-fail values that ``make lib`` stored beside the library (the ``pass_fail`` entry of the probes file), with a first step of 0.1 ps, as its pushout searches start from the written values. The pass-fail criterion is weaker than the pushout criterion, so the pass-fail point must not lie above the pushout point, and a table whose pass-fail point does fails the job. ``reports/method_tt.md`` lists both at every corner.

Nelder-Mead cross-check
~~~~~~~~~~~~~~~~~~~~~~~

scipy's Nelder-Mead searches the offset again, with a different objective, as a check on the pushout search. Each evaluation is one ngspice run at a fixed offset, and it measures the share of the swing that each output has covered 1.10 reference delays after the clock edge. The objective is the squared distance of the least share from one half, which is zero exactly at the pushout point, because an output meets the pushout exactly when its share there is one half.

The share can be measured in every run, whether the output switched or not. Near the knee it slopes on both sides, and on the passing side it keeps a slope some way out at fast clock slews, because the outputs are still moving at 1.10 reference delays (a development sweep at the smallest slews, setup rise, before commit 5e80fa1, showed the Q_N share falling from about 0.77 at 300 ps to 0.55 at 130 ps). Far from the knee it is flat on both sides: 0 once the capture is lost, and close to 1 at slow clock slews. In a development sweep at setup fall, (2.5074 ns, 2.5074 ns), before commit 5e80fa1, the least share stayed between 0.987 and 0.990 from 400 to 800 ps and was not monotone there, and a simplex started at 600 ps, the passing end of the study's first bracket after one widening, wandered up to 745 ps (a ``make lib`` run during development, which failed on it). The transition there is only about 30 ps wide (0.01 at 320 ps, 0.51 at 340 ps, 0.93 at 360 ps).

So the simplex starts at the passing end of the search's bracket at the first moment it is 50 ps wide or narrower, replayed from the search's own trace, with an initial step of a quarter of that bracket towards the failing end. It stops when the simplex is 0.01 ps wide (at most 60 runs). The plan said 0.1 ps, but near the knee at slow clock slews the share moves by about 0.025 a ps, and at setup fall (18.6 ps, 2.5074 ns) a 0.1 ps simplex ended with a figure of 0.4977, 0.1 ps from the search's answer but outside the 0.002 that lets an answer count. Its answer counts only when the final share is within 0.002 of one half, and it must then agree with the search within 0.5 ps, or the job fails. ``make lib`` runs it at the four corners of every table, and ``make ci`` at the slowest-slew corner of the rise_constraint setup and hold tables only.

Numerical convergence
~~~~~~~~~~~~~~~~~~~~~

For the fastest corner of every table, where the 0.5 ps floor is tightest, and for the slowest corner of every constraint table, which runs with the larger step, ``make lib`` reruns with ``reltol`` divided by 10 and the maximum step divided by 4. The constraint search restarts from a 2 ps bracket around its answer. The table fails when the point moves by more than 1 % or 0.5 ps, whichever is larger. ``make ci`` reruns the delay tables the same way and the constraint tables at the slowest corner of the rise_constraint setup and hold tables only.

The constraint decks use ``reltol=1e-4`` and a maximum step of 5 ps where the data or the clock slew is below 0.5 ns, and 10 ps where both are slower. We started with 10 ps everywhere, and the first ``make lib`` with the convergence rerun failed on it: the hold rise_constraint point at (18.6 ps, 18.6 ps) moved by 0.55 ps. Single searches at the four corners of that table (hold rise, one core each, uncached, during development before commit 5e80fa1) gave these answers. A 5 ps step stays within the bound of the quarter-step rerun at every corner, and 10 ps is enough only where both edges are slow, so the rerun is made at the slowest corner of every table as well.

.. list-table::
   :header-rows: 1

   * - maximum step, reltol
     - (18.6 ps, 18.6 ps)
     - (18.6 ps, 2.5074 ns)
     - (2.5074 ns, 18.6 ps)
     - (2.5074 ns, 2.5074 ns)
     - seconds a run
   * - 10 ps, 1e-4
     - -39.624 ps
     - 65.991 ps
     - -247.412 ps
     - -262.500 ps
     - 0.20 to 0.52
   * - 5 ps, 1e-4
     - -39.185 ps
     - 65.625 ps
     - -245.435 ps
     - -262.354 ps
     - 0.24 to 0.72
   * - 2.5 ps, 1e-5
     - -39.038 ps
     - 65.478 ps
     - -244.702 ps
     - -262.280 ps
     - 0.62 to 1.61

Forcing a breakpoint at the decision time, ``trtol=1`` and ``method=gear`` were tried at 10 ps as well and did not bring the slow-data corner within the bound. Note that ngspice 45 stopped with "Timestep too small" in one of these reruns (a 1 ps maximum step), so a rerun that fails is reported as a failure of the table, never retried with other settings.

The latch
~~~~~~~~~

sg13g2_dlhq_1 is transparent while GATE is high and closes when GATE falls, so its constraints are ``setup_falling`` and ``hold_falling`` of D against GATE. Its Liberty has ``latch (IQ, IQN)`` with ``enable : "GATE"`` and ``data_in : "D"``, Q with ``function : "IQ"``, D to Q as a ``combinational``, ``positive_unate`` arc with GATE held high, and GATE to Q as ``rising_edge``. Both delay arcs are measured like the flip-flop's (see the table under Delay, slew and capacitance).

The searches keep the flip-flop's loop, phases and bracket rules and change the waves and the criteria.

.. list-table::
   :header-rows: 1

   * - table
     - waves
     - passes when
     - share aimed at
   * - setup rise_constraint, fall_constraint
     - D moves to the new level, GATE falls ``offset`` after it
     - Q is past 50 % towards the new level 1.10 D-to-Q references after the D edge, and stays within 10 % of the swing of it from two references after the later of the two edges to the end of the window
     - level of Q at the limit, 0.5
   * - hold rise_constraint, fall_constraint
     - GATE falls, D moves to the new level ``offset`` after it
     - Q stays within 10 % of the swing of the stored (old) level from 1 ns to the end of the window
     - one less the peak excursion over the swing, 0.9

Each run starts with the latch open and D at the old level, so ngspice's operating point is the latch's steady state. We first opened the latch 0.1 ns into the run, as the flip-flop's preset pulse does, and the D-to-Q delay then depended on how long it had been open: at (18.6 ps, 18.6 ps) rise it was 164.3 ps 1 ns after opening, 164.9 ps after 5 ns, 165.1 ps after 10 ns and 166.5 ps from the operating point (development runs of the plain testbench deck, on top of commit 1dd8246). An internal node relaxes for tens of ns, and the 2 ps it moved the reference showed up as 2.2 ps in the setup value.

The reference of a latch table is the D-to-Q delay through the open latch, with GATE falling 1 ns after both ramps, at its fastest slew. D-to-Q follows the data slew and not the GATE slew, so there is one reference for each data slew, and each data edge has its own table. A point takes the reference of its own data slew. The hold tables use the same relaxed run for their references, which only set the window length there.

The hold criterion is a steady one. The pass-fail point of a hold table is the smallest offset at which Q never crosses 50 % towards the new level and ends within 10 % of the stored level, and Nelder-Mead minimises the squared distance of one less the peak excursion from 0.9, so its root is the pushout point as for the transition criteria. For setup, pass-fail and Nelder-Mead are those of the flip-flop with the limit timed from the D edge.

Nelder-Mead starts from the search's bracket once it is 20 ps wide, not 50 ps. At (18.6 ps, 18.6 ps) setup rise the share goes from 0.07 at 90 ps to 0.95 at 110 ps and then dips from 0.96 at 120 ps to 0.94 at 150 ps, and a simplex started at 124 ps, the passing end of the 50 ps bracket, went up to 152 ps with a figure of 0.93 (a development run that failed on it, on top of commit 1dd8246).

The plain testbench in ``tests/cases/latch_plain/dlhq_setup.sp`` is written apart from the templates. It is one SPICE deck with ``.param`` values, and ``tests/test_latch_plain.py`` runs it at (18.6 ps, 18.6 ps) for both data edges: its own reference, the written setup value, which must pass, and 1 ps below it, which must miss. It reads the value from ``liberty/umsel_tt.lib``, or from the point file that ``UMSEL_LATCH_POINT`` names. Its own bisection found the boundaries at 95.84 to 95.87 ps (rise) and 44.26 to 44.29 ps (fall), with references of 166.46 and 145.73 ps, and the search of the template found 95.90 and 44.32 ps, the passing ends of their 0.1 ps brackets.

The fault ``latch_setup_gate_rising`` in ``signoff/umsel.toml`` patches the template so that the setup deck times D against GATE rising: the latch closes early, opens at the measured edge and closes again 1 ns later. Its build, ``make latch-point``, searches the testbench's grid point in the copy (``python -m umsel point``), and its check, ``make latch-plain``, runs the testbench on that point. The patched search passes wherever D arrives before the latch closes again, so its bracket widens down past the 1 ns of the open phase and ends at -0.94 ns (rise) and -0.99 ns (fall), where the plain testbench fails (``tests/test_latch.py::test_the_wrong_edge_fault_ends_on_a_number_that_the_plain_testbench_rejects``).

``python -m umsel characterise sg13g2_dlhq_1`` took 239 s and 1,218 ngspice seconds on six cores of this host, uncached, from the kit's grids (the working tree of this change, on top of commit 1dd8246). Points are grid points plus the probe windows that held.

.. list-table::
   :header-rows: 1

   * - table of sg13g2_dlhq_1 D
     - grid
     - points
     - runs
     - runs a point
     - ngspice seconds
   * - setup rise_constraint
     - 8 x 8
     - 131 (64 + 67)
     - 477
     - 3.64
     - 129
   * - setup fall_constraint
     - 11 x 12
     - 238 (132 + 106)
     - 910
     - 3.82
     - 232
   * - hold rise_constraint
     - 10 x 8
     - 146 (80 + 66)
     - 720
     - 4.93
     - 205
   * - hold fall_constraint
     - 11 x 12
     - 243 (132 + 111)
     - 1,391
     - 5.72
     - 340

A hold point costs more runs than a setup point, because the excursion share jumps from 0 to about 0.9 within 1.5 ps at the knee, and the secant aims badly on it, so more closing steps halve. Nelder-Mead agreed with the search within 0.07 ps at all sixteen corners (15 to 23 runs each), every pass-fail point lay at or below its pushout point, and the convergence reruns moved the corners by at most 0.16 ps. Against the kit's tables, read at the kit's grid points, the medians of our errors are 6.5 % (setup rise), 2.4 % (setup fall), 1.6 % (hold rise) and 1.0 % (hold fall), and 0.4 to 3.7 % for the delay and slew tables. The largest constraint error is at setup rise (18.6 ps, 2.5074 ns), 270.8 ps against the kit's 138.4 ps: under a slow GATE fall the D-to-Q delay grows slowly as D moves later, and the 10 % pushout lies far out on that slope (share 0.44 at 255 ps, 0.50 at 271 ps and 0.59 at 300 ps).

The clock gate
~~~~~~~~~~~~~~

sg13g2_slgcp_1 is an integrated clock gate of the ``latch_posedge_precontrol`` kind: a latch that is open while CLK is low holds GATE or SCE, and GCLK is CLK and the stored enable. Its Liberty says exactly that, because timers infer the gating checks from it.

.. list-table::
   :header-rows: 1

   * - item
     - written as
   * - cell
     - ``clock_gating_integrated_cell : "latch_posedge_precontrol"``
   * - internal latch
     - ``latch (IQ, IQN)`` with ``enable : "!CLK"`` and ``data_in : "GATE|SCE"``
   * - GCLK
     - ``clock_gate_out_pin``, ``function : "CLK&IQ"``, and CLK to GCLK as a ``combinational``, ``positive_unate`` arc
   * - CLK, GATE, SCE
     - ``clock_gate_clock_pin`` (with ``clock : true``), ``clock_gate_enable_pin``, ``clock_gate_test_pin``, with pin capacitances
   * - GATE, SCE
     - ``setup_rising`` and ``hold_rising`` against CLK, rise and fall tables

We tried both descriptions of the internal latch with OpenSTA 3.1.0 and Yosys 0.69. The ``latch`` group with a plain ``function`` on GCLK reads with no warning in OpenSTA and in every Yosys mode (``read_liberty -lib``, a full ``read_liberty``, ``-ignore_miss_func`` and ``dfflibmap``). The kit's form, a ``statetable`` with an internal pin, reads silently with ``-lib`` but stops a full Yosys read with "Missing function on output int_GATE", and a GCLK ``state_function`` does the same for GCLK. OpenSTA takes the gating checks from the ``setup_rising`` and ``hold_rising`` groups alone, and labels them clock-gating checks because of ``clock_gating_integrated_cell``. We write no ``dont_use``, because nothing we measured calls for it.

The CLK to GCLK arc is measured as a combinational arc in every side state that enables the gate (GATE or SCE high), and the slowest is written. Its rise table comes from CLK rising and its fall table from CLK falling.

The searches start at the operating point with CLK low, so the latch is open and stores the old enable. CLK rises at the measured edge and stays high to the end of the window, so the window is the CLK high phase. Each table follows the value that the gate captures, as in the plan's clock gate table. The side state of GATE is SCE low, and of SCE is GATE low.

.. list-table::
   :header-rows: 1

   * - table
     - enable edge
     - captured
     - passes when
     - share aimed at
   * - setup rise_constraint
     - rises before CLK
     - enabled
     - GCLK is past 50 % 1.10 references after CLK and stays within 10 % of the swing of VDD from two references to the end
     - level at the limit, 0.5
   * - setup fall_constraint
     - falls before CLK
     - disabled
     - GCLK stays below 10 % of the swing from 1 ns to the end
     - one less the peak over the swing, 0.9
   * - hold rise_constraint
     - rises after CLK
     - disabled
     - as setup fall_constraint
     - as setup fall_constraint
   * - hold fall_constraint
     - falls after CLK
     - enabled
     - as setup rise_constraint
     - as setup rise_constraint

The reference of every table is the enabled clock edge, CLK to GCLK rising, with the enable settled 1 ns before CLK, at each clock slew. The disabled tables use it only for their window length. The pass-fail points, Nelder-Mead at the corners (50 ps start bracket, as for the flip-flop) and the convergence reruns are those of the flip-flop, with the steady criterion of the latch hold for the disabled tables.

The gate was characterised by ``make lib`` on seven cores of this host at commit 6690d00, the merge of the gate's commit cdb3535, uncached for this cell only: 334 s and 2,159 ngspice seconds for the cell.

.. list-table::
   :header-rows: 1

   * - table of sg13g2_slgcp_1
     - grid
     - points
     - runs
     - runs a point
   * - GATE setup rise_constraint
     - 8 x 8
     - 126 (64 + 62)
     - 492
     - 3.90
   * - GATE setup fall_constraint
     - 10 x 9
     - 168 (91 + 77)
     - 820
     - 4.88
   * - GATE hold rise_constraint
     - 10 x 9
     - 155 (90 + 65)
     - 1,013
     - 6.54
   * - GATE hold fall_constraint
     - 10 x 10
     - 170 (100 + 70)
     - 830
     - 4.88
   * - SCE setup rise_constraint
     - 8 x 8
     - 124 (64 + 60)
     - 486
     - 3.92
   * - SCE setup fall_constraint
     - 11 x 9
     - 182 (99 + 83)
     - 844
     - 4.64
   * - SCE hold rise_constraint
     - 9 x 8
     - 132 (72 + 60)
     - 901
     - 6.83
   * - SCE hold fall_constraint
     - 11 x 10
     - 178 (110 + 68)
     - 882
     - 4.96

Nelder-Mead agreed with the search at all 16 corners of the enabled tables and at 6 of the 8 corners of the two setup fall_constraint tables. It could not count at the other 10 corners of the disabled tables (both hold rise_constraint tables, and setup fall_constraint at (2.5074 ns, 18.6 ps)), because there GCLK either stays at its leakage level or rises fully: across the search's final 0.1 ps the share steps from 0.000 to 0.997 (at (18.6 ps, 18.6 ps) GATE hold rise, a sweep in 20 fs steps found no share in between), so no offset gives a peak of 10 %. ``make lib`` runs the two bracket ends again to show the step, writes "not counted" with both shares into ``reports/method_tt.md``, and ``signoff/pending`` holds the cross-check as unmet for these tables (``crosscheck:nelder_mead:sg13g2_slgcp_1``). The two bracket ends of every search are simulated, and the plain testbench below checks a hold rise figure. The convergence reruns moved the corners by at most 0.56 ps (GATE setup fall at (2.5074 ns, 2.5074 ns), allowed 2.78 ps).

Against the kit's tables at the kit's points, the medians of our errors are 1.5 % (cell_rise), 1.1 % (cell_fall), 0.8 % and 1.1 % (the transitions) for CLK to GCLK, and 5.1 to 24.1 % for the eight constraint tables. The hold rise_constraint tables are furthest (24.1 % and 23.9 %), where both figures lie within a few ps of zero. Our pin capacitances are 5.08 fF (CLK), 2.24 fF (GATE) and 2.26 fF (SCE), against the kit's 4.98 and 1.93 fF for CLK and GATE. The unseen-point check passed on the eight tables with a worst error of 0.93 ps.

The plain testbench (``tests/cases/gate_plain/slgcp_gate.sp``, ``tests/test_gate_plain.py``) runs GATE setup rise_constraint and hold rise_constraint at (18.6 ps, 1.263 ns), where its own bisection puts the rise and fall figures 102.3 ps apart for setup and 78.9 ps for hold (``tests/cases/gate_plain/boundaries.json``, with the command that made it), so a table with its edges swapped fails. Each written value must pass and 1 ps below it must miss.

``sta/clock_gate.tcl`` reads the merged library and ``sta/clock_gate.v``, in which the clock reaches a ``sg13g2_dfrbp_1`` through the gate, with a register on the free-running clock driving GATE and another launching the data. It propagates the clock and reports the gating setup and hold checks on GATE and SCE and the register's setup and hold paths. It fails on any warning, on a gating check that is missing, unconstrained or not labelled clock gating, on a gate pin without its ``clock_gate_*_pin`` flag, on a register path that is not captured through GCLK, and on negative slack. ``make sta-gate`` runs it in CI on the committed library.

The scan flip-flop
~~~~~~~~~~~~~~~~~~

sg13g2_sdfbbp_1 has a multiplexer in front of its flip-flop (SCE selects SCD over D) and active-low set and clear. Each of D, SCD and SCE reaches the flip-flop only in some levels of the others, so each of their tables is searched in every such side state, with SET_B and RESET_B high, and the written table is the elementwise maximum over the states.

.. list-table::
   :header-rows: 1

   * - pin
     - side states
     - captured value
   * - D
     - SCE = 0, SCD = 0 or 1
     - the level of D
   * - SCD
     - SCE = 1, D = 0 or 1
     - the level of SCD
   * - SCE
     - (D, SCD) = (0, 1) or (1, 0)
     - the level of the input that SCE selects, so SCE rising captures SCD

The value that an edge captures is now taken from ``next_state`` with the side state, not from the data edge alone, so an SCE rise with (D, SCD) = (1, 0) captures 0, and Q falls in its search and references. For every other cell this gives the value it gave before, and their decks are unchanged.

Each state is refined on its own grid. The fold needs one grid, so every state is then searched on the union of the states' grids and of the grids of the other timing type of the same pin and data edge (the added points start from the state's interpolated value), and the written table is the maximum of the states at each entry. The per-cell report names the state that set each entry, and ``reports/method_tt.md`` counts them. ``make lib`` writes the states of one table, SCE setup rise_constraint, into ``tests/cases/fold/`` with their generator, and ``tests/test_fold.py`` folds them again and compares the result with the committed library, entry by entry. The fault ``fold_min`` of ``signoff/umsel.toml`` makes the fold take the least state, which that test catches on a value. The test first shows that the two states differ by more than the 1.5 % or 1.5 ps bound at some entry. The pass-fail points, Nelder-Mead at the corners and the convergence reruns run on the first side state of each pin.

The cell's logic comes from our own runs. With SET_B and RESET_B both low, the DC pass (``logic.measure_asserted``) finds Q high and Q_N low whatever the stored value and the level of CLK, so the ``ff`` group says ``clear_preset_var1 : H`` and ``clear_preset_var2 : L``, and the logic pass and the capacitance states take those levels where both pins are asserted. The ``test_cell`` group repeats the pins with ``signal_type`` on SCD (``test_scan_in``), SCE (``test_scan_enable``), Q (``test_scan_out``) and Q_N (``test_scan_out_inverted``), and its ``ff`` has D as ``next_state``.

CLK to Q and Q_N is measured in six side states, one for each data pin and level of the others that let it decide the stored value (D with SCE low, SCD with SCE high, SCE with D and SCD apart), and the slowest is written. RESET_B and SET_B each reach Q and Q_N in 16 side states (CLK, D, SCD and SCE at every level, the other asynchronous pin inactive): a clear first stores 1 and a preset 0.

The cell was characterised by ``make lib`` on eight cores of this host, uncached for this cell only, at commit ce1868f (the search of the budget change): 2,695 s and 20,724 ngspice seconds, against 1,729 s and 6,371 ngspice seconds for dfrbp_1 on four cores. Its 24 constraint tables took 15,795 search runs for 3,836 points (4.12 runs a point, grids from 9 x 9 to 11 x 12), its delay tables 5,208 runs, and its capacitance deck 576 runs as one ngspice process (437 s). The fold set these entries from each state:

.. list-table::
   :header-rows: 1

   * - table
     - first state
     - entries
     - second state
     - entries
   * - D setup rise_constraint
     - SCD 0
     - 0
     - SCD 1
     - 81
   * - D setup fall_constraint
     - SCD 0
     - 108
     - SCD 1
     - 0
   * - SCD setup rise_constraint
     - D 0
     - 81
     - D 1
     - 0
   * - SCE setup rise_constraint
     - (D, SCD) = (0, 1)
     - 87
     - (1, 0)
     - 33
   * - SCE setup fall_constraint
     - (0, 1)
     - 65
     - (1, 0)
     - 67
   * - SCE hold rise_constraint
     - (0, 1)
     - 16
     - (1, 0)
     - 105

At (18.6 ps, 18.6 ps) the two SCE setup rise states are 73.6 ps apart (144.55 and 218.16 ps), so SCE setup rise_constraint is the table whose states ``tests/cases/fold/`` keeps. Against the kit's tables at the kit's points, our medians are 2.6 to 5.4 % for the delay tables and 2.9 to 10.8 % for eleven of the twelve constraint tables. SCE hold rise_constraint is 52.2 % off at the median, where the kit's figures lie within a few ps of zero (its 3.6 ps against our 62.0 ps at (18.6 ps, 1.263 ns)). The kit also ships recovery, removal and non-sequential checks between SET_B and RESET_B, which are not built yet (``spec:recovery_removal``). The unseen-point check passed on all twelve written tables, measuring both states at every unseen point, with a worst error of 1.07 ps.

Delay, slew and capacitance
---------------------------

One transient per (input slew, load) point gives both output edges of an arc. Inputs are straight ramps whose 20 to 80 % time is the index slew. Delays are taken between 50 % crossings and slews between 20 and 80 %, as the kit header says. Each measured output carries the index load, and the other outputs are unloaded. Every edge must have settled within 2 % of its rail before the next input edge, or the job fails.

.. list-table::
   :header-rows: 1

   * - arc
     - sequence
     - side states
   * - combinational
     - related input rises, then falls
     - every sensitising state, slowest kept
   * - CLK to Q, Q_N (``rising_edge``)
     - store 0, D to 1, measured clock edge, D to 0, measured clock edge
     - RESET_B = 1
   * - RESET_B to Q (``clear``) and Q_N (``preset``)
     - store 1, set CLK then D to the side state, RESET_B falls
     - all four (CLK, D), slowest kept

The preset gets the same settling time as a measured edge, 0.5 ns plus 50 ns/pF after the ramp. A shorter fixed rest left Q still moving from the preset at 0.3 pF, and the CLK to Q delay came out 17 % low at that load (a development run of the CLK to Q table before commit 9db1ea7). The clock arcs of the flip-flops without a scan mux take 25 ns/pF for both, and a reset arc takes 15 ns/pF after its measured edge, where only the settled check follows, and the full rule for its preset. The flip-flop outputs settle to within 0.1 % of the rail 4.5 ns after the ramp at 0.3 pF, where the full rule allots 15.5 ns. The latch's GATE to Q and the scan flip-flop's CLK to Q keep the full rule. At 25 ns/pF the latch's cell_rise moved by 0.1 ps and its rise_transition by 0.079 ps, because an internal node of the latch relaxes for tens of ns (see The latch), and the scan flip-flop's rise_transition moved by 0.092 ps and its fall_transition by 0.058 ps, against the 0.05 ps that a deck change may move an entry (the unseeded library build of commit d3c0bea against the library of commit af2552c, ``python -m umsel.compare``).

The largest time step is a twentieth of the faster of the input ramp and an estimate of the output edge (20 ps plus 5 ns/pF), between 0.5 and 20 ps. With a fixed 20 ps step the rise transition of sg13g2_inv_1 at 96.6 ps and 1 fF moved by 6 ps when the step was divided by four (development runs before commit 9db1ea7). With this rule the same rerun, at ``reltol`` divided by 10 as well, moved no entry of the inv_1 tables by more than 0.26 of the allowed 1 % or 0.5 ps (a run made while choosing the rule, not repeated in CI). Note that ngspice 45 also stopped with "Timestep too small" at a PWL corner when no maximum step was given, which a maximum step avoids nearly always. In the ``make lib`` run whose library commit e5a4dd1 holds, one deck of the dfrbp_1 CLK to Q_N probes at 0.6408 ns and 2.4 fF still stopped so at the clock ramp's end (4.811 ns, a step of 2e-24 s), and the same point ran through at a maximum step of 1.5 ps instead of 1.6 ps. So a delay deck that ngspice stops short with "Timestep too small" runs again with every maximum step at 0.9 and then 0.8 of its rule, a smaller step only, and the report lists it under ``smaller_step``. Any other failure, or a third stop, fails the table.

Pin capacitance is the charge that the pin's source delivers over one ramp of 40 ps (20 to 80 %), divided by VDD, in every side state and stored value, and the largest rise and fall figures are written. The integral runs over the ramp alone, the time in which a driver makes its edge. The edges that set the state before it move at the smallest index slew, every output carries 1 fF, and the output levels are checked 0.5 ns after the ramp.

A timer takes two things from this one figure, and they want different charges. The delay of the driving cell sees the charge that has flowed when the net crosses mid-swing. The slew of the net, which sets the delay of every cell on it, also sees the charge that the pin's first stage draws as it switches, and most of that flows after mid-swing. The table gives the charge of four pins over VDD for a rising edge, in the worst state. The 40 ps column is the written ``rise_capacitance``, and the others come from the capacitance deck with the ramp and the end of the integral changed (development runs, not repeated in CI). The charge to mid-swing hardly moves with the ramp, while the charge over the ramp rises towards the settled charge as the ramp slows.

.. list-table::
   :header-rows: 1

   * - pin
     - to mid-swing, over half the swing, 18.6 to 100 ps ramp (fF)
     - over an 18.6 ps ramp (fF)
     - over a 40 ps ramp (fF)
     - over a 100 ps ramp (fF)
     - settled, 0.5 ns after the ramp (fF)
   * - sg13g2_inv_1 A
     - 2.49 to 2.77
     - 2.98
     - 3.58
     - 3.74
     - 3.74
   * - sg13g2_nand2_1 A
     - 2.49 to 2.74
     - 2.60
     - 2.96
     - 3.65
     - 3.75
   * - sg13g2_dfrbp_1 CLK
     - 2.60 to 2.75
     - 2.79
     - 3.10
     - 3.61
     - 3.74
   * - sg13g2_dfrbp_1 D
     - 1.14 to 1.20
     - 1.18
     - 1.34
     - 1.68
     - 1.72

The timed paths (see Timed paths) show both needs. A buffer into eight CLK pins arrives within 0.6 % in OpenSTA with the charge over an 18.6 ps ramp, which lies close to the charge to mid-swing, and 15.7 % late with the settled charge, while the chain with four pins on every net comes out 11.3 % early with the charge over an 18.6 ps ramp, because every net then slews too fast for the cells it drives. Between the two, one error grows as the other shrinks. The slew of the ramp was chosen where the two are about equal, from ``make paths`` on trial libraries that differed from the committed one in their pin capacitances alone (development runs, not repeated in CI). The table gives the worst error of each group of paths, OpenSTA against ngspice, with three designs that are not part of ``make paths``: the chain without its copies, a buffered clock into eight sg13g2_slgcp_1 that each clock one dfrbpq_1, and a chain with fanouts of two and three from a dfrbp_2 into an sdfbbp_1 and a dfrbp_1. The charge to 80 % of the swing, tried at 50 to 100 ps, gave the same pairs of errors on the chain's clock and data paths as the ramp.

.. list-table::
   :header-rows: 1

   * - ramp (ps)
     - ``fanout`` clock
     - ``fanout`` data
     - ``chain`` clock
     - ``chain``
     - ``counter``
     - ``clock_gate``
     - chain without copies
     - eight clock gates
     - fanouts of two and three
   * - 18.6
     - +0.6 %
     - -0.8 %
     - +0.6 %
     - -11.3 %
     - -7.8 %
     - +0.9 %
     - -6.6 %
     - -8.6 %
     - -6.9 %
   * - 30
     - +3.3 %
     - +1.2 %
     - +3.3 %
     - -7.5 %
     - -4.9 %
     - +1.4 %
     - -4.9 %
     - -5.9 %
     - -5.0 %
   * - 40
     - +5.5 %
     - +3.0 %
     - +5.5 %
     - -4.8 %
     - +3.8 %
     - +1.8 %
     - -3.7 %
     - -3.9 %
     - -3.6 %
   * - 50
     - +7.4 %
     - +4.7 %
     - +7.3 %
     - -2.7 %
     - +6.1 %
     - +2.2 %
     - -2.8 %
     - -2.3 %
     - +4.2 %
   * - 100
     - +13.7 %
     - +10.4 %
     - +13.6 %
     - +2.4 %
     - +11.5 %
     - +3.4 %
     - -0.6 %
     - +2.0 %
     - +7.7 %
   * - settled charge
     - +15.7 %
     - +11.7 %
     - +15.7 %
     - +3.7 %
     - +12.6 %
     - +3.8 %
     - +0.3 %
     - +4.1 %
     - +8.9 %

No single figure can be right on both kinds of path, so about 5 % of error in each direction stays with the library. The paths' errors on the written library are given under Timed paths.

A plain testbench, written apart from the template (``tests/cases/capacitance/ramp_inv_a.sp``), ramps sg13g2_inv_1 A each way at 40 ps and must give both figures within 1 %, where rise and fall differ by 4.4 %. The AC admittance of dfrbp_1 D and inv_1 A, averaged over a bias sweep from 0 to VDD in ``tests/test_capacitance.py``, gives the settled charge over the swing, and our figures must lie within 25 % of it. A plain average of the two rail points came out about 29 % low in development runs of those decks before commit b712b19, because the swing includes the inversion charge near mid-rail, so the sweep is used. inv_1 A is 6.6 % below the sweep. dfrbp_1 D, whose first stage draws a quarter of its settled charge after the ramp, is 25.6 % below it in both states that the test compares, so that test is an expected failure and ``signoff/pending`` lists the miss (``crosscheck:ac_admittance:sg13g2_dfrbp_1``).

Leakage
-------

Every cell has one ``leakage_power`` group for each state it can be in, with a ``when`` string that names it, and ``cell_leakage_power``. A state is an input vector and, for a storing cell, the value it holds there. Only states that a preset sequence of the cell list reaches count: a latch with GATE high holds D, a flip-flop with its clear asserted holds 0, and the clock gate with CLK low holds GATE or SCE. The ``when`` string names every input and, for a storing cell, every output, in the cell's pin order (``!CLK&D&RESET_B&Q&!Q_N``).

``umsel/leakage.py`` builds one deck a cell, holding every state as its own instance with its own supplies and input sources, so one ngspice run and one read of the models serve all states. A preset transient leaves each instance in its state, and every undriven node has a ``.nodeset`` on a parameter of its own, at VDD until the transient has run: the control block sets each parameter to the node's end voltage with ``alterparam`` and rebuilds the circuit with ``reset``, then alters the input sources to the state's levels and solves the operating point with ``gmin`` at 1e-15 S. The source alters and the op options come after the ``reset``, because ngspice 45 drops those made before it, and a figure of each state checks that its inputs sit at their levels there. Against the preset and op decks of commit af2552c, two development runs at tt on one loaded core (not repeated in CI) gave the same states of inv_1, dfrbp_1, dlhq_1, slgcp_1 and sdfbbp_1, the same values for the first three and values within 0.0012 pW (1 fA, the op's ``abstol``) for the other two, in 78.8 and 78.6 s of ngspice against 110.2 and 120.1 s. Nearly all of that gain is sdfbbp_1's (69 to 71 s against 101 to 111 s), and it comes from saving only the vectors that the control block reads: saving all of them, the one deck took 121 to 128 s there. A state whose outputs at the operating point disagree with its ``when`` string fails the cell. The leakage of a state is the power that all its sources deliver, written in the library's unit (1 pW), and ``cell_leakage_power`` is their mean, because a timer without activity data takes every state as equally likely.

Two own checks judge the written library, and both are accuracy gates on the committed library of every cell: the unseen leakage through its record (see Committed records), the comparison with the kit live in CI.

.. list-table::
   :header-rows: 1

   * - check
     - what it runs
     - bound
   * - unseen leakage (``make leakage-check``)
     - every state again, from a deck built from the written ``when`` strings, not from the characterisation's state list
     - 2 % or 1 pW, each state
   * - against the kit (``make leakage-kit``)
     - each of our states against the kit's state of the same meaning at tt (a kit state that names fewer pins matches each of ours that agree on the pins it names)
     - median error at most 50 %, over all states of all cells

As a hand calculation, ``tests/test_leakage.py`` runs a DC sweep of a lone NMOS and PMOS at the sizes of sg13g2_inv_1 and adds up the currents from VDD. With A low the off NMOS leaks 16.23 pA and the gate of the on PMOS 17.65 pA, 40.65 pW at 1.2 V, against 40.66 pW measured in the cell. With A high it is 46.04 pA and 20.20 pA, 79.49 pW against 79.53 pW. The gate tunnelling of the on device is as large as the off current here, so the off transistor alone would give only 48 % and 69 % of the state. The two states differ by a factor of 1.96, so the test catches swapped states and a factor of 2. These figures come from the test's own runs during development, on top of commit 1977143.

The ``make lib`` run whose library commit df539e3 holds (eight cores, cached for the timing tables, uncached for leakage) measured these states. The unseen-leakage check then passed on 148 figures of the eight cells with a worst miss of 0.0005 pW, and the kit comparison gave a median error of 6.6 % over 76 matched states (``reports/leakage_kit_tt.md`` and the histogram ``reports/leakage_kit_tt.png``). Our states lie below the kit's in all but a few, and the worst is the clock gate's ``!CLK&!GATE&SCE&!GCLK`` at 22.6 %. Four clock-gate states with CLK high (GCLK unlike GATE or SCE) have no kit state of the same meaning and are left out of the median. The bias has a measured cause, given in ``doc/leakage_bias.md`` and quoted in the release report: the kit's figures hold a 1 pS shunt across drain-bulk, source-bulk and drain-source of every MOS finger, a simulator's default minimum conductance that ngspice's ``gmin`` does not place on the kit's PSP devices. With those shunts added (``make leakage-split``), 71 of the 78 matched states meet the kit within 0.074 %, and each of the other seven matches another of our states, so the kit's ``when`` strings, not the devices, differ there. We keep the states without the shunts, because they are no device current.

.. list-table::
   :header-rows: 1

   * - cell
     - states
     - ``cell_leakage_power`` (pW)
   * - sg13g2_inv_1
     - 2
     - 60.1
   * - sg13g2_nand2_1
     - 4
     - 77.4
   * - sg13g2_dfrbp_1
     - 12
     - 527.7
   * - sg13g2_dfrbp_2
     - 12
     - 641.1
   * - sg13g2_dfrbpq_1
     - 12
     - 474.1
   * - sg13g2_dlhq_1
     - 6
     - 346.9
   * - sg13g2_slgcp_1
     - 12
     - 406.1
   * - sg13g2_sdfbbp_1
     - 80
     - 724.4

The fault ``swapped_leakage`` of ``signoff/umsel.toml`` writes the two ``when`` strings of sg13g2_inv_1 in each other's place. Its build characterises inv_1 alone in the copy into a library of its own (``make leakage-inv``), and its check runs the unseen-leakage check on that library, so it fails on a value (38.9 pW off, 1 and 1.59 pW allowed).

Grid refinement
---------------

Every table starts from the index of the kit's table of the same cell, pin, related pin, timing type, condition and kind at that corner (``kit.cell_indices``), and only a table that the kit lacks starts from the header's template of its kind. The kit overrides its templates for stronger drives: the delay and slew tables of sg13g2_dfrbp_2 run to 0.6 pF, where ``TIMING_DELAY_7x7ds1`` stops at 0.3 pF. Of the nine listed cells at tt, dfrbp_2 is the only one whose kit index differs from the template, in all of its delay and slew tables (CLK to Q and Q_N, RESET_B to Q and Q_N), so those are the only tables that this rule changed. Second differences estimate the interpolation error of each interval (``|f''| h^2 / 8``). Where the estimate is above half the bound, the interval midpoint is probed along the whole other axis, and only the coordinates of probes that bilinear interpolation misses by more than the bound join the index. The bound is 2.5 % or 1 ps for delays and slews, 1.5 % or 1.5 ps for constraints. An axis may grow to 25 points in four passes.

The estimate of an outer interval rests on the one inner point that it shares with its neighbour, so a bend inside the outer interval goes unseen. That happened at the small-load end of the dfrbp_2 tables, whose first load interval (1 to 46.8 fF) is twice the other cells': ``signoff run signoff/umsel.toml`` on the library of the first ``make lib`` with the kit's per-cell grids (not committed) found, between grid points, the Q_N rise_transition at 951.9 ps and 12.45 fF 2.65 ps above the table (5.5 %, 2.42 ps allowed), where the output slew turns from the cell's own to one set by the load. Delay and slew tables therefore probe the two outer intervals of each axis whenever they are candidates, whatever their estimate says. The first build with this rule (the ``make lib`` run whose library commit e5a4dd1 holds) found the same bend inside the kit's own first load interval (1 to 23.4 fF) in most cells. The inverter's cell_fall at 2.5074 ns and 12.2 fF was 378.9 ps, where the kit's grid interpolates 334.8 ps (13 %), and the load axes of the inverter and NAND2 tables grew points at 3.8, 6.6 and 12.2 fF. Constraint tables keep the estimate alone, because their unseen points lie in the first-by-first and last-by-last cells of the grid and judge exactly those intervals.

The constraint surfaces of dfrbp_1 are curved on both axes at the scale of a few ps, so the 4x4 kit grid grows to about 10x10 (see the budget below). That is the main cost of the library.

The written library
-------------------

Refinement gives almost every table its own index, so the writer declares one ``lu_table_template`` for each table shape and every table names the template of its own shape (``delay_9x10``, ``constraint_10x12``, ``constraint_4`` for a one-axis table), its own index values kept. The merge writes these templates after the header, with the index of the first table of that shape. Liberty allows a table to override its template's index with another size, and OpenSTA takes it, but ABC's reader stops on it with an assertion in ``sclLiberty.c``, and ``abc -liberty`` is the step that every Yosys and ORFS flow runs. So ``make mapping`` runs ``yosys-abc -c "read_lib LIB"`` on the committed library, the built sample library and each single-cell library of the sample, and fails on an abort, an error line, a nonzero exit or a missing summary line. ABC's reader skips a sequential cell before it reads its tables (``yosys-abc -c "read_lib liberty/umsel_tt.lib"`` reports "3 cells (6 skipped: 6 seq ...)"), so this read covers the combinational cells only, and so does the read of ``abc -liberty`` when it maps the counter (see Mapping). OpenSTA's clean read is what covers the tables of the flip-flops, the latch and the clock gate: the runs of the mapped counter, of the clock gate and of the SDF round trip all fail on any warning that OpenSTA prints while it reads the library.

Every input pin carries ``max_transition``, the largest input slew that its own tables were characterised at (the slew axis of its delay arcs, the constrained axis of its constraint tables and the related axis of the constraints it clocks), and every output pin carries ``max_capacitance``, the largest load of its delay tables, and ``min_capacitance``, the smallest. The library's ``default_max_transition`` and ``default_max_capacitance`` are the smallest of these, so a pin without a limit of its own gets the narrowest range characterised. These are the characterised ranges, not the kit's limits, because beyond them a timer extrapolates our tables and no run of ours stands behind the number. The kit's limits equal our largest index today (2.5074 ns, and 0.3 pF or 0.6 pF for dfrbp_2), but a table that is refined or cut to another range must move its limit with it. ``tests/test_sta_limits.py`` runs ``sta/design_rules.tcl``, an inverter into a register with a 4 ns input slew and 1 pF loads, and requires OpenSTA to report each slew and load violation against the limit written for that pin.

Four attributes are not measured. ``cell_footprint`` is the kit's footprint string of the cell, a layout class like its area, and it lets the resizer swap our cells with the kit's other drive strengths under the platform's ``MATCH_CELL_FOOTPRINT``. ``dont_touch`` and ``dont_use`` are written where the kit marks the cell so (the clock gate and the scan flip-flop, which the clock-gating step and scan insertion place), so synthesis and the resizer leave them alone. ``nextstate_type`` follows from the cell list and the ``next_state`` function, as DFT tools read it: ``data`` on the D pin of each flip-flop, and on the scan flip-flop ``scan_in`` and ``scan_enable`` on SCD and SCE, beside ``test_cell``.

sg13g2_sdfbbp_1 has, beside its unconditional CLK to Q and Q_N arcs, the same arcs with ``when : "SCE"`` and ``sdf_cond : "SCE == 1'b1"``, as the kit writes them, so that an SDF of a scan-mode path gets a COND entry of its own. A scan-mode table is the worst of the two states that hold SCE high while SCD carries the data (D at 0 and at 1), and it is refined on its own. The unconditional table stays the worst of all six clock states (D with SCE low, SCD with SCE high, and SCE itself as the data). The scan-mode states are the same decks as in the unconditional group, so they come from the cache.

Mapping
-------

Yosys maps ``synth/counter.v`` with our library alone: ``dfflibmap`` for the flip-flops, then ``abc -liberty`` for the logic. ABC refuses a library with fewer than three combinational cell classes ("Library with only 2 cell classes cannot be used." for the inverter and NAND2 alone), and with Yosys 0.69 a library of the inverter, NAND2 and NOR2 crashes ABC's ``&nf`` mapper, which finds no buffer in it, while the inverter, NAND2 and a buffer map the counter. So the library holds sg13g2_buf_1. ``tests/test_mapping.py`` keeps both failures, on the hand-written library of ``tests/cases/mapping/tiny.lib`` without its buffer and with a NOR2 in its place. Until then the counter was mapped with ``abc -g NAND`` and a rename of ``$_NAND_`` and ``$_NOT_`` to the library's cells.

``make mapping`` maps the counter with the library that CI has just written (``build/tt/umsel_tt.lib``) and with the committed library, each into its own folder under ``build/tt/synth``, runs both and fails if either fails. A mapping fails on ABC's refusal, a crash of ABC, a nonzero exit of Yosys, any instance that is not a library cell and a netlist without a flip-flop. Yosys gets a TMPDIR of its own for each mapping, because it keeps ABC's converted library there under a name made from the Liberty path, and reuses it while the copy is not older than the Liberty file, to the second, so a library written again at the same path within a second would be mapped from the old copy.

OpenSTA then times the mapped counter with ``sta/counter.tcl``, in the manner of the clock gate's run: every command's output is captured and searched, any warning or error fails the run, and its last line decides. The counter has one 5 ns clock on ``clk``, a 50 ps transition on every input, 5 fF on every output and 0.5 ns input and output delays. ``check_setup`` must warn of nothing (an unconstrained endpoint, an unclocked register, a port without a delay, a loop), ``report_checks`` for max and min and ``report_check_types`` go to the report, no pin may exceed its ``max_transition`` or ``max_capacitance``, and the run fails unless it finds a register-to-register setup path and hold path, each with a slack of at least zero. ``tests/test_sta_counter.py`` plants a library warning, a missing cell, a flip-flop without its checks and a flip-flop on another clock.

Timed paths
-----------

``make paths`` (``sta/paths.tcl`` and ``umsel/paths.py``) times, in OpenSTA and in ngspice, every path into a register's data pin, from a register or from an input port, and every clock path that passes a cell on its way to a register. It runs on four designs.

.. list-table::
   :header-rows: 1

   * - design
     - contents
   * - ``counter``
     - ``synth/counter.v`` as ``synth/map.tcl`` maps it onto the judged library
   * - ``clock_gate``
     - ``sta/clock_gate.v``, a register clocked through sg13g2_slgcp_1
   * - ``fanout``
     - ``sta/fanout.v``, one sg13g2_buf_1 from the clock port into the CLK pins of eight flip-flops (one each of dfrbp_1, dfrbp_2 and sdfbbp_1 and five dfrbpq_1), and one from a data port into their D pins
   * - ``chain``
     - ``sta/chain.v``, a dfrbp_1 through inv_1, nand2_1, buf_1, nand2_1 and inv_1 into a dfrbpq_1, with three more copies of the driven cell on every net, its clock and its data each through a buf_1

The SDC has one 2 ns clock, a 0.1 ns transition on the clock and the inputs, which lies on no index value of the library (the run checks this), inputs that change at the clock edge, 5 fF on every output and no wires. OpenSTA reports, for each start, capturing register and edge at the data pin, the latest and the earliest arrival from the clock source or the input port, and writes a deck of each path with ``write_path_spice``. The period only sets how long a deck runs, and at 2 ns every arrival lands inside the clock's high phase. Paths that pass the same arcs into another pin of the same net make the same deck, so only the first is timed and the others are listed with it. An input wired to a register with no cell between (``clock_gate``) has no delay to time and is listed as such.

The decks need three changes before ngspice runs them. ``write_path_spice`` takes the last word of every X line of a subcircuit for a cell name, and our MOS lines end in ``m=1``, so OpenSTA reads a file of port lists and the decks include our full converted netlists. OpenSTA holds RESET_B low and the clock gate's GATE low, which blocks the path, so every clear or preset pin is set to its inactive level and every ``clock_gate_enable_pin`` high, and the launching register's D holds the old value over the first clock edge and takes the new one half a period later. The 0.1 mΩ wire resistors become 1 Ω, because ngspice finds no operating point with them, and the 5 fF port loads and a copy of the capturing register on the end pin are added. OpenSTA drives the clock source with a linear ramp of slew / 0.6 centred on each 50 % point, which the run checks on the first two edges. The arrival is taken from the clock source's 50 % crossing at the second rising edge to the first 50 % crossing of the path's edge at the end pin, and the end pin must sit at the other rail at that clock crossing, or the path counts as not sensitised and the run fails naming it. The deck of an input path ramps its port once, the arrival is taken from the port's 50 % crossing, and the capturing register's clock is held low. A 5 ps maximum step moved the 46 arrivals by at most 0.50 ps against a 1 ps step (two ``make paths`` runs during development, not repeated in CI). A min and a max path through the same arcs make the same deck, which runs once.

The error of a path is |STA - ngspice| / ngspice over the whole arrival, and the run fails when any path exceeds the specification's 10 %. On the committed library all 78 timed paths pass (the ``make paths`` run whose report is ``reports/paths_tt.md``). The worst are the buffered clock nets of ``fanout`` and ``chain``, which OpenSTA times at 0.1470 ns against 0.1394 ns in ngspice (5.5 % late), and the chain's register-to-register paths, 4.6 to 4.8 % early. The data net of ``fanout`` is 2.5 to 3.0 % late, the counter's paths lie between 3.0 % early and 3.8 % late, and the clock gate's within 1.8 %. These are the two sides of the pin capacitance's trade-off (see Delay, slew and capacitance).

A simulation of the whole counter while it counts cannot stand in for the path decks, because the counter computes D_i = Q_i xor (en and Q_0 ... Q_(i-1)), so every edge at D_1 to D_3 is launched by Q_0 rising and six of the ten launch and capture pairs never produce an edge at the capture pin. The whole counter is instead the second simulation of the one path that counting sensitises (``umsel/counter_sim.py``). The mapped netlist becomes one deck of our subcircuits with ideal PWL sources on clk, rst_n and en (0.1 ns from 20 to 80 %, as in the STA runs) and 5 fF on each output. After a reset pulse the clock runs 16 edges at a 50 % duty cycle, and the count is read just before every next edge and must go 0, 1 ... 15 and wrap to 0. At a 2 ns period the arrival of Q_0 rising at D_3, launched at 0110 to 0111, is 665.4 ps (``make records``, ``reports/checks_tt.json``), against 642.7 ps from its path deck (3.4 %) and 653.9 ps from OpenSTA (``make paths``, ``reports/paths_tt.md``), and ``tests/test_paths.py`` requires the path deck within 5 % of it while the deck of the other edge is further off.

The smallest period at which the counter counts is searched to 1 ps in the bracket from half of OpenSTA's period to OpenSTA's period over 0.9, two periods a round at the thirds of the bracket, with at most 40 runs. OpenSTA's period is 5 ns less the worst register-to-register setup slack at a 5 ns clock. The check fails when OpenSTA's period is below ngspice's by more than 10 % of it, because that is the case in which a signed-off design fails on silicon. On the committed library ngspice counts down to 0.7412 ns and OpenSTA allows 0.7453 ns (``make records``, ``reports/checks_tt.json``), so OpenSTA is pessimistic by 4 ps (0.5 %). This check runs about 80 s on two cores of this host, which the CI budget has no room for, so ``make records`` runs it on the committed library and CI judges its record (see Committed records), whose key also holds ``synth/`` and the versions of Yosys and OpenSTA. The paths themselves run in every CI run.

SDF round trip
--------------

``make sdf`` (``sta/sdf_round_trip.tcl``) links one sg13g2_sdfbbp_1 driven from ports (``sta/scan_flop.v``) to the judged library, writes its SDF with ``write_sdf``, reads that file back with ``read_sdf``, and fails on a warning or an error in any step. The SDF must then hold, for Q and for Q_N, an IOPATH from CLK under ``(COND SCE == 1'b1 ...)`` beside the unconditional one. These entries come from the scan mode's clock-to-output arcs, which the written library carries beside the unconditional ones with ``when : "SCE"`` and ``sdf_cond : "SCE == 1'b1"``. On the hand-written test input ``tests/cases/sta/scan_flop.lib``, OpenSTA 3.1.0 writes the ``sdf_cond`` string as the COND expression, on its own line before the IOPATH, and an arc with a ``when`` but no ``sdf_cond`` as a second unconditional IOPATH, which the check rejects. The script enables the set and clear arcs (``sta_preset_clear_arcs_enabled``), which OpenSTA otherwise leaves out of its delay calculation and writes with a delay of zero. On the committed library the SDF holds both COND entries and reads back with no warning (``make sdf``, run on the library of this release).

The round trip does not carry the scan mode's delay. OpenSTA writes each conditional IOPATH before the unconditional one of the same pins, and on reading the file back the conditional arcs carry the unconditional delay: 0.30 ns on the test input, where 0.32 ns was written under the COND (``tests/test_sdf_round_trip.py`` keeps this). In a development run with the unconditional entries removed from the written file, the conditional arcs read their own delay. So the check judges that the COND entries are written and that the file reads back cleanly, not the delay that a reader of the file ends with.

Release report
--------------

``make release`` (``umsel/release.py``) writes ``reports/tt.md`` and its histograms from the ``report.json`` and ``reference.tt.csv`` of ``signoff run signoff/umsel.toml``, from the committed library, the kit's Liberty, the record ``reports/checks_tt.json`` and ``signoff/pending``. It first checks that the signoff run is the configuration's own (``umsel``, where ``signoff/ci.toml`` is ``umsel-ci``), that it judged the library file on disk (the SHA-256 of its ``inputs``) and that its cells, the configuration's and the library's are the same list. ``make lib`` runs signoff on the library it has just written before the report, and ``make check`` builds the report again into ``build/tt/report/`` after its own signoff run, so a stale run or a missing input fails CI.

The error is the kit's value minus ours, so a negative error is one on which the kit is optimistic for sign-off. Constraints are compared in ps and delays, slews and leakage in % of ours, class by class (setup, hold, latch setup and hold, clock-gate setup and hold, clock to output, clear and preset, and combinational delay and slew, and leakage). A kit constraint is a finding where it differs from ours by more than the unseen-point bound (5 % or 3 ps, whichever is larger), and a kit leakage state where it differs by more than 2 % or 1 pW. The coverage table lists each arc kind of each cell at each corner as built or by the pending row that keeps it out, and the report fails when an arc kind is neither.

The five tables on which the kit is most optimistic were run again at their worst entry with plain testbenches, written apart from our templates and searches (``tests/findings_plain.py``, one deck each in ``tests/cases/findings/``, one pytest each in ``tests/test_findings_plain.py``, ``make findings`` writes ``reports/findings_tt.json``). Each deck runs the reference capture, the capture with the constrained pin moved at the kit's value, and the capture at ours, in the side state that set the written entry (D=1 and SCD=0 for both SCE tables of sg13g2_sdfbbp_1). At the kit's value the scan flip-flop stores the wrong value in both SCE cases, and the two dfrbp hold entries and the latch setup entry capture late, with pushouts of 31.9 %, 28.5 % and 22.9 % against the 10 % limit. At our value every bench passes with a worst pushout of 9.96 to 10.00 %, as the passing end of a 0.1 ps bracket should. With a quarter of the time step (``--step-scale 0.25``, a development run not repeated in CI) three of them end just above 10 % at our value (up to 10.25 %), which lies within the convergence bound of 1 % or 0.5 ps, and none of the verdicts at the kit's value changes. The report fails unless the benches ran at the entries that it picks and at the values that signoff's comparison gives.

Changes to the plan
-------------------

* Search steps run to the end of both ramps plus ten reference delays and require the captured value to hold (the plan ended them at 1.2 reference delays; second review, case 1).
* The hold reference is measured in two runs, because "ten reference delays" needs a first delay.
* The delay maximum step follows the output edge, and presets settle as long as measured edges.
* A point among measured points starts from a cubic estimate along its grid lines and steps out by 0.5 ps, doubling, as the Budgets section of the plan proposes. Once the bracket exists, the plan's bisection is replaced by a closing step aimed by the secant of the share, with halving as its fallback. The answer is still the passing end of a bracket of at most 0.1 ps whose two ends were simulated, and the bisection from a 300 ps bracket would have taken 14 or 15 runs where this takes 8 to 10 (``python -m umsel.budget``).
* A refinement probe of a constraint table is judged by the two ends of its window and keeps no value unless it misses (the plan measured every probe to 0.1 ps). Probes go to the kit's lines and to every line that flagged the interval (the plan: the kit's lines and the most curved one, which lost a coordinate, see Refinement probes), and every pass looks at every interval (the plan: the last pass).
* References are run once a table in their own deck and passed to the search decks.
* The counter is mapped with ``abc -liberty``, for which the library holds sg13g2_buf_1 (see Mapping); until then it was mapped with ``abc -g NAND`` and a rename.
* Nelder-Mead starts from the search's bracket once it is 50 ps wide, not from its first bracket, because the share objective is flat far from the knee at slow clock slews, and its simplex closes to 0.01 ps rather than 0.1 ps.
* The constraint decks set a maximum step (5 ps, or 10 ps where both edges are slow), because the convergence rerun failed at 10 ps everywhere.
* Constraint batches are planned in parts of four points whatever the number of cores, so that the answers do not depend on the machine, and one deck runs every part of a batch, each part starting as a deck of its own would.
* The AC capacitance cross-check averages a bias sweep, not the two rails.
* Pin capacitance is the charge over one ramp of 40 ps, not of the smallest index slew, where the ramp ends before the pin's first stage switches and the chain of the timed paths came out 11 % early (see Delay, slew and capacitance).
* The latch's runs start with the latch open at the operating point, and its Nelder-Mead starts from the 20 ps bracket (see The latch).
* Delay and slew tables probe both outer intervals of each axis whenever they are candidates (the plan probes an interval only where the curvature estimate flags it), because the estimate of an outer interval missed a bend in the dfrbp_2 tables (see Grid refinement).
* The runner accepts one ngspice failure: "Timestep too small" at exactly the stop time that a constraint or delay deck echoed before the run (``stop time T``). ngspice 45 ended two of the first latch runs so, after the last time point had been computed at the stop time, and every measure of a step ends 1 ps before it. Rounding the stop time to whole ps did not avoid it, and a run that reaches its stop time is complete. When the last transient of a deck ends so, ngspice adds "Error: incomplete or empty netlist" and exits with status 1, and the runner accepts that status and that line only right after such a late step. The delay decks echo their stop times since the end-interval probes of this release, because the inverter's probe at 1.263 ns and 2.4 fF, the last point of its deck, ended so (``tests/cases/spice/late_step.sp`` holds that run). Any other failure, or one before the stop time, still fails the job.
* A folded table's side states are searched on the union of their grids, which the plan left open, and the method's cross-checks cover the first side state of each pin.
* The setup and hold tables of one pin and data edge share one grid, the union of both, and the window check of their sum runs on the written library (see Shared grids and the window check). The plan gave each table its own grid, on which the window of the latch closed between grid points.
* The cache keeps the ngspice seconds of the run that made each result, and an entry written before that counts as a miss. The report's seconds are those of the runs that made the values, with the number of jobs read back from the cache beside them, where the plan's report counted only the jobs that ran in the build that wrote it.
* Every table names a template of its own shape, written by the merge, because ABC's reader stops on an index of another size than its template's (see The written library).
* Parts not built stand in ``signoff/pending`` under ``spec:PART``. signoff reports a row under its own name as stale when nothing fails under it, and it leaves keys of other names to the project.

Budget
------

The budget is kept in counted runs times a unit cost, because hosts differ. ``python -m umsel.budget`` runs one search of sg13g2_dfrbp_1 D from the study's [0, 300 ps] bracket at each corner slew pair, uncached, on one core, and prints the seconds a run. The costs include the model load, which every deck pays once.

.. list-table::
   :header-rows: 1

   * - (data slew, clock slew)
     - 27e0f3f, first host
     - b148199, this host
     - 4230fc5, this host
   * - (18.6 ps, 18.6 ps)
     - 0.27
     - 0.706
     - 0.743
   * - (18.6 ps, 2.5074 ns)
     - 0.75
     - 2.011
     - 1.841
   * - (2.5074 ns, 18.6 ps)
     - 0.57
     - 1.528
     - 1.465
   * - (2.5074 ns, 2.5074 ns)
     - 0.42
     - 1.149
     - 1.069

The first column is the setup rise search at commit 27e0f3f, each on a core of its own while a CI run used two other cores. The second is the same search at commit b148199 on the host of the runs below, on core 3 while the old search of the side-by-side run used cores 4 to 7. The third is the new search at commit 4230fc5 on core 7, during the second CI run of the table at the end of this section. It takes 8 to 10 runs from the study's bracket where the old one took 14 or 15, so its seconds a run include a larger share of the model load. This host is as slow as the one on which CI at b148199 took 94 minutes (0.665 to 1.846 s a run), so its times stand for the slow host.

Old and new search side by side
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The old search ran ``python -m umsel characterise sg13g2_dfrbp_1`` in a ``git worktree`` of commit b148199, on cores 4 to 7 of this host (``taskset``, ``UMSEL_JOBS=4``), uncached. The new search ran ``make lib`` in the working tree of commit 4230fc5 on the same four cores, uncached, while a CI run and another characterisation used the other cores. Both started from the kit's grids. Points are the grid points searched plus, for the new search, the probe windows that held. Seconds are the ngspice time of the table's search jobs.

.. list-table::
   :header-rows: 1

   * - table of sg13g2_dfrbp_1 D
     - grid, old and new
     - points, old and new
     - runs a point, old and new
     - runs, old and new
     - seconds, old and new
   * - setup rise_constraint
     - 10 x 10, 10 x 10
     - 179, 169 (100 + 69)
     - 9.01, 4.02
     - 1612, 679
     - 1828, 726
   * - setup fall_constraint
     - 10 x 12, 10 x 12
     - 199, 186 (120 + 66)
     - 8.93, 4.22
     - 1778, 784
     - 1879, 797
   * - hold rise_constraint
     - 11 x 9, 11 x 9
     - 181, 179 (99 + 80)
     - 8.77, 4.01
     - 1587, 718
     - 1911, 829
   * - hold fall_constraint
     - 12 x 10, 12 x 10
     - 204, 203 (120 + 83)
     - 8.87, 3.88
     - 1810, 787
     - 2373, 935
   * - mean a table
     -
     - 191, 184
     - 8.90, 4.03
     - 1697, 742
     - 1998, 822

The new search takes 44 % of the old search runs a table on average (2,968 against 6,787 for the four tables) and 41 % of their ngspice seconds, against the target of half. Every table kept its grid. Every entry lies within 0.13 ps of the old committed tables (worst 0.057, 0.062, 0.129 and 0.127 ps over 100, 120, 99 and 120 points, in the order of the table), against the target of 0.2 ps, and none of the old run's probes misses the new tables (at most 0.96 of the bound). For the whole cell, with the delay arcs, pass-fail points, Nelder-Mead at every corner and the convergence reruns, the old run took 2,980 s and 11,380 ngspice seconds, and the new 1,729 s and 6,371 ngspice seconds. ``make lib`` of the three cells took 30 min 41 s on the four cores.

The first ``make lib`` of this change, with probes on the kit's lines and the largest line only, ran at the same time as the old run, on cores 0 to 3. It took 2,719 search runs (40 %), 629, 740, 623 and 727 by table, and lost the coordinate of the hold rise_constraint table described under Refinement probes.

A seeded rebuild (``make ci`` on four cores, from the library of that first ``make lib``) took exactly 2.00 runs a point in each table: 288 runs for 144 points, 322 for 161, 276 for 137 and 348 for 173, where each count holds the grid points and the stored probes judged again. The seeded rebuild of the committed library in the second CI run below, on two cores, took 338 runs for 169 points, 362 for 181, 340 for 169 and 408 for 203, 2.01 a point over the four tables. The target was 2.5 runs a point.

Two more flip-flops
~~~~~~~~~~~~~~~~~~~

sg13g2_dfrbp_2 has the constraint core of dfrbp_1 behind a stronger output stage, and sg13g2_dfrbpq_1 has Q alone. Both are characterised with everything that dfrbp_1 has. For dfrbpq_1 the searches observe one output, so its references, criterion and share are those of Q, and ``tests/test_constraint.py::test_a_cell_with_one_stored_output_gets_the_setup_of_the_q_side`` shows at (18.6 ps, 18.6 ps) that a Q-only copy of dfrbp_1 finds the answer of the two-output search judged on Q alone, and not that of Q_N.

They were characterised by ``python -m umsel characterise sg13g2_dfrbp_2 sg13g2_dfrbpq_1`` from the kit's grids, uncached, in a worktree of commit 3660f17 with the two cells added to the cell list, which is the code of the committed library. The run had four workers on two cores for its first 30 minutes and on five cores after that, so the seconds of dfrbp_2 are about twice those of a core of its own. ``make lib``'s merge, single-cell and report steps then wrote the committed library of the five cells.

.. list-table::
   :header-rows: 1

   * - cell
     - constraint grids
     - search runs, four tables
     - runs a point
     - whole cell
   * - sg13g2_dfrbp_2
     - 10 x 10, 10 x 11, 12 x 10, 12 x 10
     - 2,984
     - 3.84 to 4.16
     - 2,941 s, 11,115 ngspice seconds
   * - sg13g2_dfrbpq_1
     - 10 x 10, 10 x 12, 11 x 9, 12 x 10
     - 2,928
     - 3.90 to 4.19
     - 1,459 s, 5,411 ngspice seconds

``signoff run signoff/umsel.toml`` on the five-cell library passed its arcs check on 108 of 108 items and gave a kit median error of 7.8 % on constraints and 2.7 % on delays and slews. From its ``models/reference.tt.csv``, the medians of clock-to-Q (cell_rise and cell_fall of the rising_edge arcs) are 3.3 % for dfrbp_2 and 2.7 % for dfrbpq_1, and of their constraints 9.2 % and 6.9 %, against the 25 % of the specification. The unseen-point check passed on all eight of their tables, with a worst error of 0.88 ps. Since run 7 (see CI) dfrbpq_1 is the sample's flip-flop, because it has every table kind of dfrbp_1 with one output instead of two. CI characterises it afresh, seeded, and judges dfrbp_1 and dfrbp_2 through the committed record of their unseen checks and ``signoff run signoff/umsel.toml``.

CI
~~

CI characterises inv_1, nand2_1 and dfrbpq_1 seeded from the committed library (dfrbp_1 until run 6), with Nelder-Mead and the convergence reruns at the slowest corner of two tables, and runs pytest beside it. It then checks the window, the record of the committed library's unseen points and leakage states (see Committed records), runs the unseen points and leakage states live on the library it has just built, checks the kit leakage, ABC's reader, the mapping and the OpenSTA run through the clock gate on the committed library, and runs ``signoff run`` on both configurations. Until run 6 the unseen points and leakage states ran on the committed library in every CI run. Each clean clone below ran ``bash .ci/run`` with an empty HOME under ``taskset -c 0,1``. Other jobs used the other six cores during the first two runs, and only ``python -m umsel.budget`` on one of them during the third.

.. list-table::
   :header-rows: 1

   * - run
     - commit
     - ``.ci/run``
     - ``make check``
     - pytest
     - characterisation of dfrbp_1
   * - 1
     - 9368011, probes on the kit's lines and the largest line
     - 45 min 12 s
     - 2,696 s
     - 288 s
     - 2,127 s, 4,083 ngspice seconds
   * - 2
     - 4230fc5
     - 50 min 21 s
     - 3,006 s
     - 290 s
     - 2,415 s, 4,677 ngspice seconds
   * - 3
     - e3393f4, with dfrbp_2 and dfrbpq_1 in the committed library
     - 51 min 23 s
     - 3,067 s
     - 309 s
     - 2,363 s, 4,609 ngspice seconds
   * - 4
     - 1977143, with dlhq_1 and slgcp_1 in the committed library
     - 23 min 28 s
     - 1,401 s
     - 231 s
     - 936 s, 1,809 ngspice seconds
   * - 5
     - df539e3, with sdfbbp_1 and leakage, seeded delay grids, pytest beside ``make ci``
     - 27 min 52 s
     - 1,666 s
     - 433 s, beside the sample
     - 1,055 s, 2,049 ngspice seconds
   * - 6
     - f291899, shared setup and hold grids, unseen points by window, ABC's reader, the window check
     - 35 min 23 s
     - 2,118 s
     - 650 s, beside the sample
     - 1,434 s, 2,755 ngspice seconds
   * - 7
     - a10f509, cheaper decks, dfrbpq_1 in the sample, committed records
     - 12 min 32 s
     - 748 s
     - 595 s, beside the sample
     - dfrbpq_1: 561 s, 1,067 ngspice seconds

The host's unit cost was 0.743 to 1.841 s a run during the second run (the table at the start of this section) and 0.612 to 2.131 s during the third. The second run spent its 3,006 s of ``make check`` as follows. The third spent 19 s more on pytest, 93 s more on the last row, where the unseen-point check and ``signoff/umsel.toml`` now cover the two added cells, and 52 s less on dfrbp_1.

.. list-table::
   :header-rows: 1

   * - part
     - time on two cores
   * - pytest, 550 tests
     - 290 s
   * - inv_1 and nand2_1, seeded
     - 61 s
   * - dfrbp_1, seeded: 4,677 ngspice seconds, of which delay arcs 1,741, constraint grid points 990, stored probes judged again 717, references 563, pass-fail points 411, convergence reruns 173 and Nelder-Mead 82
     - 2,415 s
   * - merge, the study's sweep and the report, the unseen-point check and the mapping of the committed library, and ``signoff run`` on both configurations
     - 240 s

That is 50 to 52 minutes on a host as slow as the slow one, within the hour by 8 to 10 minutes, against 94 minutes for b148199 there. The delay arcs of dfrbp_1 were then the largest part, because they were refined afresh in CI while the constraint tables were seeded. A seeded run now keeps the written delay grids too.

Runs 4 and 5 ran on the same machine, which had become faster: ``python -m umsel.budget`` on core 7 gave 0.377 to 1.040 s a run during run 4 and 0.272 to 0.857 s during run 5, against 0.612 to 2.131 s during run 3. In run 5, pytest ran beside ``make ci`` (``make -j2 test ci``), and dfrbp_1 took 1,055 s of that phase. The log has no time stamps inside ``make check``, so the rest is an estimate: about 560 s after the sample for the unseen-point check of 36 tables, both leakage checks, the mapping, the OpenSTA run through the clock gate, and ``signoff run`` on both configurations, of which ``signoff/umsel.toml`` took about 140 s with its three faults. Scaled by the unit cost to the slow host (2.2 to 2.5 times), run 5 would take about 61 to 70 minutes there, so CI is within the hour on this host by half an hour, but not with a margin on the slow host. The growth since run 3 is in the own checks and signoff on the three added cells, which CI must judge on the committed library, and not in the fresh sample.

The fresh sample stayed inv_1, nand2_1 and dfrbp_1 until run 7. During run 5, ``python -m umsel characterise --crosscheck one --from liberty/umsel_tt.lib`` of dlhq_1 and slgcp_1, uncached on cores 2 and 3 of a clean clone, took 266 s (521 ngspice seconds) for dlhq_1 and 601 s (1,172 ngspice seconds) for slgcp_1. Either would add 4 to 10 minutes to CI on this host and about 10 to 25 on the slow host, which has no room for them.

In run 6 the host gave 0.375 to 1.074, 0.457 to 1.381 and 0.428 to 1.338 s a run in three calls of ``python -m umsel.budget`` on core 2 (at the start, in the middle and near the end), so 0.375 to 1.381 s a run. It was the only other job on the machine.

Cheaper decks and the rebuild
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three deck changes cut ngspice seconds without touching a bound: the reference tails (see References), settling by arc kind (see Delay, slew and capacitance) and one deck for every part of a constraint batch (see Search). Two more cut runs: a seeded table starts its pass-fail searches from the stored pass-fail values (see Pass-fail point), and the leakage states of a cell run in one deck (see Leakage).

Each was checked by an unseeded rebuild of the whole library against the library it replaces. The cells of commit d3c0bea were characterised from the kit's grids with an empty result cache, several cells at once on six cores of this host, and ``make lib`` at commit 5b802b6 then read them back from the cache, running again only the decks that the later commits changed (the leakage decks, the latch's GATE to Q and the scan flip-flop's CLK to Q). ``python -m umsel.compare`` of the library of commit af2552c against the new one found every table on the same grid, and no entry moved by more than 0.05 ps. Every constraint search took the same runs as before, table by table (``reports/method_tt.md``, Constraint search cost), and the leakage values moved by at most 0.002 pW.

.. list-table::
   :header-rows: 1

   * - table kind
     - entries
     - largest change (ps)
   * - clear cell_fall
     - 252
     - 0
   * - clear fall_transition
     - 266
     - 0
   * - preset cell_rise
     - 210
     - 0
   * - preset rise_transition
     - 217
     - 0
   * - combinational, every delay and slew table
     - 1303
     - 0
   * - rising_edge cell_rise
     - 399
     - 0.010
   * - rising_edge cell_fall
     - 420
     - 0.033
   * - rising_edge rise_transition
     - 399
     - 0.001
   * - rising_edge fall_transition
     - 427
     - 0.003
   * - setup_rising and hold_rising, both tables
     - 3812
     - 0
   * - setup_falling and hold_falling, both tables
     - 424
     - 0

The clock arcs move because their stimulus moves in time. The largest change, 0.033 ps, is at sg13g2_dfrbp_1 Q_N cell_fall, (0.174 ns, 0.0648 pF). The seconds in ``reports/method_tt.md`` come from this rebuild, whose processes shared six cores with up to nine ngspice runs at once, so they are about twice what a core of its own gives.

A seeded sg13g2_dfrbpq_1, as ``make ci`` runs it with ``--crosscheck one``, took 479 s and 917 ngspice seconds on two cores (a trial in the working tree of this change, ``UMSEL_JOBS=2``, ``taskset -c 6,7``, seeded from the rebuilt cell). A seeded run of the same cell with the decks of commit ee8ff56, made on two cores apart from CI before this change and not repeated here, spent 1,948 ngspice seconds.

CI budget
~~~~~~~~~

CI must end within the hour on two cores of the slowest host seen, which gave 0.612 to 2.131 s a run, and the plan keeps 5 of those minutes as margin. A time measured on another host is projected by the ratio of the unit costs at the two ends of the range. ``make check`` prints the wall time of each part (``== part NAME took N s``).

Run 7 was a clean clone of commit a10f509 with a copy of the shared folder beside it, ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run``, green in 752 s. ``python -m umsel.budget`` on core 2 gave 0.245 to 0.753 s a run at the start and 0.251 to 0.771 s in the middle, so 0.245 to 0.771 s a run, and the projection factors are 0.612 / 0.245 = 2.50 and 2.131 / 0.771 = 2.76. A third call just after the run, with the machine otherwise idle, gave 0.360 to 1.197 s a run, which shows how much one host varies. Projected to the slow host with the factors of the calls during the run, run 7 takes 31.3 to 34.6 minutes, against 50 to 66 minutes for commit ee8ff56.

Run 8 was the same on commit e5a4dd1, which adds sg13g2_buf_1 to the sample, the probed outer intervals of the delay tables, the mapping with ``abc -liberty`` on both libraries and the SDF round trip. It was green in 926 s. ``python -m umsel.budget`` on core 7 gave 0.331 to 0.937 s a run at the start and 0.307 to 0.950 s in the middle, so the factors are 0.612 / 0.307 = 1.99 and 2.131 / 0.950 = 2.24, and run 8 projects to 30.8 to 34.6 minutes on the slow host. A call just after the run gave 0.265 to 0.821 s a run.

Run 9 was the same on commit fe144f6, which adds the release report to ``make check`` and the findings benches, the leakage split, the peer report and the release report to pytest (92 tests). It was green in 820 s. ``python -m umsel.budget`` on core 7 gave 0.278 to 0.822 s a run at the start and 0.260 to 0.803 s in the middle, so the factors are 0.612 / 0.260 = 2.35 and 2.131 / 0.822 = 2.59, and run 9 projects to 32.2 to 35.4 minutes on the slow host. The host was faster than in run 8, so the same work projects longer.

Run 10 was the same on commit 352d645, which adds the timed paths (``make paths``, 46 paths) to ``make check``, the counter's period to the committed record, and their tests to pytest. It was green in 855 s. ``python -m umsel.budget`` on core 7 gave 0.280 to 0.842 s a run at the start and 0.264 to 0.811 s in the middle, so the factors are 0.612 / 0.264 = 2.32 and 2.131 / 0.842 = 2.53, and run 10 projects to 33.0 to 36.1 minutes on the slow host. A call just after the run gave 0.267 to 0.800 s a run.

Runs 11 and 12 were the same on commit f6edb2d, which adds the input paths, the ``fanout`` and ``chain`` benches (78 paths in all) and the 40 ps pin capacitance. The host had become slower. Run 11 was green in 1,476 s, with ``python -m umsel.budget`` on core 7 at 0.472 to 1.361 s a run at the start and 0.306 to 1.252 s in the middle, where the 0.306 s of the fastest point is the outlier of the six calls at that point in the two runs (0.438 to 0.475 s otherwise). Run 12 was green in 1,428 s, with 0.438 to 1.415 s a run at the start and 0.475 to 1.405 s in the middle, so its factors are 0.612 / 0.438 = 1.40 and 2.131 / 1.415 = 1.51, and it projects to 33.3 to 35.8 minutes on the slow host. A call just after it gave 0.472 to 1.493 s a run. Run 11's factors, with that outlier, are 2.00 and 1.57, and its projection 38.5 to 49.2 minutes. The table below holds run 12.

.. list-table::
   :header-rows: 1

   * - part of run 12
     - this host
     - slow host
   * - install, lock and the pending list
     - 9 s
     - 0.2 min
   * - pytest (1,711 tests, 1,068 s) beside the seeded sample
     - 1,101 s
     - 25.6 to 27.6 min
   * - window and record checks of the committed library, unseen points (8 points of 4 tables) and leakage of the sample's library, kit leakage, ABC's reader on 10 libraries, the counter mapped and timed on the sample's and the committed library, OpenSTA through the gate, the SDF round trip
     - 37 s
     - 0.9 min
   * - the timed paths of the committed library (78 paths)
     - 64 s
     - 1.5 to 1.6 min
   * - ``signoff run`` on ``ci.toml`` (18 s) and ``umsel.toml`` (182 s)
     - 200 s
     - 4.7 to 5.0 min
   * - the release report of the committed library
     - 8 s
     - 0.2 min
   * - whole ``.ci/run``
     - 1,428 s
     - 33.3 to 35.8 min

The 1,293 ngspice seconds of the seeded dfrbpq_1 in run 8 split into the constraint decks (784 s), delay and slew tables (315 s, 240 s in run 7, because the outer-interval probes grew the load axes), references (137 s), pass-fail points (24 s), convergence reruns (17 s), the sweep (8 s) and leakage (8 s). In run 7, the 1,067 ngspice seconds of the seeded dfrbpq_1 split into constraint grid points at two runs a point (461 s, one deck a table), delay and slew tables (240 s), stored probes judged again (218 s), references (95 s), pass-fail points from their stored values (22 s), convergence reruns of the two constraint tables (16 s), Nelder-Mead at two points (9 s) and leakage (7 s). pytest alone took 132 s on two cores of this host (cores 6 and 7 while other jobs ran on the rest), and beside the sample it shares the two cores with it.

The end state adds two corners, recovery, removal and pulse widths, the timed paths, the custom cell and the shard test. The plan gives each part of the complete ``.ci/run`` an allowance on the slow host. The table holds run 12's measured part beside it where one is built, projected with the upper factor, and the allowance where the part is not built yet or only in part.

.. list-table::
   :header-rows: 1

   * - part at the end state
     - allowance
     - run 12 on the slow host
     - counted
   * - install, lock, pending list, OpenSTA, Yosys and ABC reads, the gate's STA run, window checks, record checks
     - 1 min
     - 0.7 min (install, lock, pending list, window, records, kit leakage, the gate's STA, the SDF round trip, the release report)
     - 1 min
   * - pytest beside the tt sample: inv_1, nand2_1, buf_1 and dfrbpq_1 seeded, every table kind, the sweep and the cross-checks at two points
     - 30 min
     - 27.6 min, without recovery, removal and pulse widths
     - 30 min
   * - on the fresh tt sample library: unseen points and leakage, the counter mapped with ``abc -liberty``, its timed paths
     - 4 min
     - 2.3 min for the unseen points, leakage, ABC's reader, the mapping and the timed paths (these on the committed library)
     - 4 min
   * - the ss and ff samples and their own checks
     - 1.5 min
     - not built
     - 1.5 min
   * - ``signoff run`` on the tt sample, the corner samples and the committed library at three corners
     - 13 min
     - 5.0 min at tt only
     - 13 min
   * - the custom cell: a small block placed and routed, ``signoff run signoff/custom.toml``
     - 4 min
     - not built
     - 4 min
   * - the Slurm shard test
     - 1.5 min
     - not built
     - 1.5 min
   * - whole ``.ci/run``
     - 55 min
     - 35.8 min
     - 55 min

Every counted row is within its allowance, so the end state as planned fits in 55 minutes on the slow host, and today's CI projects to at most 35.8 minutes (run 12). The tightest part is pytest beside the sample, which has 2.4 minutes left on the slow host for the sample's recovery, removal and pulse-width tables, so each of those must report its measured time against this row.
