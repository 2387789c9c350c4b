# ======================================================================
# test_flow.py : flow bench figures from a run's reports
# ======================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from patched import failing_tests

ROOT = Path(__file__).resolve().parent.parent
BASE = Path("asap7") / "pll_controller" / "base"

SLACK = """corner slow setup_ns 0.2038 hold_ns 0.0640
corner fast setup_ns 0.6030 hold_ns 0.0175
count_crossing endpoints 12 setup_ns 3.8311
cells 7235 area_um2 791.8
"""

VIOLATION = """violation type: Short
\tsrcs: net1 net2
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer M2
"""


def route_passes(*counts):
    return "".join(f"[INFO DRT-0195] Start {ordinal(index)} optimization iteration.\n"
                   f"[INFO DRT-0199]   Number of violations = {count}.\n" for index, count in enumerate(counts))


def ordinal(number):
    suffix = {1: "st", 2: "nd", 3: "rd"}.get(number if number < 20 else number % 10, "th")
    return f"{number}{suffix}"


def run_folder(tmp_path, slack=SLACK, drc="", route_log=None, missing=()):
    work = tmp_path / "orfs"
    files = {
        "results" / BASE / "6_final.odb": "",
        "results" / BASE / "6_final.gds": "",
        "results" / BASE / "6_final.spef": "",
        "reports" / BASE / "6_slack.rpt": slack,
        "reports" / BASE / "5_route_drc.rpt": drc,
        "logs" / BASE / "5_2_route.log": route_passes(1267, 0) if route_log is None else route_log,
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
    assert figures(result.stdout) == {"setup_slack_ns": 0.2038, "hold_slack_ns": 0.0175, "route_violations": 0,
                                      "route_zero_pass": 1}


def test_violations_are_counted(tmp_path):
    work = run_folder(tmp_path, drc=VIOLATION * 3, route_log=route_passes(1267, 3))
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
    (SLACK.replace("count_crossing endpoints 12 setup_ns 3.8311\n", ""), "no count crossing"),
    (SLACK.replace("endpoints 12 setup_ns 3.8311", "endpoints 0 setup_ns nan"), "count crossing from clk_div is not timed"),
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
# Global route that ends congested
# ----------------------------------------------------------------------
# Both cases are cut from the ring_blockage fault's global route: the log
# from its final congestion table on, and five of the report's 117 cells
# (three horizontal, two vertical).

CONGESTED_LOG = (Path(__file__).parent / "cases" / "grt_congested.log").read_text()
CONGESTED_CELLS = (Path(__file__).parent / "cases" / "congestion_cut.rpt").read_text()


def congested_folder(tmp_path, log=CONGESTED_LOG, report=CONGESTED_CELLS):
    work = tmp_path / "orfs"
    (work / "logs" / BASE).mkdir(parents=True)
    (work / "logs" / BASE / "5_1_grt.log").write_text(log)
    if report is not None:
        (work / "reports" / BASE).mkdir(parents=True)
        (work / "reports" / BASE / "congestion.rpt").write_text(report)
    return work


def test_congested_global_route_gives_its_cells(tmp_path):
    result = read(congested_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"route_violations": 5}
    assert "5 congested cells in its report, total overflow 120" in result.stdout


def test_one_congested_cell_is_counted(tmp_path):
    one = CONGESTED_CELLS.split("violation type:")[1]
    result = read(congested_folder(tmp_path, report="violation type:" + one))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"route_violations": 1}


@pytest.mark.parametrize("log, report, message", [
    (CONGESTED_LOG, None, "left no report"),
    (CONGESTED_LOG, "", "lists no congested cell"),
    (CONGESTED_LOG, CONGESTED_CELLS.replace("congestion", "crowding"), "lists no congested cell"),
    (CONGESTED_LOG.replace("Total ", "Sum "), CONGESTED_CELLS, "gives no total overflow"),
    (CONGESTED_LOG.replace("/ 120", "/ 0"), CONGESTED_CELLS, "gives no overflow"),
])
def test_unread_congestion_fails(tmp_path, log, report, message):
    result = read(congested_folder(tmp_path, log=log, report=report))
    assert result.returncode == 1
    assert message in result.stderr
    assert " = " not in result.stdout


def test_global_route_without_congestion_error_is_not_read(tmp_path):
    work = run_folder(tmp_path)
    (work / "logs" / BASE / "5_1_grt.log").write_text(CONGESTED_LOG.replace("[ERROR GRT-0116]", "[INFO GRT-0116]"))
    (work / "reports" / BASE / "congestion.rpt").write_text(CONGESTED_CELLS)
    result = read(work)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["route_violations"] == 0


def test_stopped_flow_without_congestion_still_fails(tmp_path):
    work = congested_folder(tmp_path, log=CONGESTED_LOG.replace("[ERROR GRT-0116]", "[ERROR GRT-0118]"))
    result = read(work)
    assert result.returncode == 1
    assert "left no 6_final.odb" in result.stderr


CONGESTION = ["test_congested_global_route_gives_its_cells",
              "test_one_congested_cell_is_counted",
              "test_unread_congestion_fails",
              "test_global_route_without_congestion_error_is_not_read"]


@pytest.mark.parametrize("fault, failed", [
    ("congestion_horizontal_only", {"test_congested_global_route_gives_its_cells"}),
    ("congestion_any_message", {"test_global_route_without_congestion_error_is_not_read"}),
    ("congestion_empty_report", {"test_unread_congestion_fails"}),
])
def test_congestion_reader_faults_are_caught(tmp_path, fault, failed):
    assert failing_tests(tmp_path, "test_flow.py", CONGESTION, ("flow",), fault) == failed


# ----------------------------------------------------------------------
# Router passes
# ----------------------------------------------------------------------

CASES = Path(__file__).parent / "cases"

PASSES = """source {route_log}
set file [open $env(ROUTE_LOG)]
if {{[catch {{route_passes [read $file]}} passes]}} {{
    puts "error: $passes"
    exit 1
}}
puts [lmap entry $passes {{lindex $entry 1}}]
puts "zero pass [zero_pass $passes]"
"""


def passes_of(path):
    script = PASSES.format(route_log=ROOT / "flow" / "route_log.tcl")
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60,
                          env={**os.environ, "ROUTE_LOG": str(path)})


# The five-pass log is cut from a run of the flow bench; the other two
# carry the counts of the earlier RTL and of the two-ring fault run.
@pytest.mark.parametrize("name, counts, zero", [
    ("route_pass3.log", "1007 67 33 0", "3"),
    ("route_pass5.log", "983 98 43 1 1 0", "5"),
    ("route_never_zero.log", "1280 234 187 120 120 120", ""),
])
def test_cut_logs_give_their_passes(name, counts, zero):
    result = passes_of(CASES / name)
    assert result.returncode == 0, result.stdout
    assert [line.rstrip() for line in result.stdout.splitlines()] == [counts, f"zero pass {zero}".rstrip()]


@pytest.mark.parametrize("text, message", [
    ((CASES / "route_no_passes.log").read_text(), "violation count (983) follows no pass"),
    ("", "numbers no pass"),
    (route_passes(983, 98).replace("Number of violations = 98.", "Number of violations = ninety."),
     "pass 1 of the router gives no violation count"),
    (route_passes(983, 98).replace("Number of violations = 983.\n", ""), "pass 0 of the router gives no"),
    (route_passes(983, 98, 0).replace("Start 1st", "Start 0th"), "pass 0 follows its pass 0"),
    (route_passes(983, 0) + route_passes(4, 0), "pass 0 follows its pass 1"),
    (route_passes(983, 98, 0).split("\n", 2)[2], "log starts at pass 1"),
])
def test_unread_route_log_gives_no_passes(tmp_path, text, message):
    log = tmp_path / "5_2_route.log"
    log.write_text(text)
    result = passes_of(log)
    assert result.returncode == 1
    assert message in result.stdout


def test_bench_prints_the_zero_pass(tmp_path):
    work = run_folder(tmp_path, route_log=(CASES / "route_pass5.log").read_text())
    result = read(work)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["route_zero_pass"] == 5
    assert "violations after each router pass: 983, 98, 43, 1, 1, 0" in result.stdout


def test_route_that_stays_dirty_gives_no_zero_pass(tmp_path):
    work = run_folder(tmp_path, drc=VIOLATION * 120, route_log=(CASES / "route_never_zero.log").read_text())
    result = read(work)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"setup_slack_ns": 0.2038, "hold_slack_ns": 0.0175, "route_violations": 120}
    assert "# no route_zero_pass: the violations never reach zero in 6 passes" in result.stdout


def test_log_without_passes_gives_no_zero_pass(tmp_path):
    work = run_folder(tmp_path, route_log=(CASES / "route_no_passes.log").read_text())
    result = read(work)
    assert result.returncode == 0, result.stderr
    assert "route_zero_pass" not in figures(result.stdout)
    assert figures(result.stdout)["route_violations"] == 0
    assert "# no route_zero_pass: a violation count (983) follows no pass of the router" in result.stdout


# ----------------------------------------------------------------------
# Plot scripts
# ----------------------------------------------------------------------

def test_phase_noise_plot_refuses_missing_run(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "tools" / "plot_phase_noise.py"),
                             str(tmp_path / "no_run"), str(tmp_path / "out.png"), "a run"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "no pll bench run at" in result.stderr
    assert not (tmp_path / "out.png").exists()


def test_phase_noise_plot_refuses_run_without_model_section(tmp_path):
    folder = tmp_path / "ss"
    folder.mkdir()
    (folder / "command.log").write_text("# hold steps (ss)\n")
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "tools" / "plot_phase_noise.py"),
                             str(folder), str(tmp_path / "out.png"), "a run"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "no model section" in result.stderr


def test_layout_plot_refuses_missing_run(tmp_path):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE, the Python with the klayout module, is not set"
    result = subprocess.run([python, str(ROOT / "doc" / "tools" / "plot_layout.py"), str(tmp_path / "no_run"),
                             str(tmp_path / "out.png"), "a run"], capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "no routed layout at" in result.stderr
    assert not (tmp_path / "out.png").exists()
