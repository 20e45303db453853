PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= $(shell nproc)
# the libraries: configs/NAME.toml, its CI sample configs/NAME_sample.toml and signoff/NAME.toml
# CI checks the first two on their samples in full, and the further corners on their inv_1 samples
MAIN_LIBRARIES := sg13g2_typ sky130hd_tt
CORNER_LIBRARIES := sg13g2_slow sg13g2_fast
LIBRARIES := $(MAIN_LIBRARIES) $(CORNER_LIBRARIES)
# the sg13g2 corner set, slowest first
CORNER_SET := configs/sg13g2_slow.toml configs/sg13g2_typ.toml configs/sg13g2_fast.toml
# the libraries whose configs hold [fanout_paths]: a path with fanout through every input of every cell
FANOUT_LIBRARIES := sg13g2_typ sg13g2_slow sg13g2_fast
POWER_CASES := tests/cases/power
# the library of the chain study
CONFIG := configs/sg13g2_typ.toml
toml_of = $(shell $(PYTHON) -c 'import tomllib; value = tomllib.load(open("$(1)", "rb"))["$(2)"]; print(" ".join(value) if isinstance(value, list) else value)')
cells_of = $(call toml_of,$(1),cells)
library_of = $(call toml_of,$(1),library)

.PHONY: setup extract characterize lib sample unit checks power corners study-ci study reports outside signoff test bench clean

$(BIN)/trawlib: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

setup: $(BIN)/trawlib

extract: $(addprefix extract-,$(LIBRARIES))
extract-%:
	signoff extract signoff/$*.toml $(sort $(call cells_of,configs/$*.toml))

characterize: $(addprefix characterize-,$(LIBRARIES))
characterize-%: setup extract-%
	$(BIN)/trawlib characterize configs/$*.toml -j $(JOBS)
	$(BIN)/trawlib build configs/$*_sample.toml

# the main job: each library, its sample built from the same raw measurements, and their committed copies
lib: $(addprefix lib-,$(LIBRARIES))
lib-%: characterize-%
	cp build/lib/$(call library_of,configs/$*.toml).lib build/lib/$(call library_of,configs/$*_sample.toml).lib lib/

# CI: each sample afresh, and its library assembled from it and the committed copy of the other cells
sample: $(addprefix sample-,$(LIBRARIES))
sample-%: setup extract-%
	$(BIN)/trawlib characterize configs/$*_sample.toml -j $(JOBS)
	mkdir -p build/assembly/$*
	$(BIN)/trawlib subset lib/$(call library_of,configs/$*.toml).lib \
	  $(addprefix --cell ,$(filter-out $(call cells_of,configs/$*_sample.toml),$(call cells_of,configs/$*.toml))) \
	  -o build/assembly/$*/rest.lib
	$(BIN)/trawlib merge build/assembly/$*/rest.lib build/lib/$(call library_of,configs/$*_sample.toml).lib \
	  -o build/lib/$(call library_of,configs/$*.toml).lib

unit: setup extract
	$(BIN)/python -m pytest -q

# the simulating checks run on the cells simulated in this build; the timed paths, the chains' and those with
# fanout at each corner, run on whole libraries
checks: $(addprefix checks-,$(MAIN_LIBRARIES)) $(addprefix corner-checks-,$(CORNER_LIBRARIES)) \
  $(addprefix fanout-paths-,$(FANOUT_LIBRARIES))
	$(BIN)/trawlib check paths $(CONFIG) -j $(JOBS) --report build/reports/sg13g2_typ/timed_paths.md
	$(MAKE) power
fanout-paths-%: setup
	$(BIN)/trawlib check paths configs/$*.toml --fanout -j $(JOBS) --report build/reports/$*/fanout_paths.md
checks-%: setup
	$(BIN)/trawlib check complete configs/$*.toml
	$(BIN)/trawlib check unseen configs/$*_sample.toml -j $(JOBS) --report build/reports/$*/unseen_energy.md
	$(BIN)/trawlib check second configs/$*_sample.toml
	$(BIN)/trawlib check leakage configs/$*_sample.toml -j $(JOBS) --report build/reports/$*/leakage.md
	$(BIN)/trawlib convergence configs/$*_sample.toml -j $(JOBS) --report build/reports/$*/convergence.md
	$(BIN)/trawlib check kit configs/$*.toml --report build/reports/$*/kit_power.md
	$(BIN)/trawlib check kit configs/$*_sample.toml --report build/reports/$*/kit_power_sample.md \
	  --leakage-report build/reports/$*/kit_leakage.md

corner-checks-%: setup
	$(BIN)/trawlib check complete configs/$*.toml
	$(BIN)/trawlib check unseen configs/$*_sample.toml -j $(JOBS) --report build/reports/$*/unseen_energy.md
	$(BIN)/trawlib check leakage configs/$*_sample.toml -j $(JOBS) --report build/reports/$*/leakage.md

# the check across corners, and OpenSTA on the small design at every corner with the activities of its vectors
corners: setup
	$(BIN)/trawlib check corners $(CORNER_SET) --report build/reports/corners.md
	mkdir -p build/power
	$(BIN)/trawlib vcd build/lib/$(call library_of,configs/sg13g2_typ.toml).lib $(POWER_CASES)/small_logic_mapped.v \
	  $(POWER_CASES)/small_logic.vec -o build/power/corners_small_logic.vcd
	$(BIN)/trawlib check sta-corners $(CORNER_SET) --netlist $(POWER_CASES)/small_logic_mapped.v \
	  --vcd build/power/corners_small_logic.vcd --report build/reports/sta_corners.md

# the own power sum against OpenSTA, on designs mapped to each seven-cell library
# library:design:vectors
POWER_DESIGNS := $(call library_of,configs/sg13g2_typ.toml):small_logic_mapped:small_logic \
  $(call library_of,configs/sg13g2_typ.toml):every_cell:every_cell \
  $(call library_of,configs/sky130hd_tt.toml):sky130_every_cell:sky130_every_cell
power: setup
	mkdir -p build/power
	status=0; for triple in $(POWER_DESIGNS); do \
	  library=build/lib/$${triple%%:*}.lib; rest=$${triple#*:}; design=$${rest%%:*}; vectors=$${rest#*:}; \
	  $(BIN)/trawlib vcd $$library $(POWER_CASES)/$$design.v $(POWER_CASES)/$$vectors.vec -o build/power/$$design.vcd \
	  && $(BIN)/trawlib check power $$library $(POWER_CASES)/$$design.v build/power/$$design.vcd \
	    --report build/reports/power_$$design.md \
	  || status=1; \
	done; exit $$status

# the chain study: its CI size in make test, the whole list for the committed report
# the ranking's shift experiment is judged by tests/test_ranking.py, so make test runs this before pytest
study-ci: setup
	$(BIN)/trawlib study simulate $(CONFIG) --ci -j $(JOBS)
	$(BIN)/trawlib study report $(CONFIG) --ci --report build/reports/sg13g2_typ/chains.md
	$(BIN)/trawlib study rank $(CONFIG) --ci --report build/reports/sg13g2_typ/ranking.md

study: setup
	$(BIN)/trawlib study simulate $(CONFIG) -j $(JOBS)
	$(BIN)/trawlib study report $(CONFIG) --report reports/sg13g2_typ/chains.md
	$(BIN)/trawlib study rank $(CONFIG) --report reports/sg13g2_typ/ranking.md

# committed reports, after make lib
reports: $(addprefix reports-,$(LIBRARIES))
reports-%: setup
	$(BIN)/trawlib check unseen configs/$*.toml -j $(JOBS) --report reports/$*/unseen_energy.md
	$(BIN)/trawlib convergence configs/$*.toml -j $(JOBS) --report reports/$*/convergence.md
	$(BIN)/trawlib check kit configs/$*.toml --report reports/$*/kit_power.md --leakage-report reports/$*/kit_leakage.md
	$(if $(filter $*,$(FANOUT_LIBRARIES)),$(BIN)/trawlib check paths configs/$*.toml --fanout -j $(JOBS) \
	  --report reports/$*/fanout_paths.md)

# every Liberty file of the other kits and flows on this machine, where make unit reads only the fixed list of the config
outside: setup
	$(BIN)/trawlib check outside configs/outside_liberty.toml -j $(JOBS) --report build/reports/outside_liberty.md

signoff: $(addprefix signoff-,$(LIBRARIES))
signoff-%:
	signoff run signoff/$*.toml

bench: setup extract
	$(BIN)/python bench/parse.py --report reports/bench_parse.md
	$(BIN)/python bench/characterize.py --config configs/sg13g2_typ.toml --jobs 8 2 --report reports/bench.md
	$(BIN)/python bench/characterize.py --config configs/sky130hd_tt.toml --jobs 8 --report reports/bench.md
	$(BIN)/python bench/characterize.py --config configs/sg13g2_slow.toml --jobs 8 --report reports/bench.md
	$(BIN)/python bench/characterize.py --config configs/sg13g2_fast.toml --jobs 8 --report reports/bench.md

test: sample study-ci unit checks corners signoff

clean:
	rm -rf build
