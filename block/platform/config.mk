# cohard platform for OpenROAD-flow-scripts, over the kit's ihp-sg13g2 platform

export PROCESS = ihp-sg13g2

# Views
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(COHARD_ROOT)/build/lef/cohard.lef
export TYP_LIB_FILES = $(COHARD_ROOT)/lib/cohard_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(COHARD_ROOT)/lib/cohard_slow_1p08V_125C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export GDS_FILES = $(foreach cell,$(COHARD_CELLS),$(COHARD_ROOT)/build/gds/$(cell).gds)
export DONT_USE_CELLS =
export FILL_CELLS = cohard_fill_1

# The first release has no buffer and no tie cell, so the block comes as a
# mapped netlist and nothing is buffered, tied or resized. The flow's repair
# steps are skipped for that reason, and block/check.tcl timing fails the
# block on negative slack or any slew or capacitance violation instead.
export SYNTH_INSBUF = 0
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 1
export DONT_BUFFER_PORTS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export GPL_TIMING_DRIVEN = 0
export MATCH_CELL_FOOTPRINT = 1

# Floorplan
export PLACE_SITE = cohard_site
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export CORE_MARGIN ?= 2.0

# Place and route
export PLACE_DENSITY ?= 0.65
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl

# Kit files for the GDS and parasitics
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1

# Repair steps that need a buffer cell
export PRE_RESIZE_TCL = $(PLATFORM_DIR)/no_buffer.tcl
export PRE_CTS_TCL = $(PLATFORM_DIR)/no_buffer.tcl
