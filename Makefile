# ======================================================================
# Makefile : build, test and run the clock synthesizer
# ======================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/pll.toml

.PHONY: all deps test pytest signoff pending run loop-full prescaler-mc sweep plots lock-plot lock clean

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

lock:
	$(SIGNOFF) lock

# ----------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------
run: deps
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	cat build/signoff/pll.sim.loop/spec/table.md

loop-full: deps
	$(SIGNOFF) sim $(CONFIG) loop_full --corner tt

# Divider at 7.7 GHz with 20 mismatch seeds at ss; JOBS sets the runs at
# a time, by default every core of the process
JOBS ?=
prescaler-mc: deps
	tclsh scripts/prescaler_mc.tcl ss 20 $(JOBS)

# Shortest benches and the settling run at the cross corners, outside CI
sweep: deps
	tclsh scripts/sweep.tcl
	$(PYTHON) scripts/sweep.py --run "make sweep of commit $$(git rev-parse --short HEAD)"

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
	$(PYTHON) scripts/plot_tuning.py doc/plots/tuning_curves.png "make plots of commit $$(git rev-parse --short HEAD)" \
	  $(foreach c,tt ss ff,$(c):1 $(PLOTS)/tuning_$(c)_1.json $(c):2 $(PLOTS)/tuning_$(c)_2.json)

# Settling run of the last sign-off run at tt; RUN names that run
lock-plot:
	@test -n "$(RUN)" || { echo "name the sign-off run: make lock-plot RUN='...'"; exit 1; }
	$(PYTHON) scripts/plot_lock.py build/signoff/pll/spec/loop/tt/settle/settle_wave.txt 0.70 \
	  doc/plots/lock_transient.png "$(RUN)"

clean:
	rm -rf build
