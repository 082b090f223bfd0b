PYTHON ?= python3
VENV := .venv
PY := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
LAYOUT_SOURCES := $(wildcard abelock/layout/*.py)
SIZING_SOURCES := $(wildcard abelock/sizing/*.py)
COMPARATOR_CELLS := comparator_upper comparator_lower comparator_pair
SUPPORT_CELLS := bias clock flags
RING_CELLS := nfet_pring pfet_nring nfet_dnwring pair_n1 pair_n4 pair_p4 pair_n1to4 mirror_n1to1 mirror_n1to4 \
	mirror_p1to4 mirror_n1to12x2 res_xhigh $(COMPARATOR_CELLS) $(SUPPORT_CELLS) window
PAIR_CELLS := pair_n1 pair_n4 pair_p4 pair_n1to4 $(COMPARATOR_CELLS) bias window
MIM_CELLS := mim_2x2 mim_8x8 mim_edge $(COMPARATOR_CELLS) clock window
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: all install layouts netlists counter check-layout views test clean

all: install layouts netlists counter views

install: $(VENV)/.installed

# no dependency on pyproject.toml: a fault's copy of the project shares this venv and must not reinstall into it
$(VENV)/.installed:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

# every test cell's GDS and schematic netlist, and the comparators and support cells drawn from the sizing record
layouts: build/.layouts

build/.layouts: $(LAYOUT_SOURCES) $(SIZING_SOURCES) $(VENV)/.installed
	$(PY) -m abelock.layout.build --out build
	$(PY) -m abelock.layout.comparator --out build/gds
	$(PY) -m abelock.layout.support --out build/gds
	$(PY) -m abelock.layout.window --out build/gds
	touch $@

# schematic netlists of the window block and its comparators from the sizing record
netlists: build/.netlists

build/.netlists: $(SIZING_SOURCES) $(VENV)/.installed
	$(PY) -m abelock.sizing.window --out build/netlist
	touch $@

# the testbench counter in kit cells, which the benches include as the aggressor
counter: build/netlist/counter.spice

build/counter.json: rtl/counter.v rtl/counter.tcl
	mkdir -p build
	yosys -q -l build/counter.yosys.log -c rtl/counter.tcl

build/netlist/counter.spice: build/counter.json abelock/digital.py $(VENV)/.installed
	$(PY) -m abelock.digital build/counter.json --top counter --out $@

# guard rings, pair dummies and mim shields, then the front-end rules of the kit's KLayout deck, whose thick-oxide rules the sign-off's deck lacks
check-layout: build/.layouts
	$(PY) -m abelock.checks.guard_ring $(RING_CELLS:%=build/gds/%.gds)
	$(PY) -m abelock.checks.dummy_fingers $(PAIR_CELLS:%=build/gds/%.gds)
	$(PY) -m abelock.checks.mim_shield $(MIM_CELLS:%=build/gds/%.gds)
	$(PY) -m abelock.checks.kit_deck build/gds/*.gds

# the window's netlist with wire resistance on every net but the supplies
views: build/views/window_rc.spice

# Magic exits 0 on a script that it cannot parse, so the netlist is removed first and looked for afterwards
build/views/window_rc.spice: build/.layouts abelock/views/rc.tcl
	mkdir -p build/views
	rm -f $@
	RC_GDS=build/gds/window.gds RC_SPICE=$@ magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		abelock/views/rc.tcl < /dev/null > build/views/window_rc.log 2>&1 || { tail -3 build/views/window_rc.log; exit 1; }
	test -f $@

# the pending list comes first so that the verdict stays the last line
test: all
	$(PY) -m pytest -q tests
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'
	signoff run signoff/window.toml

clean:
	rm -rf build
