# ------------------------------------------------------------------------
# Makefile    build, benches and checks of orchid_tune
# ------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/orchid_tune.toml
CORNER  ?= tt
RTL     := rtl/tune_ctrl.sv
COSIM   := build/rtl/tune_ctrl_cosim.vvp

.PHONY: all rtl fringe gmid layout extract tune sim test logic-test check clean

all: rtl fringe

# ------------------------------------------------------------------------
# builds
# ------------------------------------------------------------------------
rtl: $(COSIM)

$(COSIM): rtl/tune_ctrl_cosim.sv $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/tune_ctrl_cosim.sv $(RTL)

# bank netlist with the poly's perimeter capacitance, for the benches
FRINGE := build/fringe/rbank_core.spice

fringe: $(FRINGE)

$(FRINGE): spice/rbank.spice tools/fringe.py
	mkdir -p build/fringe
	$(PYTHON) tools/fringe.py spice/rbank.spice $@

gmid:
	$(PYTHON) tools/gmid.py build --out build/gmid

# ------------------------------------------------------------------------
# drawn core
# ------------------------------------------------------------------------
VENV       := build/venv
GDSTK      := $(VENV)/gdstk-1.0.2
GDS        := build/gds/rbank_core.gds
PYTHON_EXE ?= python3

layout: $(GDS)

$(GDSTK):
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q gdstk==1.0.2
	touch $@

$(GDS): tools/layout_rbank.py tools/gen_rbank.py $(GDSTK)
	$(VENV)/bin/python tools/layout_rbank.py $@

# Magic's extraction of the core, with the poly's perimeter capacitance added
# at the res/cap setting of each corner of the locked limits
EXTRACTED := $(foreach corner,tt slow fast,build/fringe/$(corner)/rbank_core_extracted.spice)

extract: $(EXTRACTED)

# The configuration signs off on the netlist made here, so Magic's own is
# asked for with that entry emptied.
build/extracted/rbank_core.spice: $(GDS) spice/rbank.spice
	signoff extract -D extracted= signoff/rbank_core.toml rbank_core

build/fringe/tt/rbank_core_extracted.spice: build/extracted/rbank_core.spice tools/fringe.py
	mkdir -p $(@D)
	$(PYTHON) tools/fringe.py $< $@ typical

build/fringe/slow/rbank_core_extracted.spice: build/extracted/rbank_core.spice tools/fringe.py
	mkdir -p $(@D)
	$(PYTHON) tools/fringe.py $< $@ high

build/fringe/fast/rbank_core_extracted.spice: build/extracted/rbank_core.spice tools/fringe.py
	mkdir -p $(@D)
	$(PYTHON) tools/fringe.py $< $@ low

# picture of the core for the datasheet, drawn by KLayout's own Python
doc/rbank_core_layout.png: $(GDS)
	$(PYTHON_EXE) -c 'import sys, klayout.lay as lay; view = lay.LayoutView(); \
	view.load_layout(sys.argv[1], 0); view.load_layer_props(sys.argv[3]); view.max_hier(); \
	view.zoom_fit(); view.save_image(sys.argv[2], 560, 700)' \
	$(GDS) $@ $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# ------------------------------------------------------------------------
# benches
# ------------------------------------------------------------------------
# The whole macro wakes, tunes and filters at one corner (CORNER=slow or fast for the others).
tune: rtl fringe
	signoff sim $(CONFIG) tune --corner $(CORNER)

# One bench at one corner: make sim BENCH=thd CORNER=slow
sim: rtl fringe
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------
# checks
# ------------------------------------------------------------------------
test: logic-test
	$(PYTHON) -m pytest -q tests

logic-test:
	$(PYTHON) tests/logic/run.py

check: rtl fringe test
	signoff run $(CONFIG)

clean:
	rm -rf build spec
