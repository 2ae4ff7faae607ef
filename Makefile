PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python
JOBS ?= $(shell nproc)
export PDK_ROOT

# debian packages that make setup installs; the kit, magic, netgen, klayout, ngspice, openroad,
# python 3.11 and signoff come with the machine
DEBIAN_PACKAGES = cmake g++ make gawk python3 libtomlplusplus-dev catch2
MACHINE_TOOLS = magic netgen klayout ngspice openroad signoff

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PAVISE = build/generator/pavise
TEMPLATE = tech/template.toml
STICKS = $(wildcard cells/*/*.stick)
CELLS = $(shell $(PYTHON_EXE) -c 'import tomllib; print(*tomllib.load(open("signoff/pavise.toml", "rb"))["library"]["cells"])')

GDS = $(CELLS:%=build/gds/%.gds)

# run a stage and print its wall time
stage = @start=$$(date +%s.%N); $(2) || exit 1; \
	awk -v start=$$start -v end=$$(date +%s.%N) 'BEGIN { printf "stage %-10s %7.1f s\n", "$(1)", end - start }'

LEF = $(CELLS:%=build/lef/%.lef) build/lef/pavise_site.lef
TRACKS = build/tech/pavise_tracks.tcl

.PHONY: all setup test unit generator layout views bands extract signoff area personality release-check window window-point liberty lib bench-characterise lef router bench-generator sizing clean
.DELETE_ON_ERROR:

define build
	$(call stage,views,$(MAKE) --no-print-directory views bands personality extract)
	$(call stage,characterise,$(MAKE) --no-print-directory liberty)
	$(call stage,signoff,$(MAKE) --no-print-directory signoff)
	$(MAKE) --no-print-directory area
	$(call stage,window-point,$(MAKE) --no-print-directory window-point)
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

build/lef/%.lef: build/mag/.stamp views/lef.tcl views/common.tcl
	CELL=$* MAG_DIR=build/mag OUT=$@ $(MAGIC) views/lef.tcl </dev/null >build/lef-$*.out 2>&1 || { cat build/lef-$*.out; exit 1; }

build/lef/pavise_site.lef: views/site_lef.py $(TEMPLATE)
	mkdir -p build/lef
	python3 views/site_lef.py $@

$(TRACKS): views/tracks.py views/site_lef.py $(TEMPLATE)
	python3 views/tracks.py $@

# committed abstracts and tracks, after a layout or template change
lef: $(LEF) $(TRACKS)
	cp $(LEF) lef/
	cp $(TRACKS) tech/

bands: $(GDS)
	PAVISE_GDS=build/gds $(PYTHON_EXE) -m unittest tests.test_views.LibraryHints tests.test_views.PairHints

# the personalities of each camouflaged cell differ in lvtn alone
personality: $(GDS)
	$(PYTHON_EXE) checks/personality.py

extract: $(GDS) $(LEF)
	signoff extract signoff/pavise.toml

# the characteriser's Liberty in build/lib must be there for the rebuilt check
signoff: views bands extract
	signoff run signoff/pavise.toml

# Liberty at the three corners and the models' specify blocks, into build/
liberty: extract
	python3 -m characterise

# committed Liberty and models, after a change of circuit or layout
lib: liberty
	mkdir -p lib
	cp build/lib/*.lib lib/
	for model in build/verilog/*.v; do name=$$(basename $$model .v); cp $$model cells/$$name/; done
	python3 checks/kit_compare.py

bench-characterise: extract
	python3 -m characterise --out build/bench-characterise/lib --verilog build/bench-characterise/verilog \
		--work build/bench-characterise/work

# the whole switching window table on the extracted netlists
window: extract
	python3 checks/window.py

# one point of the table against signoff's spec figure there, after a signoff run
window-point:
	$(PYTHON_EXE) -m unittest tests.test_window_signoff

# no release is cut unless this passes
release-check: personality
	$(MAKE) --no-print-directory window
	signoff run signoff/pavise.toml --release

# area of each cell beside its kit counterpart, from the last signoff run
area:
	python3 checks/area.py

# unit tests, then the whole build
unit: $(PAVISE)
	ctest --test-dir build/generator --output-on-failure -j $(JOBS)
	$(PYTHON_EXE) -m unittest tests.test_views.HintCases tests.test_router_check tests.test_sizing tests.test_tracks tests.test_benches tests.test_candidates tests.test_area tests.test_glitch tests.test_personality tests.test_window tests.test_keeper tests.test_characterise tests.test_kit_compare

test: setup
	$(call stage,unit,$(MAKE) --no-print-directory unit)
	$(build)

router: $(PAVISE)
	python3 checks/router.py tests/cases/router

bench-generator: $(PAVISE)
	@mkdir -p build/bench-generator
	@for stick in $(STICKS); do $(PAVISE) --template $(TEMPLATE) --out build/bench-generator $$stick || exit 1; done

sizing:
	python3 cells/pavise_camo2_1/sizing.py

clean:
	rm -rf build
