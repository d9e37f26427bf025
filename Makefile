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

.PHONY: all venv spice gds lef extract char lib verilog platform block rings dense views reference kit compare restore study test signoff check clean
.DELETE_ON_ERROR:

LOGIC := $(shell $(PYTHON_BASE) -c "import tomllib; c = tomllib.load(open('cells/library.toml', 'rb')); print(' '.join(n for n in '$(CELLS)'.split() if c[n]['function'] not in ('tap', 'fill')))")
LIBS := build/lib/cotally_typ_1p20V_25C.lib build/lib/cotally_slow_1p08V_125C.lib

BLOCK := build/block/results/ihp-sg13g2/cotally_block/base
CORES := $(shell nproc)
KIT_LIBS := build/kit/lib/cotally_kit_typ_1p20V_25C.lib build/kit/lib/cotally_kit_slow_1p08V_125C.lib
KIT_CELLS = $$(cat build/kit/cells.txt)

all: spice gds lef lib verilog block rings reference compare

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

# Extracted netlists, which the characteriser simulates
extract: build/extracted/.built

build/extracted/.built: $(GDS) spice/*.spice signoff/cotally.toml
	@mkdir -p $(@D)
	signoff extract signoff/cotally.toml $(CELLS)
	touch $@

# Tables at every corner of the specification
char: build/char/.built

build/char/.built: build/extracted/.built src/cotally/characterise.py src/cotally/logic.py cells/library.toml signoff/cotally.limits.toml
	$(STAGE) "characterisation" $(PYTHON) -m cotally.characterise --out build/char $(LOGIC)
	touch $@

# Liberty and Verilog views
lib: $(LIBS)

$(LIBS) &: build/char/.built src/cotally/liberty.py build/lef/.built
	$(PYTHON) -m cotally.liberty --results build/char --lef build/lef --out build/lib $(CELLS)

verilog: build/verilog/cotally.v

build/verilog/cotally.v: build/lib/cotally_typ_1p20V_25C.lib src/cotally/verilog.py src/cotally/logic.py cells/library.toml
	@mkdir -p $(@D)
	$(PYTHON) -m cotally.verilog --lib build/lib/cotally_typ_1p20V_25C.lib --out build/verilog $(CELLS)

# OpenROAD platform parts from the template
platform: build/platform/.built

build/platform/.built: spec/template.toml src/cotally/platform.py lef/*.lef $(VENV)/.installed
	$(PYTHON) -m cotally.platform --lef lef --out $(@D) $(CELLS)
	touch $@

# Test block, placed and routed with the cells as drawn
block: $(BLOCK)/6_final.gds

build/block/cotally_block.v: src/cotally/rings.py lef/*.lef benches/ring_inputs.toml $(VENV)/.installed
	$(PYTHON) -m cotally.rings --out $(@D)

$(BLOCK)/6_final.gds: build/block/cotally_block.v build/platform/.built $(GDS) lib/cotally_typ_1p20V_25C.lib flow/platform/* flow/designs/block/* flow/designs/place_loop.tcl flow/designs/untouched.mk
	$(STAGE) "place and route" $(MAKE) --no-print-directory -C build/block -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/flow/designs/block/config.mk COTALLY_ROOT=$(CURDIR) WORK_HOME=$(CURDIR)/build/block \
	  NUM_CORES=$(CORES)

# Standalone rings, each placed and routed in its own run folder, two at a time on half the cores each
RINGS := maj3 th35 xor2
RING_ROUTED := $(RINGS:%=build/rings/ring_%.routed)
RING_JOBS := $(if $(filter 1,$(CORES)),1,2)
RING_CORES := $(shell echo $$(( $(CORES) / 2 > 1 ? $(CORES) / 2 : 1 )))

KIT_RING_ROUTED := $(RINGS:%=build/kit_rings/ring_kit_%.routed)

# Keep the ring netlists, which the ring bench reads after the flow
.SECONDARY: $(RINGS:%=build/rings/ring_%.v) $(RINGS:%=build/kit_rings/ring_kit_%.v)

# Run two flows at once. Each flow's own make gets -j1, since the flow scripts' Makefile fails when it inherits -j2.
rings:
	$(MAKE) --no-print-directory -j$(RING_JOBS) $(RING_ROUTED) $(KIT_RING_ROUTED)

build/rings/ring_%.v: src/cotally/rings.py lef/*.lef spice/*.spice benches/ring_inputs.toml $(VENV)/.installed
	$(PYTHON) -m cotally.rings --standalone cot_$*_1 --out $(@D)

build/rings/ring_%.routed: build/rings/ring_%.v build/platform/.built $(GDS) lib/cotally_typ_1p20V_25C.lib flow/platform/* flow/designs/ring/* flow/designs/place_loop.tcl flow/designs/untouched.mk
	@mkdir -p build/rings/ring_$*
	$(STAGE) "place and route of ring_$*" $(MAKE) --no-print-directory -j1 -C build/rings/ring_$* -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/flow/designs/ring/config.mk COTALLY_ROOT=$(CURDIR) WORK_HOME=$(CURDIR)/build/rings/ring_$* \
	  RING=$* NUM_CORES=$(RING_CORES)
	touch $@

# Kit reference rings, each placed and routed on the kit's own platform
build/kit_rings/ring_kit_%.v: src/cotally/kit_rings.py src/cotally/rings.py src/cotally/equal_load.py src/cotally/kit.py reference/*.v benches/ring_inputs.toml $(VENV)/.installed
	$(PYTHON) -m cotally.kit_rings --out $(@D) $*

build/kit_rings/ring_kit_%.routed: build/kit_rings/ring_kit_%.v flow/designs/kit_ring/* flow/designs/place_loop.tcl flow/designs/ring/constraint.sdc flow/designs/untouched.mk
	@mkdir -p build/kit_rings/ring_kit_$*
	$(STAGE) "place and route of ring_kit_$*" $(MAKE) --no-print-directory -j1 -C build/kit_rings/ring_kit_$* \
	  -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/flow/designs/kit_ring/config.mk COTALLY_ROOT=$(CURDIR) \
	  WORK_HOME=$(CURDIR)/build/kit_rings/ring_kit_$* RING=$* NUM_CORES=$(RING_CORES)
	touch $@

# Dense multiplier, placed and routed once for each router seed, by hand and not in the build
SEEDS := 1 2 3
DENSE_RUNS := build/dense
DENSE_CORES := $(CORES)
ROUTE_LOG := logs/ihp-sg13g2/multiplier/base/5_2_route.log

# Final violation count and wire length of a route log
ROUTE_FIGURES := '/DRT-0199/ { count = $$NF + 0 } /DRT-0198/ { final = count } \
  final != "" && wire == "" && /^Total wire length = / { wire = $$5 } END { if (final == "") exit 1; print final, wire }'

build/dense/multiplier.v: src/cotally/multiplier.py $(VENV)/.installed
	$(PYTHON) -m cotally.multiplier --bits 8 --out $@

# Empty each seed's folder first, since the flow does not remake its steps when SC_LEF points at other cells.
dense: build/dense/multiplier.v build/platform/.built
	@for seed in $(SEEDS); do \
	  rm -rf $(DENSE_RUNS)/seed_$$seed && mkdir -p $(DENSE_RUNS)/seed_$$seed && \
	  $(STAGE) "place and route of seed $$seed" $(MAKE) --no-print-directory -j1 -C $(DENSE_RUNS)/seed_$$seed \
	    -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/designs/multiplier/config.mk COTALLY_ROOT=$(CURDIR) \
	    WORK_HOME=$(abspath $(DENSE_RUNS))/seed_$$seed SEED=$$seed NUM_CORES=$(DENSE_CORES) route || exit 1; \
	done
	@total=0; \
	for seed in $(SEEDS); do \
	  log=$(DENSE_RUNS)/seed_$$seed/$(ROUTE_LOG); \
	  figures=$$(awk $(ROUTE_FIGURES) $$log) || { echo "dense: $$log has no final violation count" >&2; exit 1; }; \
	  set -- $$figures; \
	  echo "dense: seed $$seed: $$1 violations, $$2 um of wire"; \
	  total=$$((total + $$1)); \
	done; \
	echo "dense: $$total violations over seeds $(SEEDS)"

# Copy the built views over the committed ones
views: spice gds lef lib verilog reference
	cp build/spice/*.spice spice/
	cp build/lef/*.lef lef/
	cp $(LIBS) lib/
	mkdir -p verilog && cp build/verilog/cotally.v verilog/
	cp build/reference/*.v reference/

# Area and delay maps of each threshold function's complement onto the kit's cells
reference: build/reference/.built

build/reference/.built: src/cotally/reference.py src/cotally/sta.py cells/library.toml $(VENV)/.installed
	@mkdir -p $(@D)
	$(PYTHON) -m cotally.reference --out $(@D) | tee build/reference.txt
	touch $@

# Kit cells of the references, extracted and characterised on a 3 x 3 grid
kit: $(KIT_LIBS)

build/kit/cells.txt: reference/*.v src/cotally/equal_load.py src/cotally/kit.py $(VENV)/.installed
	@mkdir -p $(@D)
	$(PYTHON) -m cotally.equal_load --list-kit-cells --out build/compare > $@

build/kit/.extracted: build/kit/cells.txt build/extracted/.built
	signoff extract signoff/cotally.toml $(KIT_CELLS)
	touch $@

build/kit/char/.built: build/kit/.extracted src/cotally/characterise.py src/cotally/kit.py src/cotally/logic.py signoff/cotally.limits.toml
	$(STAGE) "kit characterisation" $(PYTHON) -m cotally.characterise --kit --out build/kit/char $(KIT_CELLS)
	touch $@

$(KIT_LIBS) &: build/kit/char/.built src/cotally/liberty.py src/cotally/kit.py
	$(PYTHON) -m cotally.kit --results build/kit/char --extracted build/extracted --out build/kit/lib $(KIT_CELLS)

# Equal-load tables of every cell beside its kit reference
compare: build/compare/equal_load.md

build/compare/equal_load.md: $(KIT_LIBS) $(LIBS) build/lef/.built $(BLOCK)/6_final.gds src/cotally/equal_load.py src/cotally/sta.py src/cotally/spef.py reference/*.v
	$(STAGE) "equal-load comparison" $(PYTHON) -m cotally.equal_load

# Full chain of cot_th35_1 against one restored after three devices, at ss
restore: build/spice/.built
	$(HDL21)/bin/python -m cotally.netlist --out build/spice --restore-after 3 cot_th35_1
	$(PYTHON) -m cotally.restore --spice build/spice cot_th35_1 | tee build/restore.txt

# Speed and area study of the CPL cells against the kit, by hand and not in the build
study: build/extracted/.built build/kit/.extracted build/extracted/sg13g2_nand2_1.spice $(HDL21)/.installed
	$(STAGE) "speed and area study" $(PYTHON) -m cotally.study | tee build/study.txt

# The NAND2 that closes a kit ring whose stage does not invert
build/extracted/sg13g2_nand2_1.spice: build/extracted/.built
	signoff extract signoff/cotally.toml sg13g2_nand2_1

test: $(VENV)/.installed
	$(STAGE) "unit tests" $(PYTHON) -m pytest -q tests

signoff: all
	$(STAGE) "signoff run" signoff run signoff/cotally.toml
	$(STAGE) "signoff run of the rings" signoff run signoff/rings.toml

# Each stage logs its own wall time
check:
	$(STAGE) "installs" $(MAKE) --no-print-directory venv
	$(STAGE) "netlists, layouts, LEF, extraction and maps" $(MAKE) --no-print-directory spice gds lef extract reference
	$(MAKE) --no-print-directory all
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
