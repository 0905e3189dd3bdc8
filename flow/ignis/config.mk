# ORFS platform of the ignis-slice library. Run `make platform` in the project first: the technology
# LEF, the merged cell LEF, the KLayout technology and ignis.tcl are built into IGNIS_PLATFORM_BUILD.
export PROCESS = 130

export IGNIS_ROOT ?= $(abspath $(PLATFORM_DIR)/../..)
export IGNIS_PLATFORM_BUILD ?= $(IGNIS_ROOT)/build/platform
export IGNIS_PLATFORM_TCL = $(IGNIS_PLATFORM_BUILD)/ignis.tcl

export TECH_LEF = $(IGNIS_PLATFORM_BUILD)/ignis.tlef
export SC_LEF = $(IGNIS_PLATFORM_BUILD)/ignis_cells.lef
export LIB_FILES = $(IGNIS_ROOT)/lib/ignis__tt_025C_1v80.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(wildcard $(IGNIS_ROOT)/build/gds/*.gds) $(ADDITIONAL_GDS)

# ccs_4, tap_1 and fill_1 carry dont_use in their Liberty
export DONT_USE_CELLS +=

# fill_1 is placed by insert.tcl before global routing, never after detailed routing
export FILL_CELLS =

export MIN_BUF_CELL_AND_PORTS = bufv_2 A X
export ABC_DRIVER_CELL = bufv_2
export ABC_LOAD_IN_FF = 5

# no tie cell yet
export SKIP_REPAIR_TIE_FANOUT = 1

# the resizer finds no buffer in the library (bufv_2 is always-on), so no_buffer.tcl takes out its repairs
# and clock tree synthesis, and nothing buffers the ports
export DONT_BUFFER_PORTS ?= 1
export GPL_TIMING_DRIVEN ?= 0
export PRE_FLOORPLAN_TCL ?= $(PLATFORM_DIR)/no_buffer.tcl
export PRE_RESIZE_TCL ?= $(PLATFORM_DIR)/no_buffer.tcl
export PRE_CTS_TCL ?= $(PLATFORM_DIR)/no_buffer.tcl
# derate.tcl, which ORFS sources after every read_sdc, holds the clock network to the clock pins' max_transition

export PLACE_SITE = ignis_unit
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2

# VGND is the virtual ground here: pdn.tcl joins only VPWR and GND
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export PLACE_DENSITY ?= 0.50

# row switches and fillers go in after the last detailed placement and before global routing
export PRE_GLOBAL_ROUTE_TCL ?= $(PLATFORM_DIR)/insert.tcl
export SKIP_INCREMENTAL_REPAIR ?= 1

# no antenna diode yet
export SKIP_ANTENNA_REPAIR ?= 1
export SKIP_ANTENNA_REPAIR_POST_DRT ?= 1

export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

# LEF/DEF layer map of the sky130hd technology
export KLAYOUT_TECH_FILE = $(IGNIS_PLATFORM_BUILD)/ignis.lyt

export RCX_RULES = $(FLOW_HOME)/platforms/sky130hs/rcx_patterns.rules

export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= GND 0.0
export IR_DROP_LAYER ?= met1
export REMOVE_CELLS_FOR_LEC = tap_1 fill_1
