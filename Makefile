# umsel: characterise SG13G2 cells with ngspice and write Liberty per corner
SHELL := /bin/bash

PYTHON ?= python3
CORNER ?= tt
export PDK := ihp-sg13g2

# every cell of the list, and the sample that CI characterises afresh
CELLS := $(shell $(PYTHON) -c "import tomllib; print(' '.join(tomllib.load(open('cells/sg13g2.toml', 'rb'))['cell']))")
CI_CELLS := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_dfrbp_1

LIB := build/$(CORNER)/umsel_$(CORNER).lib
STAMP := build/.installed

.PHONY: lib ci merge report check test validate mapping pending signoff install clean

lib: $(STAMP)
	$(PYTHON) -m umsel characterise --corner $(CORNER) --generator "make lib" $(CELLS)
	$(MAKE) merge MERGE_CELLS="$(CELLS)"
	cp $(LIB) liberty/umsel_$(CORNER).lib
	$(MAKE) report REPORTS=reports

# CI runs Nelder-Mead on one setup and one hold table; make lib on all of them
ci: $(STAMP)
	$(PYTHON) -m umsel characterise --corner $(CORNER) --crosscheck one --generator "make ci" $(CI_CELLS)
	$(MAKE) merge MERGE_CELLS="$(CI_CELLS)"
	$(MAKE) report REPORTS=build/$(CORNER)/report

# the study's sweep of sg13g2_dfrbp_1 D and the method report
REPORTS ?= reports
report:
	$(PYTHON) -m umsel sweep --corner $(CORNER) sg13g2_dfrbp_1 D
	$(PYTHON) -m umsel.report --corner $(CORNER) --build build --out $(REPORTS)

merge:
	$(PYTHON) -m umsel.liberty merge --header build/$(CORNER)/header.lib --out $(LIB) \
		$(foreach cell,$(MERGE_CELLS),build/$(CORNER)/cells/$(cell).lib)

check: $(STAMP)
	$(PYTHON) -m umsel.pending signoff/pending
	$(PYTHON) -m pytest -q
	$(MAKE) ci
	$(MAKE) validate VALIDATE_CELLS="$(CI_CELLS)"
	$(MAKE) mapping
	$(MAKE) signoff CONFIG=signoff/ci.toml

test: $(STAMP)
	$(PYTHON) -m pytest -q

validate:
	$(PYTHON) -m umsel validate --corner $(CORNER) --report build/$(CORNER)/unseen.md $(LIB) $(VALIDATE_CELLS)

mapping:
	$(PYTHON) -m umsel.mapping $(LIB) build/$(CORNER)/synth

pending:
	$(PYTHON) -m umsel.pending signoff/pending

# the last line of signoff decides; only SIGNOFF PASS is signed off, SIGNOFF OPEN lists pending rows
signoff:
	signoff run $(CONFIG) | tee build/signoff.txt; test $${PIPESTATUS[0]} -eq 0

install: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet -e ".[test]"
	mkdir -p build && touch $@

clean:
	rm -rf build
