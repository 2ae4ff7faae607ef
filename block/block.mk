# the personality of each camouflaged gate in the routed block, gate 8 first
BLOCK_KEY ?= 01001011
BLOCK_CELL_MODELS = $(wildcard cells/*/*.v)
BLOCK_NETLIST = build/block/keyed_match.v

block-netlist: $(BLOCK_NETLIST)

$(BLOCK_NETLIST): block/keyed_match.v $(BLOCK_CELL_MODELS) block/block.mk
	mkdir -p build/block
	yosys -q -p "read_verilog -lib $(BLOCK_CELL_MODELS); read_verilog block/keyed_match.v; \
		chparam -set KEY 8'b$(BLOCK_KEY) keyed_match; hierarchy -check -top keyed_match; flatten; opt_clean; \
		cd keyed_match; $(foreach gate,1 2 3 4 5 6 7 8,rename gate_$(gate).personality.gate camouflaged_$(gate);) cd ..; write_verilog -noattr -noexpr $@.partial"
	mv $@.partial $@
