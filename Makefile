# ======================================================================
# Makefile : build, test and run the clock synthesizer
# ======================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/pll.toml

.PHONY: all deps test pytest signoff pending run loop-full lock clean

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

clean:
	rm -rf build
