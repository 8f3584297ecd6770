# Behavioural adder4 on the kit's own platform

export DESIGN_NAME = adder4
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(COHARD_ROOT)/block/adder4/adder4_behavioural.v
export SDC_FILE = $(COHARD_ROOT)/block/adder4/adder4.sdc

export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 0.5
export PLACE_DENSITY = 0.60
export OR_SEED = 1

# No port buffers, as in the cohard block
export DONT_BUFFER_PORTS = 1
export PDN_TCL = $(COHARD_ROOT)/block/adder4/kit_pdn.tcl
