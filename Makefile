# umsel: characterise SG13G2 cells with ngspice and write Liberty per corner
SHELL := /bin/bash

PYTHON ?= python3
CORNER ?= tt
export PDK := ihp-sg13g2

# every cell of the list, and the sample that CI characterises afresh
CELLS := $(shell $(PYTHON) -c "import tomllib; print(' '.join(tomllib.load(open('cells/sg13g2.toml', 'rb'))['cell']))")
CI_CELLS := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_buf_1 sg13g2_dfrbpq_1
# the side states of one written table, which tests/test_fold.py folds again
FOLD_CASE := sg13g2_sdfbbp_1.SCE.setup_rising.rise_constraint

BUILT := build/$(CORNER)
LIB := $(BUILT)/umsel_$(CORNER).lib
COMMITTED := liberty/umsel_$(CORNER).lib
PROBES = $(patsubst %.lib,%.probes.json,$(1))
STAMP := build/.installed

.PHONY: lib ci merge singles report method-report release check test validate window records records-check mapping sta-gate sdf pending signoff latch-point latch-plain latch-check fold-check paths leakage-check leakage-kit leakage-inv leakage-inv-check install clean

# unseeded: the kit's grids, refined; the committed library, its probes and the sample's single-cell files
lib: $(STAMP)
	$(PYTHON) -m umsel characterise --corner $(CORNER) --generator "make lib" $(CELLS)
	$(MAKE) merge MERGE_CELLS="$(CELLS)" GENERATOR="make lib"
	$(MAKE) singles GENERATOR="make lib"
	cp $(LIB) $(COMMITTED)
	cp $(call PROBES,$(LIB)) $(call PROBES,$(COMMITTED))
	mkdir -p liberty/$(CORNER)
	cp $(foreach cell,$(CI_CELLS),$(BUILT)/single/$(cell).lib) liberty/$(CORNER)/
	mkdir -p tests/cases/fold
	cp $(BUILT)/fold/$(FOLD_CASE).json tests/cases/fold/
	$(MAKE) method-report REPORTS=reports
	$(MAKE) leakage-kit JUDGED=$(COMMITTED) REPORTS=reports
	$(MAKE) records
	$(MAKE) paths
	cp $(BUILT)/paths.md reports/paths_$(CORNER).md
	$(MAKE) signoff CONFIG=signoff/umsel.toml
	$(MAKE) release REPORTS=reports

# seeded from the committed library: its grids, its values and pass-fail points as first guesses, its
# probes as checks; Nelder-Mead and the convergence reruns at the slowest corner of one setup and one
# hold table, where make lib runs them at every corner
ci: $(STAMP)
	$(PYTHON) -m umsel characterise --corner $(CORNER) --crosscheck one --from $(COMMITTED) \
		--generator "make ci" $(CI_CELLS)
	$(MAKE) merge MERGE_CELLS="$(CI_CELLS)" GENERATOR="make ci"
	$(MAKE) singles GENERATOR="make ci"
	$(MAKE) method-report REPORTS=$(BUILT)/report SWEEP_CELL=sg13g2_dfrbpq_1

# the study's sweep of a flip-flop's D and the method report
REPORTS ?= reports
SWEEP_CELL ?= sg13g2_dfrbp_1
method-report:
	$(PYTHON) -m umsel sweep --corner $(CORNER) $(SWEEP_CELL) D
	$(PYTHON) -m umsel.report --corner $(CORNER) --build build --out $(REPORTS) --sweep $(SWEEP_CELL)_D

# the release report of the committed library, from the signoff run on it, which must have judged
# this very file and cell list
release:
	$(PYTHON) -m umsel.release --corner $(CORNER) --config signoff/umsel.toml \
		--signoff build/signoff/umsel/report.json --reference build/signoff/umsel/models/reference.$(CORNER).csv \
		--out $(REPORTS)

report: method-report release

GENERATOR ?= make lib
merge:
	$(PYTHON) -m umsel.liberty merge --header $(BUILT)/header.lib --out $(LIB) \
		$(foreach cell,$(MERGE_CELLS),$(BUILT)/cells/$(cell).lib)
	$(PYTHON) -m umsel probes --generator "$(GENERATOR)" --out $(call PROBES,$(LIB)) \
		$(foreach cell,$(MERGE_CELLS),$(BUILT)/probes/$(cell).json)

# one library a sampled cell, which [[rebuilt]] compares with its committed twin
singles:
	mkdir -p $(BUILT)/single
	$(foreach cell,$(CI_CELLS),$(PYTHON) -m umsel.liberty merge --header $(BUILT)/header.lib \
		--out $(BUILT)/single/$(cell).lib $(BUILT)/cells/$(cell).lib &&) true

# each part of the check prints its wall time, which the CI budget of doc/method.rst is kept in
define timed
	@started=$$(date +%s); echo "== part $(1)"; $(2); status=$$?; \
	echo "== part $(1) took $$(( $$(date +%s) - started )) s"; exit $$status
endef

check: $(STAMP)
	$(PYTHON) -m umsel.pending signoff/pending
	# pytest runs beside the sample's characterisation, which leaves cores idle between its phases
	$(call timed,test and ci,$(MAKE) -j2 --output-sync=target test ci)
	$(call timed,window,$(MAKE) window JUDGED=$(COMMITTED))
	$(call timed,records-check,$(MAKE) records-check)
	$(call timed,validate,$(MAKE) validate JUDGED=$(LIB) VALIDATE_CELLS="$(CI_CELLS)")
	$(call timed,leakage-check,$(MAKE) leakage-check JUDGED=$(LIB) LEAKAGE_CELLS="$(CI_CELLS)")
	$(call timed,leakage-kit,$(MAKE) leakage-kit JUDGED=$(COMMITTED) REPORTS=$(BUILT)/report)
	$(call timed,mapping,$(MAKE) mapping)
	$(call timed,paths,$(MAKE) paths JUDGED=$(COMMITTED))
	$(call timed,sta-gate,$(MAKE) sta-gate JUDGED=$(COMMITTED))
	$(call timed,sdf,$(MAKE) sdf JUDGED=$(COMMITTED))
	$(call timed,signoff ci,$(MAKE) signoff CONFIG=signoff/ci.toml)
	$(call timed,signoff umsel,$(MAKE) signoff CONFIG=signoff/umsel.toml)
	$(call timed,release report,$(MAKE) release REPORTS=$(BUILT)/report)

test: $(STAMP)
	$(PYTHON) -m pytest -q

# own checks take the library they judge
JUDGED ?= $(COMMITTED)
validate: window
	$(PYTHON) -m umsel validate --corner $(CORNER) --report $(BUILT)/unseen.md $(JUDGED) $(VALIDATE_CELLS)

window:
	mkdir -p $(BUILT)
	$(PYTHON) -m umsel.window $(JUDGED) $(BUILT)/window.md

# the unseen constraint points and leakage states of the committed library, run once by make lib
# into reports/checks_$(CORNER).json, and that record checked against the library, code and kit
records: $(STAMP)
	$(PYTHON) -m umsel.records make --corner $(CORNER) $(COMMITTED)

records-check: $(STAMP)
	$(PYTHON) -m umsel.records verify --corner $(CORNER) $(COMMITTED)

# ABC's own reader on every written library, then the counter mapped with abc -liberty and timed in
# OpenSTA on the library that CI has just written and on the committed one, each in its own folder;
# both run, and either failing fails the target
ABC_LIBS ?= $(COMMITTED) $(LIB) $(foreach cell,$(CI_CELLS),liberty/$(CORNER)/$(cell).lib $(BUILT)/single/$(cell).lib)
mapping:
	$(PYTHON) -m umsel.mapping read-lib $(ABC_LIBS)
	$(PYTHON) -m umsel.mapping $(LIB) $(BUILT)/synth/sample; sample=$$?; \
	$(PYTHON) -m umsel.mapping $(COMMITTED) $(BUILT)/synth/committed; committed=$$?; \
	test $$sample -eq 0 -a $$committed -eq 0

# a clock through sg13g2_slgcp_1 to a register in OpenSTA; the script's last line decides
sta-gate:
	mkdir -p $(BUILT)
	UMSEL_LIBERTY=$(JUDGED) sta -no_init -no_splash -exit sta/clock_gate.tcl | tee $(BUILT)/sta_gate.txt; test $${PIPESTATUS[0]} -eq 0

# one sg13g2_sdfbbp_1 in OpenSTA: its SDF written and read back, the scan mode's clock-to-output
# delays under their COND; the script's last line decides
sdf:
	mkdir -p $(BUILT)
	UMSEL_LIBERTY=$(JUDGED) UMSEL_SDF=$(BUILT)/scan_flop.sdf sta -no_init -no_splash -exit sta/sdf_round_trip.tcl | tee $(BUILT)/sdf.txt; test $${PIPESTATUS[0]} -eq 0

# every path into a register of the counter, mapped on the judged library, and of the clock-gate,
# fan-out and chain netlists in OpenSTA against ngspice runs of the same paths; build/tt/paths.md lists them
paths:
	$(PYTHON) -m umsel.mapping $(JUDGED) $(BUILT)/synth/paths
	$(PYTHON) -m umsel.paths --liberty $(JUDGED) --out $(BUILT)/paths --corner $(CORNER) \
		--design $(BUILT)/synth/paths/counter_mapped.v counter --design sta/clock_gate.v clock_gate \
		--design sta/fanout.v fanout --design sta/chain.v chain

pending:
	$(PYTHON) -m umsel.pending signoff/pending

# the counter mapped onto $(JUDGED) and simulated whole in ngspice: the Q_0 to D_3 arrival and the
# shortest period that counts, against OpenSTA's; not part of check
.PHONY: counter-sim
COUNTER_SYNTH := $(BUILT)/synth/judged
counter-sim:
	$(PYTHON) -m umsel.mapping $(JUDGED) $(COUNTER_SYNTH)
	$(PYTHON) -m umsel.counter_sim --corner $(CORNER) --liberty $(JUDGED) \
		--netlist $(COUNTER_SYNTH)/counter_mapped.v --out $(BUILT)/counter_sim.json

# every written leakage state run again from its when, and our states against the kit's
LEAKAGE_CELLS ?= $(CELLS)
leakage-check:
	$(PYTHON) -m umsel leakage-check --corner $(CORNER) --report $(BUILT)/leakage_unseen.md $(JUDGED) $(LEAKAGE_CELLS)

leakage-kit:
	$(PYTHON) -m umsel leakage-kit --corner $(CORNER) --out $(REPORTS) $(JUDGED) $(LEAKAGE_CELLS)

# each source's share of a few states of the committed library, beside the kit's figure and the
# same states with the kit's 1 pS shunts; not part of check
.PHONY: leakage-split
leakage-split:
	$(PYTHON) -m umsel.leakage_split --corner $(CORNER) --library $(COMMITTED) --generator "make leakage-split" \
		--out reports/leakage_split_$(CORNER).json

# sg13g2_inv_1 characterised alone into a library of its own, which the swapped-leakage fault's check reads
INV_LIB := $(BUILT)/inv/umsel_$(CORNER).lib
leakage-inv:
	$(PYTHON) -m umsel characterise --corner $(CORNER) --generator "make leakage-inv" sg13g2_inv_1
	$(PYTHON) -m umsel.liberty merge --header $(BUILT)/header.lib --out $(INV_LIB) $(BUILT)/cells/sg13g2_inv_1.lib

# both, for a copy whose build may not have run
leakage-inv-check: leakage-inv
	$(MAKE) leakage-check JUDGED=$(INV_LIB) LEAKAGE_CELLS=sg13g2_inv_1

# the latch setup at the grid point of the plain GATE-falling testbench, and that testbench on it
LATCH_POINT ?= $(BUILT)/point/sg13g2_dlhq_1_setup.json
latch-point:
	$(PYTHON) -m umsel point --corner $(CORNER) --kind setup --out $(LATCH_POINT) sg13g2_dlhq_1 D 0.0186 0.0186

latch-plain:
	UMSEL_LATCH_POINT=$(LATCH_POINT) $(PYTHON) -m pytest -q -p no:cacheprovider tests/test_latch_plain.py

# the committed side states folded again against the committed library
fold-check:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_fold.py

# both, for a copy whose build may not have run
latch-check: latch-point
	$(MAKE) latch-plain

# the plain benches of the five constraint entries where signoff found the kit most optimistic,
# each run settled, at the kit's value and at ours
.PHONY: findings
findings:
	$(PYTHON) tests/findings_plain.py --out reports/findings_tt.json

# the last line of signoff decides; only SIGNOFF PASS is signed off, SIGNOFF OPEN lists pending rows
signoff:
	mkdir -p build
	signoff run $(CONFIG) | tee build/signoff_$(notdir $(basename $(CONFIG))).txt; test $${PIPESTATUS[0]} -eq 0

# CharLib 1.0.0 from PyPI beside the committed library, one run a cell, as a report outside check
.PHONY: peer
peer:
	$(PYTHON) -m umsel.peer

install: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet -e ".[test]"
	mkdir -p build && touch $@

clean:
	rm -rf build
