# The decoder block on the lr_sc row, for OpenROAD-flow-scripts
export DESIGN_NAME = decoder
export DESIGN_NICKNAME = decoder
export PLATFORM = lr_sc

BLOCK_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export PLATFORM_DIR = $(BLOCK_DIR)/platform/lr_sc

# The netlist is written by hand over our cells, so synthesis is skipped.
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/decoder.v
export SDC_FILE = $(BLOCK_DIR)/decoder.sdc

# 65 sites by 10 rows: taps at sites 0, 32 and 64 of every row
export DIE_AREA = 0 0 39.10 33.32
export CORE_AREA = 4.60 4.76 34.50 28.56

export OR_SEED = 1
export DETAILED_ROUTE_END_ITERATION = 20
