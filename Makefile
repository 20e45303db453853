PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
BIN := $(VENV)/bin
CONFIG := configs/sg13g2_typ.toml
SIGNOFF := signoff/sg13g2_typ.toml
LIBRARY := trawlib_sg13g2_typ_1p20V_25C
JOBS ?= $(shell nproc)
CELLS = $(shell $(PYTHON) -c 'import tomllib; print(" ".join(tomllib.load(open("$(CONFIG)", "rb"))["cells"]))')
# the tests and the benchmark also run cells that the config does not list yet
SEVEN := sg13g2_inv_1 sg13g2_nand3_1 sg13g2_buf_8 sg13g2_mux2_1 sg13g2_xnor2_1 sg13g2_nor2b_2 sg13g2_a221oi_1

.PHONY: setup extract characterize lib unit checks convergence signoff test bench clean

$(BIN)/trawlib: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

setup: $(BIN)/trawlib

extract:
	signoff extract $(SIGNOFF) $(sort $(CELLS) $(SEVEN))

characterize: setup extract
	$(BIN)/trawlib characterize $(CONFIG) -j $(JOBS)

# the main job: the library and its committed copy
lib: characterize
	cp build/lib/$(LIBRARY).lib lib/$(LIBRARY).lib

unit: setup extract
	$(BIN)/python -m pytest -q

checks: setup
	$(BIN)/trawlib check complete $(CONFIG)
	$(BIN)/trawlib check unseen $(CONFIG) -j $(JOBS) --report build/reports/unseen_energy.md
	$(BIN)/trawlib check second $(CONFIG)
	$(BIN)/trawlib convergence $(CONFIG) -j $(JOBS) --report build/reports/convergence.md

# committed reports
reports: setup
	$(BIN)/trawlib check unseen $(CONFIG) -j $(JOBS) --report reports/sg13g2_typ/unseen_energy.md
	$(BIN)/trawlib convergence $(CONFIG) -j $(JOBS) --report reports/sg13g2_typ/convergence.md

signoff:
	signoff run $(SIGNOFF)

bench: setup extract
	$(BIN)/python bench/parse.py --report reports/bench_parse.md
	$(BIN)/python bench/characterize.py --jobs 8 2 --report reports/bench.md

test: characterize unit checks signoff

clean:
	rm -rf build
