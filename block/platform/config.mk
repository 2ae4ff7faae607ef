export PROCESS = 130

# views
export TECH_LEF = $(PLATFORM_DIR)/sky130_fd_sc_hd__nom.tlef
export SC_LEF = $(PLATFORM_DIR)/lef/pavise_site.lef
export ADDITIONAL_LEFS += $(filter-out $(SC_LEF),$(sort $(wildcard $(PLATFORM_DIR)/lef/*.lef)))
export LIB_FILES = $(PLATFORM_DIR)/lib/pavise__tt_025C_1v80.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds)) $(ADDITIONAL_GDS)

# cells
export PLACE_SITE = pavise_site
export TAP_CELL_NAME = pavise_tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export FILL_CELLS ?= pavise_fill_1
export DONT_USE_CELLS ?=

# floorplan
export MAKE_TRACKS ?= $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2

# routing
export MIN_ROUTING_LAYER ?= met1
export MAX_ROUTING_LAYER ?= met4

# extraction of the routed wires; the cells' own parasitics are in their Liberty
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

# stream out
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sky130A.lyt
export GDS_LAYER_MAP = $(PLATFORM_DIR)/sky130A.map
