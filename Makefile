PYTHON ?= .venv/bin/python
KLAYOUT ?= klayout
CASES := tests/cases/primitives.toml

export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS := $(shell $(PYTHON) -m ovate_cells.cells --list $(CASES))
SOURCES := $(shell find ovate_cells -name '*.py' -o -name '*.j2' -o -name '*.csv')
LAYOUT_COMMON := ovate_cells/layout/common.py

.PHONY: all netlists layouts views test pytest signoff signoff-primitives signoff-vco sizing-tables exploration \
	bench-sizing vco-sizing benches clean

all: netlists layouts build/gds/primitives.gds

# NETLISTS AND PARAMETERS
build/cells/.stamp: $(CASES) $(SOURCES)
	$(PYTHON) -m ovate_cells.cells $(CASES) --out build
	@touch $@

netlists: build/cells/.stamp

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
sizing-tables:
	$(PYTHON) -m ovate_cells.sizing.extract
	$(PYTHON) -m ovate_cells.sizing.npn

# SIZING STUDIES
exploration:
	$(PYTHON) -m ovate_cells.sizing.exploration --plot build/exploration/operating_plane.png

bench-sizing:
	$(PYTHON) -m ovate_cells.sizing.bench

vco-sizing:
	$(PYTHON) -m ovate_cells.vco.tails

benches:
	$(PYTHON) -m ovate_cells.benches $(CASES)

views: netlists
	rm -f design/primitives/*.spice
	cp build/netlist/*.spice design/primitives/

# TESTS AND SIGN-OFF
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: signoff-primitives signoff-vco

signoff-primitives: all
	signoff run signoff/primitives.toml

signoff-vco: all
	signoff run signoff/vco.toml

clean:
	rm -rf build
