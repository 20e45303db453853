PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
BIN := $(VENV)/bin
CONFIG := configs/sg13g2_typ.toml
SAMPLE := configs/sg13g2_typ_sample.toml
SIGNOFF := signoff/sg13g2_typ.toml
LIBRARY := trawlib_sg13g2_typ_1p20V_25C
SAMPLE_LIBRARY := trawlib_sg13g2_typ_sample_1p20V_25C
JOBS ?= $(shell nproc)
cells_of = $(shell $(PYTHON) -c 'import tomllib; print(" ".join(tomllib.load(open("$(1)", "rb"))["cells"]))')
CELLS = $(call cells_of,$(CONFIG))
SAMPLE_CELLS = $(call cells_of,$(SAMPLE))
REST = $(filter-out $(SAMPLE_CELLS),$(CELLS))

.PHONY: setup extract characterize lib sample unit checks power study-ci study reports outside signoff test bench clean

$(BIN)/trawlib: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

setup: $(BIN)/trawlib

extract:
	signoff extract $(SIGNOFF) $(sort $(CELLS))

characterize: setup extract
	$(BIN)/trawlib characterize $(CONFIG) -j $(JOBS)
	$(BIN)/trawlib build $(SAMPLE)

# the main job: the library, the sample built from the same raw measurements, and their committed copies
lib: characterize
	cp build/lib/$(LIBRARY).lib build/lib/$(SAMPLE_LIBRARY).lib lib/

# CI: the sample afresh, and the library assembled from it and the committed copy of the other cells
sample: setup extract
	$(BIN)/trawlib characterize $(SAMPLE) -j $(JOBS)
	mkdir -p build/assembly
	$(BIN)/trawlib subset lib/$(LIBRARY).lib $(addprefix --cell ,$(REST)) -o build/assembly/rest.lib
	$(BIN)/trawlib merge build/assembly/rest.lib build/lib/$(SAMPLE_LIBRARY).lib -o build/lib/$(LIBRARY).lib

unit: setup extract
	$(BIN)/python -m pytest -q

# the simulating checks run on the cells simulated in this build
checks: setup
	$(BIN)/trawlib check complete $(CONFIG)
	$(BIN)/trawlib check unseen $(SAMPLE) -j $(JOBS) --report build/reports/unseen_energy.md
	$(BIN)/trawlib check second $(SAMPLE)
	$(BIN)/trawlib check leakage $(SAMPLE) -j $(JOBS) --report build/reports/leakage.md
	$(BIN)/trawlib convergence $(SAMPLE) -j $(JOBS) --report build/reports/convergence.md
	$(BIN)/trawlib check kit $(CONFIG) --report build/reports/kit_power.md
	$(BIN)/trawlib check kit $(SAMPLE) --report build/reports/kit_power_sample.md --leakage-report build/reports/kit_leakage.md
	$(BIN)/trawlib check paths $(CONFIG) -j $(JOBS) --report build/reports/timed_paths.md
	$(MAKE) power

# the own power sum against OpenSTA on both designs, from the seven-cell library
POWER_CASES := tests/cases/power
POWER_DESIGNS := small_logic_mapped:small_logic every_cell:every_cell
power: setup
	mkdir -p build/power
	status=0; for pair in $(POWER_DESIGNS); do \
	  design=$${pair%%:*}; vectors=$${pair##*:}; \
	  $(BIN)/trawlib vcd build/lib/$(LIBRARY).lib $(POWER_CASES)/$$design.v $(POWER_CASES)/$$vectors.vec \
	    -o build/power/$$design.vcd \
	  && $(BIN)/trawlib check power build/lib/$(LIBRARY).lib $(POWER_CASES)/$$design.v build/power/$$design.vcd \
	    --report build/reports/power_$$design.md \
	  || status=1; \
	done; exit $$status

# the chain study: its CI size in make test, the whole list for the committed report
# the ranking's shift experiment is judged by tests/test_ranking.py, so make test runs this before pytest
study-ci: setup
	$(BIN)/trawlib study simulate $(CONFIG) --ci -j $(JOBS)
	$(BIN)/trawlib study report $(CONFIG) --ci --report build/reports/chains.md
	$(BIN)/trawlib study rank $(CONFIG) --ci --report build/reports/ranking.md

study: setup
	$(BIN)/trawlib study simulate $(CONFIG) -j $(JOBS)
	$(BIN)/trawlib study report $(CONFIG) --report reports/sg13g2_typ/chains.md
	$(BIN)/trawlib study rank $(CONFIG) --report reports/sg13g2_typ/ranking.md

# committed reports, after make lib
reports: setup
	$(BIN)/trawlib check unseen $(CONFIG) -j $(JOBS) --report reports/sg13g2_typ/unseen_energy.md
	$(BIN)/trawlib convergence $(CONFIG) -j $(JOBS) --report reports/sg13g2_typ/convergence.md
	$(BIN)/trawlib check kit $(CONFIG) --report reports/sg13g2_typ/kit_power.md --leakage-report reports/sg13g2_typ/kit_leakage.md

# every Liberty file of the other kits and flows on this machine, where make unit reads only the fixed list of the config
outside: setup
	$(BIN)/trawlib check outside configs/outside_liberty.toml -j $(JOBS) --report build/reports/outside_liberty.md

signoff:
	signoff run $(SIGNOFF)

bench: setup extract
	$(BIN)/python bench/parse.py --report reports/bench_parse.md
	$(BIN)/python bench/characterize.py --jobs 8 2 --report reports/bench.md

test: sample study-ci unit checks signoff

clean:
	rm -rf build
