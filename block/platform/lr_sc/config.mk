# OpenROAD-flow-scripts platform of the lr_sc row: the kit's technology LEF, our cells and lr_site.
export PROCESS = 130

LR_ROOT := $(abspath $(PLATFORM_DIR)/../../..)

# Technology and cells
export TECH_LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
# The flow takes one file as SC_LEF, so the cells come in as ADDITIONAL_LEFS.
export SC_LEF = $(LR_ROOT)/build/lef/lr_site.lef
export ADDITIONAL_LEFS += $(sort $(wildcard $(LR_ROOT)/build/lef/lr_sc__*.lef))
export LIB_FILES = $(LR_ROOT)/lib/lr_sc__tt_025C_1v80.lib
export GDS_FILES = $(wildcard $(LR_ROOT)/build/gds/lr_sc__*.gds)

# Rows, taps and fill
export PLACE_SITE = lr_site
export TAP_CELL_NAME = lr_sc__tap_1
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export FILL_CELLS ?= lr_sc__fill_8 lr_sc__fill_4 lr_sc__fill_2 lr_sc__fill_1

# The library has no buffer and no tie cell yet, so nothing may be inserted.
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_LAST_GASP = 1
export SKIP_GATE_CLONING = 1
export MATCH_CELL_FOOTPRINT = 1
# Nothing is sized or inserted, so no cell is kept from the resizer.
export DONT_USE_CELLS =
export GPL_TIMING_DRIVEN = 0
export PRE_RESIZE_TCL = $(PLATFORM_DIR)/no_buffers.tcl
export PRE_CTS_TCL = $(PLATFORM_DIR)/no_clock.tcl

# Pins and supply grid
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export PLACE_DENSITY ?= 0.60

# Routing
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met4
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
export RCX_RULES = $(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules

# Stream-out through KLayout, with the layer map of the kit's layers
export KLAYOUT_TECH_FILE = $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt

export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1
