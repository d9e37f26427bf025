# cotally library build

PYTHON_BASE ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
HDL21 := .venv-hdl21
PYTHON := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/src

CELLS := $(patsubst cells/%.stick,%,$(wildcard cells/*.stick))
SPICE := $(CELLS:%=build/spice/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
STAGE := scripts/stage

.PHONY: all venv spice gds lef views reference test signoff check clean
.DELETE_ON_ERROR:

all: spice gds lef

# Virtual environments
venv: $(VENV)/.installed $(HDL21)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

$(HDL21)/.installed: requirements-hdl21.txt
	$(PYTHON_BASE) -m venv $(HDL21)
	$(HDL21)/bin/pip install --quiet --disable-pip-version-check -r requirements-hdl21.txt
	touch $@

# Schematic netlists from the cell list
spice: build/spice/.built

build/spice/.built: cells/library.toml spec/template.toml src/cotally/netlist.py src/cotally/threshold.py src/cotally/library.py $(HDL21)/.installed
	@mkdir -p $(@D)
	$(HDL21)/bin/python -m cotally.netlist --out $(@D) $(CELLS)
	touch $@

# Layouts from the stick diagrams
gds: $(GDS)

build/gds/%.gds: cells/%.stick spec/template.toml src/cotally/stick.py src/cotally/template.py $(VENV)/.installed
	@mkdir -p $(@D)
	$(PYTHON) -m cotally.stick --out $(@D) $<

# LEF abstracts from the layouts
lef: build/lef/.built

build/lef/.built: $(GDS) cells/library.toml src/cotally/lef.py
	@mkdir -p $(@D)
	$(PYTHON) -m cotally.lef --gds build/gds --out $(@D) $(CELLS)
	touch $@

# Copy the built views over the committed ones
views: all
	cp $(SPICE) spice/
	cp build/lef/*.lef lef/

# Kit reference areas of the threshold cells
reference: $(VENV)/.installed
	@mkdir -p build
	$(PYTHON) -m cotally.reference | tee build/reference.txt

test: $(VENV)/.installed
	$(STAGE) "unit tests" $(PYTHON) -m pytest -q tests

signoff: all
	$(STAGE) "signoff run" signoff run signoff/cotally.toml

check: venv
	$(STAGE) "netlists, layouts and LEF" $(MAKE) --no-print-directory all
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
