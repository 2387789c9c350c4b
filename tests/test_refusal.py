# ======================================================================
# test_refusal.py : refused corners and Tcl errors end plainly
# ======================================================================

import os
import re
import subprocess
from pathlib import Path

from patched import failing_tests

ROOT = Path(__file__).resolve().parents[1]
CORNER_VARIABLES = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                    "SIGNOFF_TEMP", "SIGNOFF_RES_SCALE", "SIGNOFF_CAP_SCALE", "SIGNOFF_WIRE_SCALE")


def tclsh(script, *arguments, env=None):
    clean = {key: value for key, value in os.environ.items() if key not in CORNER_VARIABLES}
    return subprocess.run(["tclsh", f"scripts/{script}", *arguments], cwd=ROOT, capture_output=True, text=True,
                          env={**clean, **(env or {})}, timeout=120)


def assert_plain(run, message):
    lines = run.stderr.splitlines()
    assert run.returncode == 1, f"exit code {run.returncode}:\n{run.stderr}"
    assert lines and lines[-1] == message, run.stderr
    assert lines == [message], f"more than the message on stderr:\n{run.stderr}"
    assert run.stdout == ""


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def test_corner_that_the_sweep_does_not_serve():
    run = tclsh("sweep.tcl", "-corners", "ss_cold,tt")
    assert_plain(run, "sweep.tcl runs at ss_cold, ff_hot_low, ss_passive_lo and ff_passive_hi, not at tt")


def test_corner_that_drift_settle_does_not_serve(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n.temp 25\n")
    netlist.write_text("* cells\n")
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
           "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "0.70", "SIGNOFF_TEMP": "25",
           "SIGNOFF_RES_SCALE": "1.0", "SIGNOFF_CAP_SCALE": "1.0", "SIGNOFF_WIRE_SCALE": "1.0"}
    run = tclsh("drift_settle.tcl", env=env)
    assert run.returncode == 1, run.stderr
    assert run.stderr.splitlines()[-1] == "drift_settle runs at ff and ss only, not at tt", run.stderr
    assert "while executing" not in run.stderr and "invoked from within" not in run.stderr, run.stderr


def test_uncaught_error_ends_with_its_message():
    run = tclsh("tuning_bench.tcl")
    assert_plain(run, "SIGNOFF_CORNER is not set: run this bench through signoff")


def test_argument_refused_before_any_run():
    run = tclsh("sweep.tcl", "-benches", "osc,loop")
    assert_plain(run, "sweep.tcl: unknown bench loop, not one of osc, div, pump and settle")


# ----------------------------------------------------------------------
# Every bench script takes the refusal and the wrapper from deck.tcl
# ----------------------------------------------------------------------

def test_every_bench_script_sources_deck_first():
    named = set()
    for path in (ROOT / "signoff" / "pll.toml", ROOT / "Makefile"):
        named |= set(re.findall(r"tclsh scripts/(\w+\.tcl)", path.read_text()))
    assert len(named) >= 10, sorted(named)
    for script in sorted(named):
        sources = re.findall(r"^source .*?(\w+\.tcl)\]", (ROOT / "scripts" / script).read_text(), re.M)
        assert sources[:1] == ["deck.tcl"], f"{script} sources {sources}"


# ----------------------------------------------------------------------
# Copy with the old stack trace
# ----------------------------------------------------------------------

def test_stack_trace_restored_is_caught(tmp_path):
    names = ["test_corner_that_the_sweep_does_not_serve", "test_corner_that_drift_settle_does_not_serve",
             "test_uncaught_error_ends_with_its_message", "test_argument_refused_before_any_run"]
    failed = failing_tests(tmp_path, "test_refusal.py", names, ("scripts", "signoff"), "refusal_traced")
    assert failed == set(names)
