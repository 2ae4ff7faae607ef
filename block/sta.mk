# a routed netlist and its SPEF can stand in for the flattened one
BLOCK_STA_NETLIST ?= $(BLOCK_NETLIST)
BLOCK_SPEF ?=
BLOCK_STA_OPTIONS = --netlist $(BLOCK_STA_NETLIST) --out build/block/sta $(if $(BLOCK_SPEF),--spef $(BLOCK_SPEF))

.PHONY: block-sta

# slack of both races of the block at each Liberty corner
block-sta: $(BLOCK_STA_NETLIST)
	$(PYTHON_EXE) -m checks.block_sta $(BLOCK_STA_OPTIONS)
