# ORFS configuration of the routed block (make block)

BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(BLOCK_DIR)))

export DESIGN_NAME = dls_block
export DESIGN_NICKNAME = dls_block
export PLATFORM = sky130hd

# The netlist goes to the floorplan as written, since yosys has no DLS logic to map.
export VERILOG_FILES = $(BLOCK_DIR)/dls_block.v
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/dls_block.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# our cells
export ADDITIONAL_LEFS = $(sort $(wildcard $(PROJECT_DIR)/lef/*.lef))
export ADDITIONAL_GDS = $(sort $(wildcard $(PROJECT_DIR)/build/gds/*.gds))
export ADDITIONAL_LIBS = $(PROJECT_DIR)/lib/dls_tt_025C_0v40.lib
export DONT_USE_CELLS = dls_*

# floorplan
export CORE_UTILIZATION = 72
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.90

# Our Liberty is at 0.4 V and the kit's at 1.8 V, and DLS slews run to seconds. Every step
# that would remove, buffer or resize on DLS nets is off, and the hook below puts
# dont_touch on the DLS cells and the nets they drive.
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/pre_floorplan.tcl
