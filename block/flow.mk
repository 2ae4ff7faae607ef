FLOW_HOME ?= /opt/orfs/flow
BLOCK_FLOW_WORK = build/block/flow
BLOCK_FLOW_RESULTS = $(BLOCK_FLOW_WORK)/results/pavise/keyed_match/base
BLOCK_PLATFORM = build/platform
BLOCK_TECH_LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
BLOCK_KLAYOUT_TECH = $(PDK_ROOT)/sky130A/libs.tech/klayout/tech
# OpenRCX's rules for the kit's metal stack, from the flow's sky130hd platform
BLOCK_RCX_RULES = $(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules

# the flow's own make runs one step at a time, whatever -j the caller gave
ORFS = $(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
	DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_FLOW_WORK) NUM_CORES=$(JOBS) PYTHON_EXE=$(PYTHON_EXE)

.PHONY: block-flow block-platform

block-flow: build/block/6_final.gds

block-platform: $(BLOCK_PLATFORM)/.stamp

$(BLOCK_PLATFORM)/.stamp: $(wildcard block/platform/*) $(wildcard lef/*.lef) lib/pavise__tt_025C_1v80.lib $(GDS) \
		tech/pavise_tracks.tcl block/flow.mk
	rm -rf $(BLOCK_PLATFORM)
	mkdir -p $(BLOCK_PLATFORM)/lef $(BLOCK_PLATFORM)/lib $(BLOCK_PLATFORM)/gds
	cp block/platform/* $(BLOCK_TECH_LEF) $(BLOCK_KLAYOUT_TECH)/sky130A.lyt $(BLOCK_KLAYOUT_TECH)/sky130A.map \
		$(BLOCK_RCX_RULES) $(BLOCK_PLATFORM)/
	cp tech/pavise_tracks.tcl $(BLOCK_PLATFORM)/make_tracks.tcl
	cp lef/*.lef $(BLOCK_PLATFORM)/lef/
	cp lib/pavise__tt_025C_1v80.lib $(BLOCK_PLATFORM)/lib/
	cp $(GDS) $(BLOCK_PLATFORM)/gds/
	touch $@

build/block/6_final.odb build/block/6_final.v build/block/6_final.spef: build/block/6_final.gds

# ORFS has no switch for resizing or clock tree synthesis, so each of the two steps hands its input
# on as its result
build/block/6_final.gds: $(BLOCK_PLATFORM)/.stamp $(BLOCK_NETLIST) block/config.mk block/block.sdc checks/block_netlist.py
	rm -rf $(BLOCK_FLOW_WORK) build/block/6_final.* $@
	$(ORFS) synth
	$(ORFS) do-floorplan
	$(ORFS) do-3_1_place_gp_skip_io do-3_2_place_iop do-3_3_place_gp
	cp $(BLOCK_FLOW_RESULTS)/3_3_place_gp.odb $(BLOCK_FLOW_RESULTS)/3_4_place_resized.odb
	$(ORFS) do-3_5_place_dp do-3_place do-3_place.sdc
	cp $(BLOCK_FLOW_RESULTS)/3_place.odb $(BLOCK_FLOW_RESULTS)/4_cts.odb
	cp $(BLOCK_FLOW_RESULTS)/3_place.sdc $(BLOCK_FLOW_RESULTS)/4_cts.sdc
	$(ORFS) do-route
	$(ORFS) do-finish
	$(PYTHON_EXE) -m checks.block_netlist $(BLOCK_NETLIST) $(BLOCK_FLOW_RESULTS)/6_final.v
	$(ORFS) do-gds
	cp $(BLOCK_FLOW_RESULTS)/6_final.odb $(BLOCK_FLOW_RESULTS)/6_final.v $(BLOCK_FLOW_RESULTS)/6_final.spef build/block/
	cp $(BLOCK_FLOW_RESULTS)/6_final.gds $@
