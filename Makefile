PYTHON ?= python3
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

DAC_CELLS := cdac5 cdac6 cdac7 cdac8
DAC_SOURCES := $(wildcard segment_sizer/dac/*.py) segment_sizer/kit.py segment_sizer/equations/sampling.py segment_sizer/equations/kitdata.py

.PHONY: all netlists layouts views check test ring-check signoff characterise clean

all: $(VENV)/done netlists layouts views

$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --upgrade pip
	$(VENV_PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# NETLISTS
netlists: cells/comparator.spice $(DAC_CELLS:%=build/dac/%.spice)

# The netlister needs only the standard library, so a fault copy can rebuild
# without the virtual environment.
cells/comparator.spice: cells/comparator.sizes segment_sizer/comparator.py
	$(PYTHON) -m segment_sizer.cli netlist comparator --sizes $< --out $@

# The compiler writes the netlist, GDS and LEF of one size together. It runs as a
# module from the project's root so that a patched copy runs its own sources.
build/dac/cdac%.spice: $(DAC_SOURCES) $(VENV)/done
	$(VENV_PYTHON) -m segment_sizer.cli dac --bits $* --out-dir build/dac

build/dac/cdac%.gds build/dac/cdac%.lef: build/dac/cdac%.spice
	test -s $@

# LAYOUTS
layouts: build/gds/comparator.gds $(DAC_CELLS:%=build/gds/%.gds)

build/gds/cdac%.gds: build/dac/cdac%.gds
	mkdir -p build/gds
	cp $< $@

build/gds/comparator.gds: layout/comparator.tcl cells/comparator.sizes
	mkdir -p build/gds build/magic/comparator
	rm -f $@
	cd build/magic/comparator && SIZES=$(CURDIR)/cells/comparator.sizes GDS=$(CURDIR)/$@ $(MAGIC) $(CURDIR)/layout/comparator.tcl > magic.log 2>&1 || { tail -n 30 magic.log; exit 1; }
	test -s $@

# VIEWS
views: $(DAC_CELLS:%=build/lef/%.lef)

build/lef/cdac%.lef: build/dac/cdac%.lef
	mkdir -p build/lef
	cp $< $@

# CHECKS
check: all test ring-check signoff

test: $(VENV)/done
	$(VENV)/bin/pytest -q tests

# The ring check reads the GDS that the compiler drew, so it needs no extraction.
ring-check: layouts
	$(VENV_PYTHON) -m segment_sizer.dac.ring $(DAC_CELLS:%=build/gds/%.gds)

signoff: all
	signoff run signoff/sar7.toml

# CHARACTERISATION
# Long runs outside CI, on the netlist that signoff extracts; their figures go into doc/.
characterise: all
	signoff extract signoff/sar7.toml comparator $(DAC_CELLS)
	$(VENV_PYTHON) -m segment_sizer.dac.proof $(DAC_CELLS:cdac%=--bits %) --folder build/characterise/dac_proof --pending signoff/pending
	$(VENV_PYTHON) -m segment_sizer.analysis.decision --corner tt --folder build/characterise/decision_tt

clean:
	rm -rf build
