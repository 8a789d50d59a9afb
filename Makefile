# The cell list lives in the signoff configuration only.
CONFIG := signoff/culvert.toml
CELLS := $(shell sed -n 's/^cells *= *\[\(.*\)\]/\1/p' $(CONFIG) | tr -d '",')
BUILD := build
CMAKE_DIR ?= $(BUILD)/cmake
CULVERT := $(CMAKE_DIR)/culvert
PYTHON_BASE ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
JOBS ?= $(shell nproc)

ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),library)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
ifeq ($(strip $(CELLS)),)
$(error no cells list in $(CONFIG))
endif
endif

.PHONY: library tools cells extract liberty verilog figures datasheets views test unit glue block signoff check side-states clean

library: tools cells extract liberty verilog datasheets

# A copy of the project builds in a CMAKE_DIR of its own, because CMake refuses a cache made for another source folder.
tools:
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(CMAKE_DIR) -j $(JOBS)

# CELLS
cells: tools
	$(CULVERT) cell $(CELLS) --out $(BUILD)
	$(CULVERT) site --out $(BUILD)

# VIEWS
# Characterisation simulates the netlists that signoff extracts, as signoff's own checks do.
extract: cells
	signoff extract $(CONFIG)

liberty: extract
	$(CULVERT) characterize $(CONFIG) -j $(JOBS) --out $(BUILD)

verilog: liberty
	$(CULVERT) verilog $(CONFIG) --out $(BUILD)

# The datasheets show the figures of every specification row that holds a cell.
FIGURE_BENCHES := highz einvn8_highz drivers muxes mux_leakage passmux tap_leakage fill_1_leakage fill_4_leakage
FIGURE_FILES := $(foreach bench,$(FIGURE_BENCHES),$(BUILD)/signoff/culvert.sim.$(bench)/spec/values.csv)

figures: cells
	$(foreach bench,$(FIGURE_BENCHES),signoff sim $(CONFIG) $(bench) &&) true

datasheets: liberty figures
	$(CULVERT) datasheet $(CONFIG) --out $(BUILD) $(addprefix --figures ,$(FIGURE_FILES))

# The committed views are copied from build/ here only; CI never runs this target.
views: library
	mkdir -p lef lib verilog doc/datasheets
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/verilog/*.v verilog/
	cp $(BUILD)/datasheets/*.rst $(BUILD)/svg/*.svg doc/datasheets/

# BLOCKS
# ORFS runs from its own Makefile with our platform folder, one stage at a time
# so that each stage announces itself, and writes into build/block/NAME.
# The stages after synthesis use ORFS's do- targets, because with a structural
# netlist ORFS finds its synthesis out of date at every call and would run the
# whole flow again for each stage.
BLOCK := tiny
BLOCK_DIR := $(BUILD)/block/$(BLOCK)
BLOCK_STAGES := synth do-floorplan do-place do-cts do-route do-finish do-gds
ORFS = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/blocks/$(BLOCK)/config.mk \
	WORK_HOME=$(CURDIR)/$(BLOCK_DIR) RESULTS_DIR=$(CURDIR)/$(BLOCK_DIR) \
	LOG_DIR=$(CURDIR)/$(BLOCK_DIR)/logs REPORTS_DIR=$(CURDIR)/$(BLOCK_DIR)/reports \
	OBJECTS_DIR=$(CURDIR)/$(BLOCK_DIR)/objects NUM_CORES=$(JOBS) \
	PYTHON_EXE=$(PYTHON_BASE)

block: cells
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts"; exit 1; }
	@$(foreach stage,$(BLOCK_STAGES),echo "== $(BLOCK): $(stage:do-%=%) ==" && $(ORFS) $(stage) &&) true
	@echo "== $(BLOCK): pin access =="
	@$(PYTHON_BASE) flow/pin_access.py $(BLOCK_DIR)/logs/5_2_route.log > $(BLOCK_DIR)/reports/pin_access.txt; \
	status=$$?; cat $(BLOCK_DIR)/reports/pin_access.txt; exit $$status

# TESTS
unit: tools
	cd $(CMAKE_DIR) && ctest --output-on-failure -j $(JOBS)

# The venv sees the klayout module of the base Python and adds pytest.
$(PYTHON):
	$(PYTHON_BASE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -c 'import klayout.db' 2>/dev/null || $(PYTHON) -m pip install -q --no-cache-dir klayout
	$(PYTHON) -m pip install -q --no-cache-dir pytest

glue: library block $(PYTHON)
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/glue

test: unit glue

# SIGN-OFF
# The enable cut faults run their damage script in the venv.
signoff: library block $(PYTHON)
	@echo "Open items of signoff/pending:"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	signoff run $(CONFIG)

check: test signoff

# STUDY RUNS
side-states: cells
	signoff extract $(CONFIG) culvert_mux2_1
	mkdir -p $(BUILD)/benches
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/benches/
	cd $(BUILD)/benches && PDK=ihp-sg13g2 ngspice -b ../../benches/mux2_1_side_states.sp

clean:
	rm -rf $(BUILD)
