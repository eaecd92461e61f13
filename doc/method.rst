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

The sweep gives a picture, not a number. Its resolution is 10 ps, and nothing in it says where on the knee the setup time lies, so we define the number by a pushout criterion and find it by bisection.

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

Search
~~~~~~

The whole search of a point runs inside one ngspice ``.control`` loop, with one model load a job. Between steps the data and clock sources are changed with ``alter @vdat[pwl]`` and ``alter @vclk[pwl]``, which needs no ``reset``. Loop state is kept in vectors created in the const plot before the first ``tran``, so ``destroy all`` after each step keeps it. Control lines use ``gt`` and ``lt``, never ``>`` and ``<``, which ngspice reads as redirections. Scratch measures are named ``m_...`` and the runner does not read them as figures, because every step prints them again.

.. list-table::
   :header-rows: 1

   * - rule
     - value
   * - first bracket of a table (the study's)
     - [0, 300 ps], passing end run first
   * - a point after the first in a deck
     - the previous answer ± 25 ps
   * - a point inside the points measured so far
     - linear interpolation of them ± 2 ps
   * - widening when an end does not do what it should
     - the end moves by the width, which then doubles, at most 12 times
   * - bisection
     - to 0.1 ps, at most 40 halvings
   * - written value
     - the passing end

A widening or halving count that reaches its limit fails the job with the point named. A bracket end that does not capture is an outcome of the search, never an error, while a ``meas`` that fails where a capture must happen (a reference) stops the job.

Pass-fail point
~~~~~~~~~~~~~~~

The pass-fail point is the smallest offset at which every output still reaches the captured value (within 10 % of the swing) ten reference delays after the clock and holds it to the end of the window. It is found by the same bisection to 0.1 ps at the four corner points of every table. Its bracket comes from the pushout search's own runs: the pushout point is the passing end, and the lowest offset that search tried is the first failing end. The pass-fail criterion is weaker than the pushout criterion, so the pass-fail point must not lie above the pushout point, and a table whose pass-fail point does fails the job. ``reports/method_tt.md`` lists both at every corner.

Nelder-Mead cross-check
~~~~~~~~~~~~~~~~~~~~~~~

scipy's Nelder-Mead searches the offset again, with a different objective, as a check on the bisection. Each evaluation is one ngspice run at a fixed offset, and it measures the share of the swing that each output has covered 1.10 reference delays after the clock edge. The objective is the squared distance of the least share from one half, which is zero exactly at the pushout point, because an output meets the pushout exactly when its share there is one half.

The share can be measured in every run, whether the output switched or not. Near the knee it slopes on both sides, and on the passing side it keeps a slope some way out at fast clock slews, because the outputs are still moving at 1.10 reference delays (a development sweep at the smallest slews, setup rise, before commit 5e80fa1, showed the Q_N share falling from about 0.77 at 300 ps to 0.55 at 130 ps). Far from the knee it is flat on both sides: 0 once the capture is lost, and close to 1 at slow clock slews. In a development sweep at setup fall, (2.5074 ns, 2.5074 ns), before commit 5e80fa1, the least share stayed between 0.987 and 0.990 from 400 to 800 ps and was not monotone there, and a simplex started at 600 ps, the passing end of the study's first bracket after one widening, wandered up to 745 ps (a ``make lib`` run during development, which failed on it). The transition there is only about 30 ps wide (0.01 at 320 ps, 0.51 at 340 ps, 0.93 at 360 ps).

So the simplex starts at the passing end of the bisection's bracket at the first moment it is 50 ps wide or narrower, replayed from the search's own trace, with an initial step of a quarter of that bracket towards the failing end. It stops when the simplex is 0.01 ps wide (at most 60 runs). The plan said 0.1 ps, but near the knee at slow clock slews the share moves by about 0.025 a ps, and at setup fall (18.6 ps, 2.5074 ns) a 0.1 ps simplex ended with a figure of 0.4977, 0.1 ps from the bisection but outside the 0.002 that lets an answer count. Its answer counts only when the final share is within 0.002 of one half, and it must then agree with the bisection within 0.5 ps, or the job fails. ``make ci`` runs it at the four corners of the rise_constraint setup and hold tables, and ``make lib`` on every table.

Numerical convergence
~~~~~~~~~~~~~~~~~~~~~

For the fastest corner of every table, where the 0.5 ps floor is tightest, and for the slowest corner of every constraint table, which runs with the larger step, we rerun with ``reltol`` divided by 10 and the maximum step divided by 4. The constraint search restarts from a 2 ps bracket around its answer. The table fails when the point moves by more than 1 % or 0.5 ps, whichever is larger.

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

The preset gets the same settling time as a measured edge (0.5 ns plus 50 ns/pF). A shorter fixed rest left Q still moving from the preset at 0.3 pF, and the CLK to Q delay came out 17 % low at that load (a development run of the CLK to Q table before commit 9db1ea7).

The largest time step is a twentieth of the faster of the input ramp and an estimate of the output edge (20 ps plus 5 ns/pF), between 0.5 and 20 ps. With a fixed 20 ps step the rise transition of sg13g2_inv_1 at 96.6 ps and 1 fF moved by 6 ps when the step was divided by four (development runs before commit 9db1ea7). With this rule the same rerun, at ``reltol`` divided by 10 as well, moved no entry of the inv_1 tables by more than 0.26 of the allowed 1 % or 0.5 ps (a run made while choosing the rule, not repeated in CI). Note that ngspice 45 also stopped with "Timestep too small" at a PWL corner when no maximum step was given, which a maximum step avoids.

Pin capacitance is the charge that the driving source delivers over one full ramp at the smallest slew, divided by VDD, in every side state and stored value, and the largest is written. The charge includes the Miller charge of the switching stage, which a timer sees. As a second simulation, the AC admittance of dfrbp_1 D and inv_1 A is averaged over a bias sweep from 0 to VDD in ``tests/test_capacitance.py``. A plain average of the two rail points came out about 29 % low in development runs of those decks before commit b712b19, because the swing includes the inversion charge near mid-rail, so the sweep is used.

Grid refinement
---------------

Every table starts from the kit's index points. Second differences estimate the interpolation error of each interval (``|f''| h^2 / 8``). Where the estimate is above half the bound, the interval midpoint is probed along the whole other axis, and only the coordinates of probes that bilinear interpolation misses by more than the bound join the index. The bound is 2.5 % or 1 ps for delays and slews, 1.5 % or 1.5 ps for constraints. An axis may grow to 25 points in four passes.

The constraint surfaces of dfrbp_1 are curved on both axes at the scale of a few ps, so the 4x4 kit grid grows to about 10x10 (see the budget below). That is the main cost of the library.

Mapping
-------

Yosys maps ``synth/counter.v`` with our library alone: ``dfflibmap`` for the flip-flops, then ``abc -g NAND`` and a rename of ``$_NAND_`` and ``$_NOT_`` to sg13g2_nand2_1 and sg13g2_inv_1. We do not use ``abc -liberty`` because ABC refuses a library with fewer than three combinational cell classes, and ours has two. The check fails on any instance that is not a library cell.

Changes to the plan
-------------------

* Search steps run to the end of both ramps plus ten reference delays and require the captured value to hold (the plan ended them at 1.2 reference delays; second review, case 1).
* The hold reference is measured in two runs, because "ten reference delays" needs a first delay.
* The delay maximum step follows the output edge, and presets settle as long as measured edges.
* Constraint brackets inside measured points start from linear interpolation ± 2 ps.
* References are run once a table in their own deck and passed to the search decks.
* The counter is mapped with ``abc -g NAND`` and a rename, not ``abc -liberty``.
* Nelder-Mead starts from the bisection's bracket once it is 50 ps wide, not from its first bracket, because the share objective is flat far from the knee at slow clock slews, and its simplex closes to 0.01 ps rather than 0.1 ps.
* The constraint decks set a maximum step (5 ps, or 10 ps where both edges are slow), because the convergence rerun failed at 10 ps everywhere.
* Constraint batches are split into parts of four points whatever the number of cores, so that the answers do not depend on the machine.
* The AC capacitance cross-check averages a bias sweep, not the two rails.
* Parts not built stand in ``signoff/pending`` under ``spec:PART``. signoff reports a row under its own name as stale when nothing fails under it, and it leaves keys of other names to the project.

Budget
------

The budget is kept in counted runs times a unit cost. The unit costs below were measured with ``python -m umsel.budget`` (and ``--kind hold --edge rise``) at commit 27e0f3f: one search of sg13g2_dfrbp_1 D from the study's [0, 300 ps] bracket at each corner slew pair, uncached, each on one core of its own while a CI run used two other cores. They include the model load, which every deck pays once.

.. list-table::
   :header-rows: 1

   * - (data slew, clock slew)
     - setup rise: runs, seconds a run
     - hold rise: runs, seconds a run
   * - (18.6 ps, 18.6 ps)
     - 14, 0.27
     - 15, 0.29
   * - (18.6 ps, 2.5074 ns)
     - 15, 0.75
     - 14, 0.80
   * - (2.5074 ns, 18.6 ps)
     - 14, 0.57
     - 15, 0.60
   * - (2.5074 ns, 2.5074 ns)
     - 14, 0.42
     - 15, 0.43

The counts come from the ``make lib`` run at the same commit (``build/tt/reports/sg13g2_dfrbp_1.json``, summarised in ``reports/method_tt.md``). A search from the study's bracket takes 14 or 15 runs, one from a neighbour or an interpolated guess 8.8 to 9.0 on average.

.. list-table::
   :header-rows: 1

   * - table of sg13g2_dfrbp_1 D
     - grid after refinement
     - points searched
     - search runs
     - pass-fail runs, four corners
     - Nelder-Mead runs, four corners
   * - setup rise_constraint
     - 10 x 10
     - 179
     - 1612
     - 44
     - 94
   * - setup fall_constraint
     - 10 x 12
     - 199
     - 1778
     - 47
     - 95
   * - hold rise_constraint
     - 11 x 9
     - 181
     - 1587
     - 51
     - 91
   * - hold fall_constraint
     - 12 x 10
     - 204
     - 1810
     - 54
     - 89

The plan's first estimate was about 21 points and 250 runs a 4x4 table. The refinement rule needs about 190 points, because the constraint surfaces are curved at the 1.5 ps scale across the whole grid, so the constraints of sg13g2_dfrbp_1 cost about 6,800 search runs, against the plan's 1,000. In that ``make lib`` run the whole of sg13g2_dfrbp_1 (logic, capacitance, delays and constraints with every cross-check) took 572 s on six cores and 3,085 ngspice seconds, and ``make lib`` as a whole used 51 CPU minutes. The delay tables of the three cells grow from 7x7 to at most 9x10 and cost little, because one transient gives all four tables of an arc at a point.

CI characterises inv_1, nand2_1 and dfrbp_1 afresh, with Nelder-Mead on two tables, and runs pytest, the unseen-point check, the mapping, the sweep and report, and signoff. A clean clone of commit 27e0f3f with an empty HOME, run as ``taskset -c 0,1 bash .ci/run``, took 38 min 25 s of wall time (70 CPU minutes), of which ``make check`` took 2,299 s and the characterisation of dfrbp_1 2,018 s. That is within the 60 minutes that CI may take on two cores, but above the plan's 50 CPU minutes for the sample. The plan's next step would be sg13g2_dfrbpq_1 in place of dfrbp_1, which saves only the Q_N delay arcs, because the four constraint tables cost the same.

