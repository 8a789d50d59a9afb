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

.PHONY: library tools cells extract liberty verilog figures datasheets views test unit glue signoff check side-states clean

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
FIGURE_BENCHES := highz drivers tap_leakage fill_1_leakage fill_4_leakage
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

# TESTS
unit: tools
	cd $(CMAKE_DIR) && ctest --output-on-failure -j $(JOBS)

# The venv sees the klayout module of the base Python and adds pytest.
$(PYTHON):
	$(PYTHON_BASE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -c 'import klayout.db' 2>/dev/null || $(PYTHON) -m pip install -q --no-cache-dir klayout
	$(PYTHON) -m pip install -q --no-cache-dir pytest

glue: library $(PYTHON)
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/glue

test: unit glue

# SIGN-OFF
# The enable cut faults run their damage script in the venv.
signoff: library $(PYTHON)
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
