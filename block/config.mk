root := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = keyed_match
export PLATFORM = pavise
export PLATFORM_DIR = $(root)/build/platform

export SYNTH_NETLIST_FILES = $(root)/build/block/keyed_match.v
export SDC_FILE = $(root)/block/block.sdc

# six rows of 160 sites: with taps 14.72 um apart, each of the four rows between the first and last
# holds two camouflaged cells; the core origin lies on the site grid and on a whole row
export DIE_AREA = 0 0 84.64 40.8
export CORE_AREA = 5.52 5.1 79.12 35.7

# no buffer cell, so no tie repair, resizing, buffering or clock tree
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_INCREMENTAL_REPAIR = 1
export RECOVER_POWER = 0
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# place and route
export PLACE_DENSITY = 0.7

# the detailed router takes the access points that global routing found, rather than spend about
# 80 cpu seconds working them out again
export DETAILED_ROUTE_ARGS = -or_seed 1 -no_pin_access -droute_end_iter 64 -verbose 1
export USE_FILL = 0
