PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python
JOBS ?= $(shell nproc)
export PDK_ROOT

# debian packages that make setup installs; the kit, magic, netgen, klayout, ngspice, openroad, sta,
# yosys, icarus, python 3.11 (PYTHON_EXE) and signoff come with the machine
DEBIAN_PACKAGES = cmake g++ make gawk libtomlplusplus-dev catch2
MACHINE_TOOLS = magic netgen klayout ngspice openroad sta yosys iverilog vvp signoff

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PAVISE = build/generator/pavise
TEMPLATE = tech/template.toml
STICKS = $(wildcard cells/*/*.stick)
CELLS = $(shell $(PYTHON_EXE) -c 'from pavise import configuration; print(*configuration.cells())')

GDS = $(CELLS:%=build/gds/%.gds)

# run a stage and print its wall time
stage = @start=$$(date +%s.%N); $(2) || exit 1; \
	awk -v start=$$start -v end=$$(date +%s.%N) 'BEGIN { printf "stage %-10s %7.1f s\n", "$(1)", end - start }'

LEF = $(CELLS:%=build/lef/%.lef) build/lef/pavise_site.lef
TRACKS = build/tech/pavise_tracks.tcl
EXTRACTED = build/extracted/.stamp
LIBERTY = build/lib/.stamp

.PHONY: all setup test unit generator layout views view-tests extract signoff signoff-tests area personality \
	release-check window liberty lib speed-characterise lef router speed-generator sizing clean
.DELETE_ON_ERROR:

define build
	$(call stage,views,$(MAKE) --no-print-directory -j $(JOBS) views && $(MAKE) --no-print-directory view-tests personality extract)
	$(call stage,block,$(MAKE) --no-print-directory block-sta block-flow block-sta-routed)
	$(call stage,characterise,$(MAKE) --no-print-directory liberty)
	$(call stage,signoff,$(MAKE) --no-print-directory signoff)
	$(MAKE) --no-print-directory area
	$(call stage,signoff-tests,$(MAKE) --no-print-directory signoff-tests)
endef

all: setup
	$(build)

# apt-get runs only for a package that dpkg does not find, and needs root then
setup:
	$(call stage,setup,$(install))

define install
	missing=$$(for package in $(DEBIAN_PACKAGES); do dpkg -s $$package >/dev/null 2>&1 || echo $$package; done); \
	if [ -z "$$missing" ]; then \
		echo "setup: debian packages present: $(DEBIAN_PACKAGES)"; \
	elif [ "$$(id -u)" != 0 ]; then \
		echo "setup: root is needed to install" $$missing; exit 1; \
	else \
		echo "setup: installing" $$missing; \
		export DEBIAN_FRONTEND=noninteractive; \
		apt-get install -y -qq $$missing >/dev/null 2>&1 || \
			{ apt-get update -qq && apt-get install -y -qq $$missing >/dev/null; } || exit 1; \
	fi; \
	for tool in $(MACHINE_TOOLS); do \
		command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH; it comes with the machine"; exit 1; }; \
	done
endef

# generator
generator: $(PAVISE)

# a build folder copied from another checkout keeps that checkout's paths, so start afresh there
$(PAVISE): generator/CMakeLists.txt $(wildcard generator/src/*.cpp generator/src/*.hpp generator/tests/*.cpp)
	cmake -S generator -B build/generator -DCMAKE_BUILD_TYPE=Release >/dev/null 2>&1 || \
		{ rm -rf build/generator && cmake -S generator -B build/generator -DCMAKE_BUILD_TYPE=Release >/dev/null; }
	cmake --build build/generator -j $(JOBS)

# layout: every personality of every stick
layout: build/mag/.stamp

build/mag/.stamp: $(PAVISE) $(TEMPLATE) $(STICKS)
	rm -rf build/mag && mkdir -p build/mag
	for stick in $(STICKS); do $(PAVISE) --template $(TEMPLATE) --out build/mag $$stick || exit 1; done
	touch $@

# views
views: $(GDS) $(LEF) $(TRACKS)

build/gds/%.gds: build/mag/.stamp views/gds.tcl views/common.tcl
	CELL=$* MAG_DIR=build/mag OUT=$@ $(MAGIC) views/gds.tcl </dev/null >build/gds-$*.out 2>&1 || { cat build/gds-$*.out; exit 1; }

build/lef/%.lef: build/mag/.stamp views/lef.tcl views/common.tcl views/pins.tcl
	CELL=$* MAG_DIR=build/mag OUT=$@ $(MAGIC) views/lef.tcl </dev/null >build/lef-$*.out 2>&1 || { cat build/lef-$*.out; exit 1; }

build/lef/pavise_site.lef: views/site_lef.py $(TEMPLATE)
	mkdir -p build/lef
	$(PYTHON_EXE) views/site_lef.py $@

$(TRACKS): views/tracks.py views/site_lef.py $(TEMPLATE)
	$(PYTHON_EXE) views/tracks.py $@

# committed abstracts and tracks, after a layout or template change
lef: $(LEF) $(TRACKS)
	cp $(LEF) lef/
	cp $(TRACKS) tech/

# tests of the built GDS
view-tests: $(GDS)
	$(PYTHON_EXE) -m tests.stages views

# the personalities of each camouflaged cell, and of the generator's camouflaged case, differ in lvtn alone
CASE_STICKS = tests/cases/router/long_folded_camo.stick
CASE_CELLS = $(shell $(PYTHON_EXE) -c 'import sys; from pavise import configuration; \
	print(*(name for stick in sys.argv[1:] for name in configuration.personalities(stick)))' $(CASE_STICKS))

build/cases/mag/.stamp: $(PAVISE) $(TEMPLATE) $(CASE_STICKS)
	rm -rf build/cases/mag && mkdir -p build/cases/mag
	for stick in $(CASE_STICKS); do $(PAVISE) --template $(TEMPLATE) --out build/cases/mag $$stick || exit 1; done
	touch $@

build/cases/gds/%.gds: build/cases/mag/.stamp views/gds.tcl views/common.tcl
	CELL=$* MAG_DIR=build/cases/mag OUT=$@ $(MAGIC) views/gds.tcl </dev/null >build/cases/gds-$*.out 2>&1 || \
		{ cat build/cases/gds-$*.out; exit 1; }

personality: $(GDS) $(CASE_CELLS:%=build/cases/gds/%.gds)
	$(PYTHON_EXE) -m checks.personality
	$(PYTHON_EXE) -m checks.personality --gds build/cases/gds $(CASE_STICKS)

extract: $(EXTRACTED)

$(EXTRACTED): $(GDS) $(LEF) signoff/pavise.toml
	signoff extract signoff/pavise.toml
	touch $@

# Liberty at the three corners and the models' specify blocks, into build/
liberty: $(LIBERTY)

$(LIBERTY): $(EXTRACTED) $(wildcard characterise/*.py pavise/*.py cells/*/*.cdl cells/*/*.v lef/*.lef) \
		signoff/pavise.limits.toml
	$(PYTHON_EXE) -m characterise
	touch $@

# the rebuilt check compares the committed views with these
signoff: views $(LIBERTY)
	signoff run signoff/pavise.toml -j $(JOBS)

# tests that read signoff's report
signoff-tests:
	$(PYTHON_EXE) -m tests.stages signoff

# committed Liberty and models, after a change of circuit or layout; the stamp is touched again because
# the copied models are the ones it built
lib: $(LIBERTY)
	mkdir -p lib
	cp build/lib/*.lib lib/
	for model in build/verilog/*.v; do name=$$(basename $$model .v); cp $$model cells/$$name/; done
	touch $(LIBERTY)
	$(PYTHON_EXE) -m reports.kit_compare

speed-characterise: $(EXTRACTED)
	$(PYTHON_EXE) -m characterise --out build/speed-characterise/lib --verilog build/speed-characterise/verilog \
		--work build/speed-characterise/work

# the whole switching window table on the extracted netlists
window: $(EXTRACTED)
	$(PYTHON_EXE) -m checks.window

# no release is cut unless this passes
release-check: personality views $(LIBERTY)
	$(MAKE) --no-print-directory window
	signoff run signoff/pavise.toml -j $(JOBS) --release

# area of each cell beside its kit counterpart, from the last signoff run
area:
	$(PYTHON_EXE) -m reports.area

# unit tests, then the whole build
unit: $(PAVISE)
	ctest --test-dir build/generator --output-on-failure -j $(JOBS)
	$(PYTHON_EXE) -m tests.stages unit
	$(MAKE) --no-print-directory cell-sim block-sim

test: setup
	$(call stage,unit,$(MAKE) --no-print-directory unit)
	$(build)

router: $(PAVISE)
	$(PYTHON_EXE) -m reports.router tests/cases/router

speed-generator: $(PAVISE)
	@mkdir -p build/speed-generator
	@for stick in $(STICKS); do $(PAVISE) --template $(TEMPLATE) --out build/speed-generator $$stick || exit 1; done

sizing:
	$(PYTHON_EXE) -m study.window.sizing

clean:
	rm -rf build

include block/block.mk block/sim.mk block/sta.mk block/flow.mk
