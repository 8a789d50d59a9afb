export DESIGN_NAME = tiny
export DESIGN_NICKNAME = tiny
export PLATFORM = culvert
export PLATFORM_DIR = $(abspath $(dir $(DESIGN_CONFIG))/../../flow/platform)

# The netlist is structural, so yosys does not map it.
export SYNTH_NETLIST_FILES = $(dir $(DESIGN_CONFIG))tiny.v
export VERILOG_FILES = $(dir $(DESIGN_CONFIG))tiny.v
export SDC_FILE = $(dir $(DESIGN_CONFIG))tiny.sdc
export PRE_FLOORPLAN_TCL = $(dir $(DESIGN_CONFIG))keep.tcl

# FLOORPLAN
# The core starts on a whole site in x and a whole row in y, so the tracks
# made from the die origin meet the pin columns and the Metal1 grid of the cells.
# Six rows of 70 sites hold the 26 cells and the taps at about 70 %.
export DIE_AREA = 0 0 47.04 40.32
export CORE_AREA = 6.72 5.04 40.32 35.28
export PLACE_DENSITY = 0.85

export IR_DROP_LAYER = Metal1
export OR_SEED = 1
