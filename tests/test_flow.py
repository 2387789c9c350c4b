# ======================================================================
# test_flow.py : flow bench figures from a run's reports
# ======================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BASE = Path("asap7") / "pll_controller" / "base"

SLACK = """corner slow setup_ns 0.2038 hold_ns 0.0640
corner fast setup_ns 0.6030 hold_ns 0.0175
cells 7235 area_um2 791.8
"""

VIOLATION = """violation type: Short
\tsrcs: net1 net2
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer M2
"""


def run_folder(tmp_path, slack=SLACK, drc="", route_log="[INFO DRT-0199]   Number of violations = 0.\n",
               missing=()):
    work = tmp_path / "orfs"
    files = {
        "results" / BASE / "6_final.odb": "",
        "results" / BASE / "6_final.gds": "",
        "results" / BASE / "6_final.spef": "",
        "reports" / BASE / "6_slack.rpt": slack,
        "reports" / BASE / "5_route_drc.rpt": drc,
        "logs" / BASE / "5_2_route.log": "[INFO DRT-0199]   Number of violations = 1267.\n" + route_log,
    }
    for path, text in files.items():
        if path.name in missing:
            continue
        (work / path).parent.mkdir(parents=True, exist_ok=True)
        (work / path).write_text(text)
    return work


def read(work):
    return subprocess.run(["tclsh", str(ROOT / "flow" / "run.tcl"), "--read", str(work)],
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            found[name] = float(value)
    return found


def test_clean_run_gives_worst_of_both_corners(tmp_path):
    result = read(run_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"setup_slack_ns": 0.2038, "hold_slack_ns": 0.0175, "route_violations": 0}


def test_violations_are_counted(tmp_path):
    work = run_folder(tmp_path, drc=VIOLATION * 3, route_log="[INFO DRT-0199]   Number of violations = 3.\n")
    result = read(work)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["route_violations"] == 3


def test_report_and_log_disagreeing_fails(tmp_path):
    result = read(run_folder(tmp_path, drc=VIOLATION))
    assert result.returncode == 1
    assert "lists 1 violations, its log 0" in result.stderr


@pytest.mark.parametrize("name, message", [
    ("5_route_drc.rpt", "left no report"),
    ("6_slack.rpt", "no slack report"),
    ("6_final.gds", "left no 6_final.gds"),
    ("5_2_route.log", "no detailed routing log"),
])
def test_missing_report_fails(tmp_path, name, message):
    result = read(run_folder(tmp_path, missing=(name,)))
    assert result.returncode == 1
    assert message in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("slack, message", [
    (SLACK.replace("corner fast setup_ns 0.6030 hold_ns 0.0175\n", ""), "no slack of the fast corner"),
    (SLACK.replace("0.0640", "nan"), "no slack of the slow corner"),
    (SLACK.replace("cells 7235 area_um2 791.8\n", ""), "no cell count"),
    ("", "no slack of the slow corner"),
])
def test_empty_or_broken_slack_section_fails(tmp_path, slack, message):
    result = read(run_folder(tmp_path, slack=slack))
    assert result.returncode == 1
    assert message in result.stderr


def test_route_log_without_count_fails(tmp_path):
    work = run_folder(tmp_path)
    (work / "logs" / BASE / "5_2_route.log").write_text("[INFO DRT-0195] Start 0th optimization iteration.\n")
    result = read(work)
    assert result.returncode == 1
    assert "gives no violation count" in result.stderr


# ----------------------------------------------------------------------
# Plot scripts
# ----------------------------------------------------------------------

def test_phase_noise_plot_refuses_missing_run(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_phase_noise.py"),
                             str(tmp_path / "no_run"), str(tmp_path / "out.png"), "a run"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "no pll bench run at" in result.stderr
    assert not (tmp_path / "out.png").exists()


def test_phase_noise_plot_refuses_run_without_model_section(tmp_path):
    folder = tmp_path / "ss"
    folder.mkdir()
    (folder / "command.log").write_text("# hold steps (ss)\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_phase_noise.py"),
                             str(folder), str(tmp_path / "out.png"), "a run"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "no model section" in result.stderr


def test_layout_plot_refuses_missing_run(tmp_path):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE, the Python with the klayout module, is not set"
    result = subprocess.run([python, str(ROOT / "scripts" / "plot_layout.py"), str(tmp_path / "no_run"),
                             str(tmp_path / "out.png"), "a run"], capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "no routed layout at" in result.stderr
    assert not (tmp_path / "out.png").exists()
