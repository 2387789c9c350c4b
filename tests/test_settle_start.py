# ======================================================================
# test_settle_start.py : settling deck's clock sources at the start
# ======================================================================

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from patched import failing_tests

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "loop_settle.sp"
VDD = 0.7
FREF = 250e6


def source(name, text=None):
    """A B source's expression from the deck, as a function of time and
    the divided phase."""
    text = DECK.read_text() if text is None else text
    found = re.search(rf"^{name}\s+\S+\s+\S+\s+V=(.*)$", text, re.MULTILINE)
    assert found, f"bench/loop_settle.sp has no {name} line"
    expression = found.group(1)
    for key, value in {"{vdd/2}": f"({VDD / 2})", "{fref}": f"({FREF})", "{pstep}": "0",
                       "{tstep}": "1", "v(phase)": "phase"}.items():
        expression = expression.replace(key, value)
    expression = re.sub(r"(\d+(?:\.\d+)?)p\b", r"(\1e-12)", expression)
    expression = re.sub(r"(\d+(?:\.\d+)?)n\b", r"(\1e-9)", expression)
    namespace = {"tanh": np.tanh, "sin": np.sin, "pi": math.pi, "min": np.minimum, "max": np.maximum}
    return lambda time, phase=0.0: eval(expression, namespace, {"time": time, "phase": phase})


def bare(time, phase=0.0):
    return VDD / 2 * (1 + np.tanh(60 * np.sin(2 * np.pi * (phase + FREF * time - 0.5))))


@pytest.mark.parametrize("name", ["Bref", "Bedges"])
@pytest.mark.parametrize("phase", [-0.2, -0.05, -1e-4, 0.0, 1e-4, 0.05, 0.2])
def test_both_clocks_start_low_and_rise_first_at_their_edge(name, phase):
    wave = source(name)
    if name == "Bref":
        phase = 0.0
    early = np.arange(0, 1e-9, 1e-12)
    assert np.all(wave(early, phase) < 0.01 * VDD)
    # from 1 ns the source is the bare sine through tanh
    late = np.arange(1e-9, 12e-9, 1e-12)
    assert np.allclose(wave(late, phase), bare(late, phase), atol=1e-12)


def test_a_source_without_the_hold_starts_at_half_the_supply():
    text = DECK.read_text().replace("-120*max(1-time/1n,0)", "")
    assert abs(source("Bref", text)(np.array([0.0]))[0] - VDD / 2) < 1e-6


# ----------------------------------------------------------------------
# Step ceiling
# ----------------------------------------------------------------------

def ceiling(tmp_path, header_text):
    text = (ROOT / "scripts" / "loop_common.tcl").read_text()
    proc = re.search(r"^proc settle_ceiling .*?^}$", text, re.M | re.S)
    assert proc, "scripts/loop_common.tcl has no proc settle_ceiling"
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    script = f"{proc.group(0)}\nputs [settle_ceiling [dict create header {header}]]\n"
    return subprocess.run(["tclsh", "/dev/stdin"], input=script, capture_output=True, text=True)


@pytest.mark.parametrize("models, expected", [("TT", 6e-12), ("SS", 6e-12), ("FF", 5e-12)])
def test_the_fast_models_take_the_lower_ceiling(tmp_path, models, expected):
    run = ceiling(tmp_path, f"* corner\n.include /pdk/models/7nm_{models}.pm\n.temp 25\n")
    assert run.returncode == 0, run.stderr
    assert float(run.stdout) == pytest.approx(expected)


def test_a_header_without_models_is_refused(tmp_path):
    run = ceiling(tmp_path, "* corner\n.temp 25\n")
    assert run.returncode != 0
    assert "includes no model file" in run.stderr


def test_the_deck_takes_its_ceiling_from_the_run_control():
    assert re.search(r"^\.tran\s+2p\s+\{tstop\}\s+0\s+\{ceiling\}\s*$", DECK.read_text(), re.M)


# ----------------------------------------------------------------------
# Ceiling that the run control cannot set
# ----------------------------------------------------------------------

def settle_deck(tmp_path, body):
    """settle_deck of the run control on the given deck text, with the
    oscillator table and the composition stubbed."""
    text = (ROOT / "scripts" / "loop_common.tcl").read_text()
    procs = [re.search(rf"^proc {name} .*?^}}$", text, re.M | re.S) for name in ("settle_ceiling", "settle_deck")]
    assert all(procs), "scripts/loop_common.tcl lacks settle_ceiling or settle_deck"
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.include /pdk/models/7nm_TT.pm\n.temp 25\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(body)
    script = "\n".join([
        "namespace eval deck {}",
        f"proc deck::body {{path}} {{ return [read [open {deck}]] }}",
        "proc deck::python {args} { return {0,4e9, 0.7,8e9} }",
        "proc deck::compose {corner title body params} { return \"[dict get $params ceiling]\\n$body\" }",
        *[proc.group(0) for proc in procs],
        f"puts [settle_deck [dict create header {header}] title curve 0 {{}}]",
    ])
    return subprocess.run(["tclsh", "/dev/stdin"], input=script, capture_output=True, text=True)


def test_the_run_control_sets_the_ceiling_of_the_deck(tmp_path):
    run = settle_deck(tmp_path, DECK.read_text())
    assert run.returncode == 0, run.stderr
    assert float(run.stdout.split("\n")[0]) == pytest.approx(6e-12)


@pytest.mark.parametrize("tran", ["", ".tran 2p {tstop} 0 6p\n", ".tran 2p {tstop}\n",
                                  ".tran 2p {tstop} 0 {ceiling}\n.tran 2p {tstop} 0 {ceiling}\n"],
                         ids=["none", "fixed", "unbounded", "twice"])
def test_a_deck_whose_ceiling_cannot_be_set_is_refused(tmp_path, tran):
    body = re.sub(r"^\.tran .*\n", tran, DECK.read_text(), flags=re.M)
    run = settle_deck(tmp_path, body)
    assert run.returncode != 0
    assert "takes {ceiling}" in run.stderr


# ----------------------------------------------------------------------
# Settling run stopped on a failed step
# ----------------------------------------------------------------------
# The tail of a settling run's log that stopped at a 20 ps ceiling

STOPPED = """\
vsupply#branch                    -0.000156043
No. of Data Rows : 2316
doAnalyses: TRAN:  Timestep too small; time = 2.20109e-08, timestep = 2.5e-23: trouble with node "iref"
run simulation(s) aborted
Error: incomplete or empty netlist
       or no ".plot", ".print", or ".fourier" lines in batch mode;
no simulations run!
"""

FINISHED = """\
vsupply#branch                    -0.000156043
No. of Data Rows : 8343
Note: Simulation executed from .control section
"""


def run_settle(tmp_path, log, status):
    """deck::run on one settling run through a stand-in ngspice that
    writes the given log and exits with the given status."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (tmp_path / "log.txt").write_text(log)
    ngspice = folder / "ngspice"
    ngspice.write_text(f"#!/bin/sh\necho '** ngspice banner'\ncp {tmp_path / 'log.txt'} \"$3\"\nexit {status}\n")
    ngspice.chmod(0o755)
    (tmp_path / "run" / "settle").mkdir(parents=True)
    script = (f"source {ROOT / 'scripts' / 'deck.tcl'}\n"
              f"if {{[catch {{deck::run {tmp_path / 'run'} settle}} message]}} {{\n"
              "    puts stderr $message\n    exit 1\n}\nputs ran\n")
    return subprocess.run(["tclsh", "/dev/stdin"], input=script, capture_output=True, text=True,
                          env={**os.environ, "PATH": f"{folder}:{os.environ['PATH']}"})


def test_a_finished_settling_run_passes(tmp_path):
    run = run_settle(tmp_path, FINISHED, 0)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "ran"


@pytest.mark.parametrize("status", [0, 1])
def test_a_settling_run_stopped_on_a_failed_step_fails_with_its_reason(tmp_path, status):
    run = run_settle(tmp_path, STOPPED, status)
    assert run.returncode != 0
    assert "Timestep too small" in run.stderr
    assert 'trouble with node "iref"' in run.stderr
    assert "banner" not in run.stderr


def test_a_settling_run_without_its_log_fails(tmp_path):
    run = run_settle(tmp_path, "", 1)
    assert run.returncode != 0
    assert "ngspice" in run.stderr


# ----------------------------------------------------------------------
# The checks on broken copies
# ----------------------------------------------------------------------

REFUSAL = "test_a_deck_whose_ceiling_cannot_be_set_is_refused"
STOP = "test_a_settling_run_stopped_on_a_failed_step_fails_with_its_reason"
KEPT = ["test_the_run_control_sets_the_ceiling_of_the_deck", "test_a_finished_settling_run_passes"]


@pytest.mark.parametrize("fault, expected", [("settle_ceiling_unchecked", {REFUSAL}),
                                             ("stopped_run_reason_lost", {STOP})])
def test_each_check_fails_on_its_fault(tmp_path, fault, expected):
    failed = failing_tests(tmp_path, "test_settle_start.py", [REFUSAL, STOP, *KEPT], ("scripts", "bench", "spice"), fault)
    assert failed == expected
