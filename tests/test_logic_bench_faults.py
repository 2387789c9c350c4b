# ======================================================================
# test_logic_bench_faults.py : logic bench cases on broken copies
# ======================================================================

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

from harness import measured_agrees
from model import calibration
from model.oscillator import Curve

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "tests" / "cases" / "logic_reached.json"
COPIED = ("rtl", "model", "tests/logic")

# Fault, the cases run on it, and the cases that must fail
FAULTS = [
    ("harness_phase_reset", ["monitor_every_band"], {"monitor_every_band"}),
    ("monitor_single_only", ["monitor_every_band"], {"monitor_every_band"}),
    ("unreachable_late_close", ["unreachable"], {"unreachable"}),
    ("reset_state_unreset", ["reset_test"], {"reset_test"}),
    ("pump_code_one_up", ["divide_during_calibration"], {"divide_during_calibration"}),
]


def failed_cases(tmp_path, cases, fault=None):
    """Names among the given logic bench cases that fail in a copy of the
    RTL, the model and the bench, with tests/faults/FAULT.patch applied
    if given, on the curve and taps of the recorded tt run."""
    for folder in COPIED:
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "spice").mkdir()
    shutil.copy(ROOT / "spice" / "loop_filter.sp", tmp_path / "spice")
    if fault:
        subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests" / "faults" / f"{fault}.patch")],
                       cwd=tmp_path, check=True)
    record = json.loads(RECORD.read_text())
    (tmp_path / "curve.json").write_text(json.dumps(record["curve"]))
    (tmp_path / "hold.json").write_text(json.dumps({"reached": record["taps"]}))

    # cocotb's runner exits on a failed case when it sees pytest's variable.
    environment = {key: value for key, value in os.environ.items() if key != "PYTEST_CURRENT_TEST"}
    environment["PYTHONDONTWRITEBYTECODE"] = "1"
    run = subprocess.run([sys.executable, "tests/logic/run.py", "--curve", "curve.json", "--hold", "hold.json",
                          "--dir", "build", "--only", *cases],
                         cwd=tmp_path, capture_output=True, text=True,
                         env=environment)
    output = run.stdout + run.stderr
    failures = re.search(r"^failures = (\d+)$", run.stdout, re.M)
    assert run.returncode == 0 and failures, f"the cases did not run in the copy:\n{output[-3000:]}"
    passing = re.search(r"^# (\d+) of (\d+) cases pass$", run.stdout, re.M)
    failed = re.findall(r"^# failed case (\w+)", run.stdout, re.M)
    assert passing and int(passing.group(2)) >= len(cases), f"not every case ran:\n{output[-3000:]}"
    assert int(failures.group(1)) == len(failed), f"unparsed failures:\n{output[-3000:]}"
    return set(failed)


def test_cases_pass_on_a_clean_copy(tmp_path):
    cases = sorted({case for _, names, _ in FAULTS for case in names})
    assert failed_cases(tmp_path, cases) == set()


@pytest.mark.parametrize("fault, cases, expected", FAULTS, ids=[fault for fault, _, _ in FAULTS])
def test_case_fails_on_its_fault(tmp_path, fault, cases, expected):
    failed = failed_cases(tmp_path, cases, fault)
    assert expected <= failed, f"{fault}: {sorted(expected - failed)} passed on the broken copy"


# ----------------------------------------------------------------------
# Controller against the replay on its own counts
# ----------------------------------------------------------------------

def recorded():
    record = json.loads(RECORD.read_text())
    curve = Curve(record["curve"]["points"], record["curve"]["vdd"])
    taps = {int(code): float(volts) for code, volts in record["taps"].items()}
    return curve, taps, record["reached"]


def test_recorded_controller_agrees_at_every_n():
    curve, taps, reached = recorded()
    assert sorted(map(int, reached)) == list(range(16, 29))
    for n, entry in reached.items():
        assert measured_agrees(curve, int(n), taps, entry, entry["counts"]) == []


def test_a_count_one_above_the_curve_is_allowed_and_two_is_reported():
    curve, taps, reached = recorded()
    entry = reached["24"]
    windows = [list(window) for window in entry["counts"]]
    windows[0][4] += 1
    one = measured_agrees(curve, 24, taps, {}, windows)
    windows[0][4] += 1
    two = measured_agrees(curve, 24, taps, {}, windows)
    assert not any("window in band" in line for line in one)
    assert any("SEARCH window in band 4 at preset 3" in line for line in two)


@pytest.mark.parametrize("key", ["band", "preset", "pump_code", "cycles"])
def test_a_result_other_than_the_replays_is_reported(key):
    curve, taps, reached = recorded()
    entry = dict(reached["24"])
    entry[key] += 1
    differences = measured_agrees(curve, 24, taps, entry, entry["counts"])
    assert any(f"{key} {entry[key]} in the controller" in line for line in differences)


def test_windows_the_replay_would_not_measure_are_reported():
    curve, taps, reached = recorded()
    entry = reached["24"]
    assert measured_agrees(curve, 24, taps, entry, entry["counts"][:-1]) != []
    assert measured_agrees(curve, 24, taps, entry, entry["counts"] + [entry["counts"][-1]]) != []


def test_the_replay_keeps_its_own_count_afterwards():
    curve, taps, reached = recorded()
    counting = calibration.count
    measured_agrees(curve, 24, taps, reached["24"], reached["24"]["counts"])
    assert calibration.count is counting
