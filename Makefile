# ======================================================================
# Makefile : build, test and run the clock synthesizer
# ======================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/pll.toml

.PHONY: all deps test pytest signoff pending pending-table run loop-full loop-gain drift-settle fixed-control prescaler-mc sweep headroom flow plots lock-plot phase-noise-plot layout-plot lock clean

all: test

# ----------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------
deps:
	@command -v tclsh >/dev/null || { apt-get update -q && apt-get install -y -q tcl; }
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	@command -v iverilog >/dev/null || { echo "iverilog is not on PATH"; exit 1; }
	@command -v verilator >/dev/null || { echo "verilator is not on PATH"; exit 1; }
	@test -d "$(FLOW_HOME)/platforms/asap7" || { echo "FLOW_HOME does not name the OpenROAD flow with asap7"; exit 1; }
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy matplotlib pytest cocotb

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------
test: deps pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "--- signoff/pending"
	@cat signoff/pending

# The datasheet's table of rows not yet met, from signoff/pending
pending-table:
	$(PYTHON) doc/tools/pending_table.py

lock:
	$(SIGNOFF) lock

# ----------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------
run: deps
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	cat build/signoff/pll.sim.loop/spec/table.md

# Whole-transistor lock at one corner, about three hours on one thread;
# run the corners side by side in separate copies of the tree
CORNER ?= tt
loop-full: deps
	$(SIGNOFF) sim $(CONFIG) loop_full --corner $(CORNER)

# Settling runs at the other end of the temperature range from the
# calibration at the corner's own, at the N of the largest gain change
# and of the least room (ff and ss), recorded in doc/drift_settle/;
# LIST=1 lists the runs and makes none of them
drift-settle: deps
	$(if $(LIST),DRIFT_SETTLE_LIST=1 )$(SIGNOFF) sim $(CONFIG) drift_settle --corner $(CORNER)

# Icp x Kvco / N at N = 16, 22 and 28 at -40, 25 and 125 C after one
# calibration at the corner's own temperature, recorded in doc/loop_gain/
loop-gain: deps
	$(SIGNOFF) sim $(CONFIG) loop_gain --corner $(CORNER)

# The ring's drift at fixed control over -40 to 125 C, every band at
# five control voltages at tt, ss and ff and seven temperatures,
# recorded in doc/fixed_control/ with every point in a JSON beside it;
# RING= names another netlist of ring_vco (an earlier commit's) and
# FIXED_OUT its table
RING      ?= spice/ring_vco.sp
FIXED_OUT ?= doc/fixed_control/after.rst
fixed-control: deps
	mkdir -p doc/fixed_control
	$(PYTHON) doc/tools/fixed_control.py --ring $(RING) --out $(FIXED_OUT) \
	  --label "make fixed-control RING=$(RING) on commit $$(git rev-parse --short HEAD)"

# Divider at 7.7 GHz with 20 mismatch seeds at ss; JOBS sets the runs at
# a time, by default every core of the process
JOBS ?=
prescaler-mc: deps
	tclsh scripts/prescaler_mc.tcl ss 20 $(JOBS)

# Shortest benches and the settling run at the cross corners, outside CI
sweep: deps
	tclsh scripts/sweep.tcl
	$(PYTHON) doc/tools/sweep.py --run "make sweep of commit $$(git rev-parse --short HEAD)"

# Highest divider input counted at N = 16 and 27 at tt, ss, ff and the
# cross corners, recorded in doc/headroom.rst; HEADROOM_JOBS sets the
# runs at a time, and HEADROOM_RESUME=1 goes on from the runs in build/
HEADROOM_JOBS   ?= 2
HEADROOM_RESUME ?= 0
headroom: deps
	tclsh scripts/headroom_sweep.tcl -jobs $(HEADROOM_JOBS) -resume $(HEADROOM_RESUME) \
	  -run "make headroom HEADROOM_RESUME=$(HEADROOM_RESUME)"

# Controller through the stock OpenROAD flow, outside sign-off
FLOW_WORK ?= build/flow
flow:
	tclsh flow/run.tcl $(FLOW_WORK)

# Tuning curves of every band at tt, ss and ff, wire scale 1 and 2
PLOTS := build/plots
plots: deps
	mkdir -p $(PLOTS)
	for corner in tt ss ff; do \
	  $(SIGNOFF) sim $(CONFIG) tuning --corner $$corner || exit 1; \
	  cp build/signoff/pll.sim.tuning/spec/tuning/$$corner/tuning.json $(PLOTS)/tuning_$${corner}_1.json || exit 1; \
	  $(SIGNOFF) sim $(CONFIG) tuning --corner $$corner --at wire_scale=2.0 || exit 1; \
	  cp build/signoff/pll.sim.tuning/spec/tuning/$${corner}_wire_scale_2.0/tuning.json $(PLOTS)/tuning_$${corner}_2.json || exit 1; \
	done
	$(PYTHON) doc/tools/plot_tuning.py doc/plots/tuning_curves.png "make plots of commit $$(git rev-parse --short HEAD)" \
	  $(foreach c,tt ss ff,$(c):1 $(PLOTS)/tuning_$(c)_1.json $(c):2 $(PLOTS)/tuning_$(c)_2.json)

# Phase noise by source at ss from the last sign-off run; RUN names it
phase-noise-plot:
	@test -n "$(RUN)" || { echo "name the sign-off run: make phase-noise-plot RUN='...'"; exit 1; }
	$(PYTHON) doc/tools/plot_phase_noise.py build/signoff/pll/spec/pll/ss doc/plots/phase_noise.png "$(RUN)"

# Routed controller of the last sign-off run, or of LAYOUT_WORK; RUN
# names it
LAYOUT_WORK ?= build/signoff/pll/spec/flow/tt/orfs
layout-plot:
	@test -n "$(RUN)" || { echo "name the flow run: make layout-plot RUN='...'"; exit 1; }
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE, the Python with the klayout module, is not set"; exit 1; }
	$(PYTHON_EXE) doc/tools/plot_layout.py $(LAYOUT_WORK) doc/plots/layout.png "$(RUN)"

# Whole-transistor run of the last make loop-full at CORNER against its
# settling run; RUN names that run
VDD_tt := 0.70
VDD_ss := 0.665
VDD_ff := 0.735
lock-plot:
	@test -n "$(RUN)" || { echo "name the loop-full run: make lock-plot RUN='...'"; exit 1; }
	$(PYTHON) doc/tools/plot_lock.py build/signoff/pll.sim.loop_full/spec/loop_full/$(CORNER)/full/lock_wave.txt \
	  build/signoff/pll.sim.loop_full/spec/loop_full/$(CORNER)/settle/settle_wave.txt $(VDD_$(CORNER)) \
	  doc/plots/lock_transient.png "$(RUN)"

clean:
	rm -rf build
