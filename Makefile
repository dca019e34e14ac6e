PYTHON ?= python3
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

DAC_CELLS := cdac5 cdac6 cdac7 cdac8
DAC_SOURCES := $(wildcard segment_sizer/dac/*.py) segment_sizer/kit.py segment_sizer/equations/sampling.py segment_sizer/equations/kitdata.py

.PHONY: all netlists layouts views check test ring-check equations signoff characterise size clean

all: $(VENV)/done netlists layouts views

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
NETLISTER := segment_sizer/kit.py segment_sizer/numbers.py segment_sizer/tables.py segment_sizer/cli.py

netlists: cells/comparator.spice $(BOUNDARIES:%=build/spice/%.spice) $(DAC_CELLS:%=build/dac/%.spice) cells/bootstrap.spice

# The netlister needs only the standard library, so a fault copy can rebuild
# without the virtual environment.
cells/comparator.spice: cells/comparator.sizes $(LIMITS) segment_sizer/comparator.py $(NETLISTER)
	$(PYTHON) -m segment_sizer.cli netlist comparator --sizes $< --limits $(LIMITS) --out $@

build/spice/comparator_%.spice: tests/cases/sizes/boundary_%.sizes $(LIMITS) segment_sizer/comparator.py $(NETLISTER)
	$(PYTHON) -m segment_sizer.cli netlist comparator --sizes $< --limits $(LIMITS) --name comparator_$* --out $@

# The size table comes from `segment-sizer size bootstrap`, which runs ngspice,
# so it is committed and only the netlist is made here.
cells/bootstrap.spice: cells/bootstrap.sizes segment_sizer/bootstrap.py $(NETLISTER)
	$(PYTHON) -m segment_sizer.cli netlist bootstrap --sizes $< --out $@

# The compiler writes the netlist, GDS and LEF of one size together. It runs as a
# module from the project's root so that a patched copy runs its own sources.
build/dac/cdac%.spice: $(DAC_SOURCES) $(VENV)/done
	$(VENV_PYTHON) -m segment_sizer.cli dac --bits $* --out-dir build/dac

build/dac/cdac%.gds build/dac/cdac%.lef: build/dac/cdac%.spice
	test -s $@

# LAYOUTS
layouts: build/gds/comparator.gds $(BOUNDARIES:%=build/gds/%.gds) $(DAC_CELLS:%=build/gds/%.gds) build/gds/bootstrap.gds

build/gds/cdac%.gds: build/dac/cdac%.gds
	mkdir -p build/gds
	cp $< $@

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

# VIEWS
views: $(DAC_CELLS:%=build/lef/%.lef)

build/lef/cdac%.lef: build/dac/cdac%.lef
	mkdir -p build/lef
	cp $< $@

# CHECKS
check: all test ring-check equations signoff

test: $(VENV)/done
	$(VENV)/bin/pytest -q tests

# The design equations against ngspice at tt and one extreme corner; a miss must be on signoff/pending.
equations: all
	signoff extract signoff/sar7.toml comparator
	$(VENV_PYTHON) -m segment_sizer.equations.check --corner tt --corner ss_125_1v62 --pending signoff/pending

# The ring check reads the GDS that the compiler drew, so it needs no extraction.
ring-check: layouts
	$(VENV_PYTHON) -m segment_sizer.dac.ring $(DAC_CELLS:%=build/gds/%.gds)

signoff: all
	signoff run signoff/sar7.toml

# CHARACTERISATION
# Probability-of-one transient noise of the extracted comparator at the two points that
# doc/comparator.md records, with the known-input and second-stage runs beside them. It
# runs four ngspice processes for about an hour and is not part of check.
CHARACTERISE_POINTS ?= tt:devices:0.9 ss_125_1v62:devices:0.6525 tt:input:0.9 ss_125_1v62:input:0.6525 tt:stage:0.9

characterise: all
	signoff extract signoff/sar7.toml comparator $(DAC_CELLS)
	$(VENV_PYTHON) -m segment_sizer.dac.proof $(DAC_CELLS:cdac%=--bits %) --folder build/characterise/dac_proof --pending signoff/pending
	$(VENV_PYTHON) -m segment_sizer.analysis.decision --corner tt --folder build/characterise/decision_tt
	$(VENV_PYTHON) -m segment_sizer.equations.check --pending signoff/pending --folder build/characterise/equations --tables doc/equations_tables.md
	$(VENV_PYTHON) -m segment_sizer.equations.comparator_check --corner tt --fit-gamma --energy --folder build/characterise/comparator_tt
	$(VENV_PYTHON) -m segment_sizer.analysis.characterise $(CHARACTERISE_POINTS) --jobs 4

# SIZING
# The optimiser rewrites cells/comparator.sizes and cells/comparator.spice from
# cells/comparator.spec, with four ngspice processes at most, so neither all nor check
# runs it. Its rounds and report go to build/optimise.
size: $(VENV)/done
	$(VENV_PYTHON) -m segment_sizer.cli size comparator --spec cells/comparator.spec --jobs 4

clean:
	rm -rf build
