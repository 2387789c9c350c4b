# ======================================================================
# test_settle_start.py : settling deck's clock sources at the start
# ======================================================================

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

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
