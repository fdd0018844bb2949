# ------------------------------------------------------------------------
# Makefile    build, benches and checks of orchid_tune
# ------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/orchid_tune.toml
CORNER  ?= tt
RTL     := rtl/tune_ctrl.sv
COSIM   := build/rtl/tune_ctrl_cosim.vvp

.PHONY: all rtl fringe gmid tune sim test logic-test check clean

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
