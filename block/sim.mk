.PHONY: block-sim cell-sim

# every key of the keyed match block against its reference model
block-sim:
	$(PYTHON_EXE) -m checks.block_sim

# the domino cells' models, with an input dropped in evaluate
cell-sim:
	$(PYTHON_EXE) -m checks.cell_sim
