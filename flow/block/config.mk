export DESIGN_NAME = ignis_block
export DESIGN_NICKNAME = block
export PLATFORM = ignis

export IGNIS_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
export PLATFORM_DIR = $(IGNIS_ROOT)/flow/ignis
export SYNTH_NETLIST_FILES = $(IGNIS_ROOT)/flow/block/ignis_block.v
export SDC_FILE = $(IGNIS_ROOT)/flow/block/constraint.sdc

export DIE_AREA = 0 0 80.16 39.96
export CORE_AREA = 4.8 3.33 75.36 36.63
export PLACE_DENSITY = 0.30

# the SC tree leaves drive the row switches
export IGNIS_SWITCH_NETS = SC_LEAF[0] SC_LEAF[1] SC_LEAF[2] SC_LEAF[3]
