PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python
JOBS ?= $(shell nproc)
export PDK_ROOT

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

.PHONY: all test unit generator layout views bands extract signoff lef router bench-generator sizing clean
.DELETE_ON_ERROR:

all:
	$(call stage,views,$(MAKE) --no-print-directory views bands extract)
	$(call stage,signoff,$(MAKE) --no-print-directory signoff)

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
views: $(GDS) $(LEF)

build/gds/%.gds: build/mag/.stamp views/gds.tcl views/common.tcl
	CELL=$* MAG_DIR=build/mag OUT=$@ $(MAGIC) views/gds.tcl </dev/null >build/gds-$*.out 2>&1 || { cat build/gds-$*.out; exit 1; }

build/lef/%.lef: build/mag/.stamp views/lef.tcl views/common.tcl
	CELL=$* MAG_DIR=build/mag OUT=$@ $(MAGIC) views/lef.tcl </dev/null >build/lef-$*.out 2>&1 || { cat build/lef-$*.out; exit 1; }

build/lef/pavise_site.lef: views/site_lef.py $(TEMPLATE)
	mkdir -p build/lef
	python3 views/site_lef.py $@

# committed abstracts, after a layout change
lef: $(LEF)
	cp $(LEF) lef/

bands: $(GDS)
	PAVISE_GDS=build/gds $(PYTHON_EXE) -m unittest tests.test_views.LibraryHints tests.test_views.PairHints

extract: $(GDS) $(LEF)
	signoff extract signoff/pavise.toml

signoff: views bands extract
	signoff run signoff/pavise.toml

# unit tests, then the whole build
unit: $(PAVISE)
	ctest --test-dir build/generator --output-on-failure -j $(JOBS)
	$(PYTHON_EXE) -m unittest tests.test_views.HintCases tests.test_router_check tests.test_sizing

test:
	$(call stage,unit,$(MAKE) --no-print-directory unit)
	$(MAKE) --no-print-directory all

router: $(PAVISE)
	python3 checks/router.py tests/cases/router

bench-generator: $(PAVISE)
	@mkdir -p build/bench-generator
	@for stick in $(STICKS); do $(PAVISE) --template $(TEMPLATE) --out build/bench-generator $$stick || exit 1; done

sizing:
	python3 cells/pavise_camo2_1/sizing.py

clean:
	rm -rf build
