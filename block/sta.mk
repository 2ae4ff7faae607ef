# a routed netlist and its SPEF can stand in for the flattened one
BLOCK_STA_NETLIST ?= $(BLOCK_NETLIST)
BLOCK_SPEF ?=
BLOCK_STA_OUT ?= build/block/sta
BLOCK_STA_OPTIONS = --netlist $(BLOCK_STA_NETLIST) --out $(BLOCK_STA_OUT) $(if $(BLOCK_SPEF),--spef $(BLOCK_SPEF))

.PHONY: block-sta block-sta-routed

# slack of both races of the block at each Liberty corner
block-sta: $(BLOCK_STA_NETLIST)
	$(PYTHON_EXE) -m checks.block_sta $(BLOCK_STA_OPTIONS)

# the routed block with its extracted wires
block-sta-routed: build/block/6_final.v build/block/6_final.spef
	$(MAKE) --no-print-directory block-sta BLOCK_STA_NETLIST=build/block/6_final.v BLOCK_SPEF=build/block/6_final.spef \
		BLOCK_STA_OUT=build/block/sta-routed
