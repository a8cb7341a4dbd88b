.DEFAULT_GOAL := all
VENV := .venv
PYTHON := $(VENV)/bin/python
VENV_HDL21 := .venv-hdl21
PYTHON_HDL21 := $(VENV_HDL21)/bin/python
PYTHON311 ?= $(shell command -v python3.11 || command -v python3)
KLAYOUT ?= klayout
CASES ?= tests/cases/primitives
# pytest workers, one per core that this process may use
JOBS ?= $(shell nproc)

export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# The tools write caches under HOME, which may be empty.
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
$(shell mkdir -p $(HOME))
endif

SOURCES := $(shell find ovate_cells -name '*.py' -o -name '*.j2' -o -name '*.csv')
CASE_FILES := $(wildcard $(CASES) $(CASES)/*.toml)
LAYOUT_COMMON := ovate_cells/layout/common.py ovate_cells/layout/rings.py ovate_cells/kit.py

# PYTHON ENVIRONMENT
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -e '.[test]'
	@touch $@

# The Hdl21 generators and ihp-hdl21 live in a venv of their own, on Python 3.11.
$(VENV_HDL21)/.installed: requirements-hdl21.txt
	@$(PYTHON311) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' || \
		{ echo "ERROR: $(VENV_HDL21) needs Python 3.11, and $(PYTHON311) is not" >&2; exit 1; }
	$(PYTHON311) -m venv $(VENV_HDL21)
	$(PYTHON_HDL21) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements-hdl21.txt
	@touch $@

# CELL LIST
# Make reads the cell names from the cases before it plans the layouts. A case that cannot be read stops
# make here, with its error printed once.
CELLS_MAKEFILE := build/cells/$(subst /,_,$(CASES)).mk

ifeq ($(filter clean distclean,$(MAKECMDGOALS)),)
include $(CELLS_MAKEFILE)
endif

$(CELLS_MAKEFILE): $(CASE_FILES) $(SOURCES) $(VENV)/.installed
	@mkdir -p $(dir $@)
	@all=$$($(PYTHON) -m ovate_cells.cells.cases --list all $(CASES)) && \
		drawn=$$($(PYTHON) -m ovate_cells.cells.cases --list layouts $(CASES)) && \
		rules=$$($(PYTHON) -m ovate_cells.cells.cases --list rules $(CASES)) && \
		printf 'CELLS_ALL := %s\nCELLS := %s\n%s\n' "$$all" "$$drawn" "$$rules" > $@

.PHONY: all netlists layouts checks pictures views test pytest signoff signoff-primitives signoff-vco sizing-tables exploration \
	bench-sizing vco-sizing vco-trade vco-corners vco-stop vco-loops vco-offsets clean distclean

all: netlists layouts build/gds/primitives.gds checks

# NETLISTS, PARAMETERS AND BENCHES
# Each cell names its generator. The main venv writes the parameters and the Jinja2 schematics, and
# .venv-hdl21 writes the Hdl21 ones.
build/cells/.stamp: $(CASE_FILES) $(SOURCES) requirements-hdl21.txt $(VENV)/.installed $(VENV_HDL21)/.installed
	rm -rf build/cells/*.json build/netlist
	$(PYTHON) -m ovate_cells.cells.cases $(CASES) --out build
	$(PYTHON_HDL21) -m ovate_cells.hdl21 --out build/netlist $(CELLS_ALL:%=build/cells/%.json)
	@touch $@

build/benches/.stamp: $(CASE_FILES) $(SOURCES) $(VENV)/.installed
	rm -rf build/benches
	$(PYTHON) -m ovate_cells.benches $(CASES) --out build/benches
	@touch $@

# The VCO core takes its parts from the primitive cases and holds each to design/vco/sizing.csv.
build/vco/.stamp: build/cells/.stamp design/vco/sizing.csv $(CASE_FILES) $(SOURCES) $(VENV)/.installed \
		$(VENV_HDL21)/.installed
	rm -f build/vco/vco_core.json build/vco/vco_core.spice build/vco/vco_core.sp build/vco/replica_*.sp
	$(PYTHON) -m ovate_cells.vco.core --out build/vco
	$(PYTHON_HDL21) -m ovate_cells.hdl21 --out build/vco build/vco/vco_core.json
	$(PYTHON) -m ovate_cells.vco.bench build/vco/vco_core.json --out build/vco
	@touch $@

netlists: build/cells/.stamp build/benches/.stamp build/vco/.stamp

# LAYOUTS
# The cell list names each cell's layout script as a prerequisite. The kit's PCell library writes its
# preprocessed modules into the temp folder and deletes them, so each run gets a folder of its own.
build/gds/%.gds: build/cells/.stamp $(LAYOUT_COMMON)
	@mkdir -p build/gds build/tmp/$*
	TMPDIR=build/tmp/$* $(KLAYOUT) -zz -r $(filter %/layout.py,$^) -rd params=build/cells/$*.json -rd out=$@

layouts: $(CELLS:%=build/gds/%.gds)

build/gds/primitives.gds: $(CELLS:%=build/gds/%.gds) ovate_cells/layout/merge.py
	$(KLAYOUT) -zz -r ovate_cells/layout/merge.py -rd out=$@ -rd cells="$(CELLS:%=build/gds/%.gds)"

# LAYOUT CHECK AND OWN MEASUREMENTS
# Centroids, dummies and guard rings, then LU.b and wide-metal spacing measured by our own scripts, on every
# GDS that holds their layers. The two measurements stand beside the kit's DRC and never decide the sign-off.
build/checks/%.layout.txt: build/gds/%.gds $(wildcard ovate_cells/checks/*.py) $(VENV)/.installed
	@mkdir -p build/checks
	$(PYTHON) -m ovate_cells.checks.layout $< build/cells/$*.json > $@.part || { cat $@.part; rm -f $@.part; exit 1; }
	@mv $@.part $@

build/checks/%.lu_b.txt: build/gds/%.gds $(wildcard ovate_cells/checks/*.py) $(VENV)/.installed
	@mkdir -p build/checks
	$(PYTHON) -m ovate_cells.checks.lu_b $< > $@.part || { cat $@.part; rm -f $@.part; exit 1; }
	@mv $@.part $@

build/checks/%.wide_metal.txt: build/gds/%.gds $(wildcard ovate_cells/checks/*.py) $(VENV)/.installed
	@mkdir -p build/checks
	$(PYTHON) -m ovate_cells.checks.wide_metal $< > $@.part || { cat $@.part; rm -f $@.part; exit 1; }
	@mv $@.part $@

# The MIM arrays hold no front-end layer, so LU.b is not asked of them.
checks: $(foreach check,layout wide_metal,$(CELLS:%=build/checks/%.$(check).txt)) \
	$(CELLS_FRONT_END:%=build/checks/%.lu_b.txt)

# LAYOUT PICTURES
pictures: $(CELLS:%=doc/pictures/%.png)

doc/pictures/%.png: build/gds/%.gds ovate_cells/layout/picture.py
	$(KLAYOUT) -zz -r ovate_cells/layout/picture.py -rd gds=$< -rd png=$@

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

# Schematic studies of the VCO core at every corner of signoff/vco.toml, each ngspice run on one core.
vco-trade vco-corners vco-stop vco-loops vco-offsets: vco-%: netlists
	$(PYTHON) -m ovate_cells.vco.study $* --jobs $(JOBS)

# COMMITTED VIEWS
# signoff's rebuilt check compares these with the ones just built.
views: netlists
	rm -f design/primitives/*.spice
	cp build/netlist/*.spice design/primitives/
	cp build/benches/*.sp benches/
	cp build/vco/vco_core.spice design/vco/
	cp build/vco/vco_core.sp build/vco/replica_*.sp benches/vco/

# TESTS AND SIGN-OFF
test: all pytest signoff

# Each test file goes to one worker, so a file's module fixtures are built once.
pytest: $(VENV)/.installed
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadfile

signoff: signoff-primitives signoff-vco

signoff-primitives: all
	signoff run signoff/primitives.toml

signoff-vco: all
	signoff run signoff/vco.toml

clean:
	rm -rf build

distclean: clean
	rm -rf $(VENV) $(VENV_HDL21)
