# ------------------------------------------------------------------------
# Makefile    build, benches and checks of orchid_tune
# ------------------------------------------------------------------------
SYSTEM_PYTHON ?= python3
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/orchid_tune.toml
CORNER  ?= tt
RTL     := rtl/tune_ctrl.sv
COSIM   := build/rtl/tune_ctrl_cosim.vvp
GDS     := build/gds/rbank_core.gds
CAP_GDS := build/gds/cap_core.gds
AMP_GDS := build/gds/opamp_fd.gds
MAGIC   := build/extracted/rbank_core.spice
AMP_PEX := build/extracted/opamp_fd.spice
FRINGE  := build/fringe/ready
CORNERS := signoff/orchid_tune.toml crossings/crossings.toml
PDK_ROOT ?= /opt/pdk

.PHONY: all venv rtl preflight layout lef fringe gmid tune sim track-corners crossings datasheet test logic-test check clean

all: rtl layout lef fringe

# ------------------------------------------------------------------------
# builds
# ------------------------------------------------------------------------
# Python packages live in a virtual environment, since a system Python may
# refuse pip.
venv: $(VENV)/ready

$(VENV)/ready:
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy pytest gdstk==1.0.2 matplotlib
	touch $@

rtl: $(COSIM)

$(COSIM): rtl/tune_ctrl_cosim.sv $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/tune_ctrl_cosim.sv $(RTL)

# A wrong image or a missing code model only warns in ngspice and leaves the
# logic dead, so the benches start only once tune_ctrl is seen to run.
preflight: $(COSIM)
	@ngspice -b tests/cases/d_cosim_preflight.sp > build/rtl/preflight.log 2>&1; \
	if grep -q "en rose" build/rtl/preflight.log; then \
	  echo "d_cosim preflight: tune_ctrl runs in Icarus through ngspice"; \
	else \
	  echo "d_cosim preflight failed: ngspice needs XSPICE with d_cosim and Icarus's" \
	       "ivlng support (build/rtl/preflight.log)" >&2; exit 1; \
	fi

gmid: $(VENV)/ready
	$(PYTHON) tools/gmid.py build --out build/gmid

# ------------------------------------------------------------------------
# drawn core
# ------------------------------------------------------------------------
layout: $(GDS) $(CAP_GDS) $(AMP_GDS)

$(GDS): layout/rbank_core.py tools/gen_rbank.py $(VENV)/ready
	$(PYTHON) layout/rbank_core.py $@

$(CAP_GDS): layout/cap_core.py $(VENV)/ready
	$(PYTHON) layout/cap_core.py $@

$(AMP_GDS): layout/opamp_fd.py $(VENV)/ready
	$(PYTHON) layout/opamp_fd.py $@

# The configuration signs off on the netlist made from this one below, so
# Magic's own is asked for with that entry emptied.
$(MAGIC): $(GDS) spice/rbank.spice
	signoff extract -D extracted= signoff/rbank_core.toml rbank_core

$(AMP_PEX): $(AMP_GDS) spice/opamp_fd.spice
	signoff extract signoff/opamp_fd.toml opamp_fd

# Magic's extractions with the poly's perimeter capacitance and the fingers
# merged, one for each corner
fringe: $(FRINGE)

$(FRINGE): $(MAGIC) $(AMP_PEX) tools/core_netlist.py $(CORNERS) signoff/*.limits.toml $(VENV)/ready
	$(PYTHON) tools/core_netlist.py $(MAGIC) 'build/fringe/{corner}/rbank_core_extracted.spice' $(CORNERS)
	$(PYTHON) tools/core_netlist.py $(AMP_PEX) 'build/fringe/{corner}/opamp_fd_extracted.spice' $(CORNERS)
	touch $@

# ------------------------------------------------------------------------
# LEF views of the drawn blocks
# ------------------------------------------------------------------------
BLOCKS   := rbank_core cap_core opamp_fd
LEF      := $(BLOCKS:%=build/lef/%.lef)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# pin directions and uses, every other port inout and analog
rbank_core_PINS := -input "c0 c1 c2 c3 c4 c5 cb0 cb1 cb2 cb3 cb4 cb5" -power vdd -ground vss
cap_core_PINS   := -ground vss
opamp_fd_PINS   := -input pd -power vdd -ground vss

lef: $(LEF)

build/lef/rbank_core.lef: spice/rbank.spice
build/lef/cap_core.lef:   spice/cap_core.spice
build/lef/opamp_fd.lef:   spice/opamp_fd.spice

$(LEF): build/lef/%.lef: build/gds/%.gds tools/lef_write.tcl
	mkdir -p build/lef
	magic -dnull -noconsole -rcfile $(MAGIC_RC) tools/lef_write.tcl $* $< \
	  $(filter %.spice,$^) $@ $($*_PINS) < /dev/null > build/lef/$*.log 2>&1 || \
	  { cat build/lef/$*.log; exit 1; }

# pictures of the drawn cores for the datasheet, by KLayout's own Python
PYTHON_EXE ?= python3

doc/rbank_core_layout.png: SIZE := 560 700
doc/cap_core_layout.png:   SIZE := 720 500
doc/opamp_fd_layout.png:   SIZE := 600 500

$(BLOCKS:%=doc/%_layout.png): doc/%_layout.png: build/gds/%.gds
	$(PYTHON_EXE) -c 'import sys, klayout.lay as lay; view = lay.LayoutView(); \
	view.load_layout(sys.argv[1], 0); view.load_layer_props(sys.argv[3]); view.max_hier(); \
	view.zoom_fit(); view.save_image(sys.argv[2], int(sys.argv[4]), int(sys.argv[5]))' \
	$< $@ $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp $(SIZE)

# ------------------------------------------------------------------------
# benches
# ------------------------------------------------------------------------
# The whole macro wakes, tunes and filters at one corner, nominal sample
# (CORNER=slow or fast for the others), without the case of a pd pulse.
tune: preflight layout fringe
	signoff sim $(CONFIG) tune --corner $(CORNER) --at pulse=0 --samples 0 > build/tune.log 2>&1 || \
	  { cat build/tune.log; exit 1; }
	@$(PYTHON) tools/tune_summary.py build/tune.log

# One bench at one corner: make sim BENCH=thd CORNER=slow
sim: preflight layout fringe
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# In-use tracking at the slow and fast corners, recorded in the design review
track-corners: preflight layout fringe
	signoff sim $(CONFIG) track --corner slow --at use=1 > build/track-slow.log 2>&1 || \
	  { cat build/track-slow.log; exit 1; }
	@cat build/track-slow.log
	signoff sim $(CONFIG) track --corner fast --at use=1 > build/track-fast.log 2>&1 || \
	  { cat build/track-fast.log; exit 1; }
	@cat build/track-fast.log

# Each block's shortest bench and the tune bench at the crossings of the
# specification's ranges, once, outside CI
CROSSING_BENCHES := bank loop compare startup standby opamp_start tune
CROSSING_CASES   := slow_hot,fast_hot_low,fast_cold_high,passives_high,passives_low,analog_high,logic_high

# A missed row fails the target, but only after the table is written, since
# the table records the cases that miss.
crossings: preflight layout fringe
	mkdir -p build/crossings
	status=0; \
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CASES) \
	  --samples 0 -j 6 --out build/crossings/run > build/crossings/run.log 2>&1 || status=1; \
	cat build/crossings/run.log; \
	$(PYTHON) tools/crossings.py crossings/crossings.toml build/crossings/run \
	  build/crossings/run.log doc/crossings.rst || exit 1; \
	exit $$status

# Datasheet curves and its figure table, from the last signoff run of the
# macro (make check); RUN_NAME names that run in the captions
RUN_NAME ?= the last make check
datasheet: $(VENV)/ready
	$(PYTHON) tools/datasheet_plots.py $(CONFIG) build/signoff/orchid_tune doc "$(RUN_NAME)"

# ------------------------------------------------------------------------
# checks
# ------------------------------------------------------------------------
test: logic-test $(VENV)/ready
	$(PYTHON) -m pytest -q tests

logic-test:
	python3 tools/logic_bench.py --strict --out build/logic

# Every configuration runs, and a failure of one does not hide the next.
# The drawn blocks' configurations run side by side, each log printed whole
# once all three have ended, and the macro's, whose benches fill every core,
# runs after them.
DRAWN := rbank_core cap_core opamp_fd

check: preflight fringe lef test
	mkdir -p build/check
	status=0; jobs=""; \
	for name in $(DRAWN); do \
	  signoff run signoff/$$name.toml > build/check/$$name.log 2>&1 & jobs="$$jobs $$!"; \
	done; \
	for job in $$jobs; do wait $$job || status=1; done; \
	for name in $(DRAWN); do cat build/check/$$name.log; done; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

clean:
	rm -rf build spec

# ------------------------------------------------------------------------
# real-number model
# ------------------------------------------------------------------------
MODEL_SOURCES := model/orchid_tune_model_tb.sv model/orchid_tune_model.sv model/rbank_model.sv \
                 model/replica_model.sv model/biquad_model.sv $(RTL)
MODEL_IMAGE   := build/model/orchid_tune_model_tb.vvp

.PHONY: model drift sweep

model: $(MODEL_IMAGE)

$(MODEL_IMAGE): $(MODEL_SOURCES)
	mkdir -p build/model
	iverilog -g2012 -o $@ $(MODEL_SOURCES)

# ------------------------------------------------------------------------
# tune_ctrl through the stock flow
# ------------------------------------------------------------------------
.PHONY: flow

# Two cores at most, since the machine is shared with the ngspice benches.
flow:
	python3 tools/flow_bench.py build/flow/orfs

# ------------------------------------------------------------------------
# model records too long for CI
# ------------------------------------------------------------------------
# Tuned at -40 C and 27 C, then warmed to 105 C without a retune (tt, 1.8 V)
drift: preflight layout fringe
	signoff sim signoff/model_runs.toml model_drift --corner tt --samples 0 -j 1 \
	  --out build/drift > build/drift.log 2>&1 || { cat build/drift.log; exit 1; }
	@cat build/drift.log

# Tuned cutoff over RC products of 0.70 to 1.40 (tt), into doc/model_sweep.*
sweep: preflight layout fringe $(VENV)/ready
	signoff sim signoff/model_runs.toml model_sweep --corner tt --samples 0 -j 1 \
	  --out build/sweep > build/sweep.log 2>&1 || { cat build/sweep.log; exit 1; }
	@cat build/sweep.log
