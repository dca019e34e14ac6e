PYTHON ?= python3
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layouts check test signoff characterise clean

all: $(VENV)/done netlists layouts

$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --upgrade pip
	$(VENV_PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

LIMITS := cells/comparator.limits

# Boundary tables: each group at the ends of its range in cells/comparator.limits,
# drawn as cells of their own and signed off beside the comparator.
BOUNDARIES := $(patsubst tests/cases/sizes/boundary_%.sizes,comparator_%,$(wildcard tests/cases/sizes/boundary_*.sizes))

# NETLISTS
netlists: cells/comparator.spice $(BOUNDARIES:%=build/spice/%.spice) cells/bootstrap.spice

# The netlister needs only the standard library, so a fault copy can rebuild
# without the virtual environment.
cells/comparator.spice: cells/comparator.sizes $(LIMITS) segment_sizer/comparator.py
	$(PYTHON) -m segment_sizer.cli netlist comparator --sizes $< --limits $(LIMITS) --out $@

build/spice/comparator_%.spice: tests/cases/sizes/boundary_%.sizes $(LIMITS) segment_sizer/comparator.py
	$(PYTHON) -m segment_sizer.cli netlist comparator --sizes $< --limits $(LIMITS) --name comparator_$* --out $@

# The size table comes from `segment-sizer size bootstrap`, which runs ngspice,
# so it is committed and only the netlist is made here.
cells/bootstrap.spice: cells/bootstrap.sizes segment_sizer/bootstrap.py
	$(PYTHON) -m segment_sizer.cli netlist bootstrap --sizes $< --out $@

# LAYOUTS
layouts: build/gds/comparator.gds $(BOUNDARIES:%=build/gds/%.gds) build/gds/bootstrap.gds

# $(call draw,CELL) draws the size table $< as the top cell CELL
define draw
	mkdir -p build/gds build/magic/$(1)
	rm -f $@
	cd build/magic/$(1) && SIZES=$(CURDIR)/$< LIMITS=$(CURDIR)/$(LIMITS) CELL=$(1) GDS=$(CURDIR)/$@ \
		$(MAGIC) $(CURDIR)/layout/comparator.tcl > magic.log 2>&1 || { tail -n 30 magic.log; exit 1; }
	test -s $@
endef

build/gds/comparator.gds: cells/comparator.sizes layout/comparator.tcl layout/common.tcl $(LIMITS)
	$(call draw,comparator)

build/gds/comparator_%.gds: tests/cases/sizes/boundary_%.sizes layout/comparator.tcl layout/common.tcl $(LIMITS)
	$(call draw,comparator_$*)

build/gds/bootstrap.gds: cells/bootstrap.sizes layout/bootstrap.tcl layout/common.tcl
	mkdir -p build/gds build/magic/bootstrap
	rm -f $@
	cd build/magic/bootstrap && SIZES=$(CURDIR)/$< GDS=$(CURDIR)/$@ \
		$(MAGIC) $(CURDIR)/layout/bootstrap.tcl > magic.log 2>&1 || { tail -n 30 magic.log; exit 1; }
	test -s $@

# CHECKS
check: all test signoff

test: $(VENV)/done
	$(VENV)/bin/pytest -q tests

signoff: all
	signoff run signoff/sar7.toml

# CHARACTERISATION
# Long runs outside CI, on the netlist that signoff extracts; their figures go into doc/.
characterise: all
	signoff extract signoff/sar7.toml comparator
	$(VENV_PYTHON) -m segment_sizer.analysis.decision --corner tt --folder build/characterise/decision_tt

clean:
	rm -rf build
