.DEFAULT_GOAL := all
VENV := .venv
PYTHON := $(VENV)/bin/python
KLAYOUT ?= klayout
CASES ?= tests/cases/primitives.toml

export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# The tools write caches under HOME, which may be empty.
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
$(shell mkdir -p $(HOME))
endif

SOURCES := $(shell find ovate_cells -name '*.py' -o -name '*.j2' -o -name '*.csv')
LAYOUT_COMMON := ovate_cells/layout/common.py ovate_cells/pcell_limits.py

# PYTHON ENVIRONMENT
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -e '.[test]'
	@touch $@

# CELL LIST
# Make reads the cell names from the cases before it plans the layouts. A case that cannot be read stops
# make here, with its error printed once.
CELLS_MAKEFILE := build/cells/$(subst /,_,$(CASES)).mk

ifeq ($(filter clean,$(MAKECMDGOALS)),)
include $(CELLS_MAKEFILE)
endif

$(CELLS_MAKEFILE): $(CASES) ovate_cells/cells.py ovate_cells/pcell_limits.py $(VENV)/.installed
	@mkdir -p $(dir $@)
	@cells=$$($(PYTHON) -m ovate_cells.cells --list $(CASES)) && echo "CELLS := $$cells" > $@

.PHONY: all netlists layouts views test pytest signoff signoff-primitives signoff-vco sizing-tables exploration \
	bench-sizing vco-sizing clean

all: netlists layouts build/gds/primitives.gds

# NETLISTS, PARAMETERS AND BENCHES
build/cells/.stamp: $(CASES) $(SOURCES) $(VENV)/.installed
	$(PYTHON) -m ovate_cells.cells $(CASES) --out build
	@touch $@

build/benches/mirror.sp: $(CASES) $(SOURCES) $(VENV)/.installed
	@mkdir -p build/benches
	$(PYTHON) -m ovate_cells.benches $(CASES) --out $@

netlists: build/cells/.stamp build/benches/mirror.sp

# LAYOUTS
build/gds/tail_mirror_%.gds: build/cells/.stamp ovate_cells/layout/tail_mirror.py $(LAYOUT_COMMON)
	@mkdir -p build/gds
	$(KLAYOUT) -zz -r ovate_cells/layout/tail_mirror.py -rd params=build/cells/tail_mirror_$*.json -rd out=$@

build/gds/hbt_pair_%.gds: build/cells/.stamp ovate_cells/layout/hbt_pair.py $(LAYOUT_COMMON)
	@mkdir -p build/gds
	$(KLAYOUT) -zz -r ovate_cells/layout/hbt_pair.py -rd params=build/cells/hbt_pair_$*.json -rd out=$@

layouts: $(CELLS:%=build/gds/%.gds)

build/gds/primitives.gds: $(CELLS:%=build/gds/%.gds) ovate_cells/layout/merge.py
	$(KLAYOUT) -zz -r ovate_cells/layout/merge.py -rd out=$@ -rd cells="$(CELLS:%=build/gds/%.gds)"

# GENERATED SOURCES
sizing-tables: $(VENV)/.installed
	$(PYTHON) -m ovate_cells.sizing.extract
	$(PYTHON) -m ovate_cells.sizing.npn

# SIZING STUDIES
exploration: $(VENV)/.installed
	$(PYTHON) -m ovate_cells.sizing.exploration --plot build/exploration/operating_plane.png

bench-sizing: $(VENV)/.installed
	$(PYTHON) -m ovate_cells.sizing.bench

vco-sizing: $(VENV)/.installed
	$(PYTHON) -m ovate_cells.vco.tails

# COMMITTED VIEWS
# signoff's rebuilt check compares these with the ones just built.
views: netlists
	rm -f design/primitives/*.spice
	cp build/netlist/*.spice design/primitives/
	cp build/benches/mirror.sp benches/mirror.sp

# TESTS AND SIGN-OFF
test: all pytest signoff

pytest: $(VENV)/.installed
	$(PYTHON) -m pytest -q

signoff: signoff-primitives signoff-vco

signoff-primitives: all
	signoff run signoff/primitives.toml

signoff-vco: all
	signoff run signoff/vco.toml

clean:
	rm -rf build
