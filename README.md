# umsel

umsel rebuilds the setup, hold, clock-to-Q, delay, pin-capacitance and leakage entries of IHP SG13G2 standard cells from the kit's CDL netlists, with our own ngspice 45 runs, and writes one merged Liberty per corner that OpenSTA and Yosys read. Setup and hold are found by the setup-time method of the reference study (Setup-time optimisation of a TSPC D flip-flop for a time-based SAR ADC, section 2.5 and Appendix A), ported to ngspice and turned into a bracketing search to 0.1 ps on a 10 % clock-to-Q pushout. The method is described in `doc/method.rst`.

## Use

Two commands do all the set-up on a fresh machine (Python 3.11, ngspice 45, Yosys, OpenSTA and the kit under `$PDK_ROOT/ihp-sg13g2`):

| command | what it does |
|---|---|
| `make lib` | characterises every cell of `cells/sg13g2.toml` at tt from the kit's grids, writes `build/tt/umsel_tt.lib`, copies it to `liberty/umsel_tt.lib` with its refinement probes (`liberty/umsel_tt.probes.json`) and one single-cell library for each CI cell (`liberty/tt/`), writes `reports/method_tt.md` with the study's sweep plot, runs the unseen constraint points, the unseen leakage states and the counter's smallest period against OpenSTA's on the committed library into `reports/checks_tt.json` (`make records`), times the paths of the counter and the bench designs in OpenSTA and ngspice into `reports/paths_tt.md` (`make paths`), runs `signoff run signoff/umsel.toml` on it and writes the release report `reports/tt.md` from that run (`make release`) |
| `make check` | the tests: pytest, the CI sample (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_buf_1 and sg13g2_dfrbpq_1) characterised afresh and seeded from the committed library, the own checks on the committed library (the setup and hold window, the record `reports/checks_tt.json` of its unseen constraint points and unseen leakage states checked for being fresh and passing, leakage against the kit, ABC's reader on every written library (it reads the combinational cells and skips the sequential ones, whose tables OpenSTA's clean reads cover), the OpenSTA run through the clock gate and the SDF round trip of sg13g2_sdfbbp_1, which must write the scan mode's clock-to-output delays under their COND and read them back without a warning), the counter mapped with `abc -liberty` (the library holds sg13g2_buf_1 because ABC refuses fewer than three combinational cell classes and its mapper crashes on a library without a buffer) and timed in OpenSTA on the fresh sample and on the committed library, every path into a register of the counter, the clock gate, a buffered clock and data port each driving eight flip-flops and a chain with four pins on every net, in OpenSTA against its own ngspice deck (`make paths`, at most 10 % per path), the unseen points and states of the fresh sample, each part with its wall time, `signoff run` on `signoff/ci.toml` and `signoff/umsel.toml`, and the release report of the committed library rebuilt into `build/tt/report/` from that run |

The cells are three combinational cells (the buffer sg13g2_buf_1 among them, because ABC maps only with one), three flip-flops with clear, the scan flip-flop sg13g2_sdfbbp_1 with set and clear, the latch sg13g2_dlhq_1 and the clock gate sg13g2_slgcp_1. `python -m umsel characterise --from liberty/umsel_tt.lib CELL` seeds a run from a written library: its grids are kept, its values and stored pass-fail points are the first guesses of the searches, and its stored probes are judged again, so an unchanged cell costs about two runs a point. `python -m umsel point --kind setup CELL PIN X Y` searches one grid point of both data edges from the study's bracket (`make latch-point` does so for the latch's plain testbench). `python -m umsel sweep sg13g2_dfrbp_1 D` runs the study's 300 ps to 0 sweep on its own, and `make method-report` turns the latest results into the method report. `make release` writes `reports/tt.md`: the kit's error against ours by class with histograms, what ran and what did not, and the kit entries that differ from ours past the unseen-point bound, the five most optimistic of them run again in plain testbenches (`make findings`). `make leakage-split` splits the power of a few leakage states by source, and `make peer` installs CharLib 1.0.0 and PySpice from PyPI into a venv of its own under `build/peer`, runs CharLib on each cell and writes `reports/peer_charlib_tt.md`, which sets its tables beside ours or gives its error (it needs PyPI and is not part of `make check`). `python -m umsel.compare OLD NEW` gives the largest change of every table kind between two written libraries and fails when a grid differs or an entry moves by more than 0.05 ps. A characterisation prints a line as each table finishes. `UMSEL_JOBS` sets the number of ngspice processes (default: the cores the process may use). Results are cached under `build/cache`, keyed by each deck and every file it reaches, so a second `make lib` with nothing changed runs no simulation.

## Where the library's entries come from

| entry | source |
|---|---|
| delay, slew, constraint, capacitance and leakage values | our own ngspice runs on the kit's CDL netlists |
| `max_transition`, `max_capacitance` and the library defaults | the largest slew or load of each pin's own tables; the defaults are the smallest of those |
| `min_capacitance` | the smallest load of each output pin's own tables |
| the starting index of each table | the kit's table of the same cell, arc and kind at that corner (the header's template where the kit has no such table); refinement adds points to it |
| one `lu_table_template` for each table shape | written by the merge, so that ABC's reader takes every table |
| `area` | the kit's LEF |
| `cell_footprint`, `dont_touch`, `dont_use` | the kit's Liberty of the same corner, read for these attributes only |
| `function`, `ff`, `latch`, `test_cell`, `nextstate_type` | `cells/sg13g2.toml`, checked by the logic pass |
| `when` and `sdf_cond` of the scan-mode CLK arcs of sg13g2_sdfbbp_1 | the scan entry of `cells/sg13g2.toml`; their tables are our runs with SCE high |
| units, thresholds, `slew_derate_from_library` | the kit's Liberty header |

## Sign-off

The project needs the `signoff` command, which is installed on the development machines. `signoff run signoff/ci.toml` judges the CI sample and compares each sampled cell with its committed single-cell library, and `signoff run signoff/umsel.toml` judges the full committed library. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which lists every part of the specification that is not built or not met yet, with its reason. No release is cut while that list holds a row.

## Layout

| path | contents |
|---|---|
| `umsel/` | the package: workspace, netlist, kit, cells, decks, spice, cache, delay, constraint, crosscheck, capacitance, logic, leakage, grid, liberty, scan, validate, window, leakage_check, records, compare, mapping, pending, report, budget |
| `umsel/decks/`, `umsel/templates/` | ngspice deck and Liberty templates |
| `cells/sg13g2.toml` | the cell list |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `synth/` | the counter and its Yosys mapping script (`dfflibmap`, then `abc -liberty`) |
| `sta/` | the OpenSTA scripts and netlists that time a clock through the clock gate, time the mapped counter and the path benches (`fanout.v`, `chain.v`), write and read back the SDF of sg13g2_sdfbbp_1, and report the design-rule limits |
| `liberty/` | the committed merged library, its probes and pass-fail points, and the sample's single-cell libraries (generated by `make lib`) |
| `reports/` | the method report and sweep plot, the release report `tt.md` with its histograms, the record of the own checks and the kit leakage comparison (generated by `make lib`), the findings benches' results (`make findings`), the leakage split (`make leakage-split`) and the CharLib peer report (`make peer`) |
| `tests/` | pytest; `tests/cases/` our own inputs (the plain latch, clock-gate and findings testbenches among them), `tests/fixtures/` files from elsewhere (an excerpt of signoff's kit comparison), `tests/faults/` the planted faults of `signoff/umsel.toml` |
| `doc/` | `method.rst` and `design_review.rst` |
