# adder4 in cohard cells

export DESIGN_NAME = adder4
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(COHARD_ROOT)/build/block/platform
export COHARD_CELLS = cohard_inv_1 cohard_xor2_1 cohard_ao21_1 cohard_fa_1 cohard_tap_1 cohard_fill_1

# Netlist checked and written by Yosys before the flow
export SYNTH_NETLIST_FILES = $(COHARD_ROOT)/build/block/adder4.v
export SDC_FILE = $(COHARD_ROOT)/block/adder4/adder4.sdc

# Four rows of 52.8 um
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 0.5
export PLACE_DENSITY = 0.60
export OR_SEED = 1
