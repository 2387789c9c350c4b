# ======================================================================
# test_controller_faults.py : controller cases on broken RTL copies
# ======================================================================

import json
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "tests" / "cases" / "logic_reached.json"

RUNNER = """
import sys
from pathlib import Path
root, out, pattern = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
sys.path[:0] = [str(root / "tests" / "logic"), str(root)]
from cocotb_tools.runner import get_runner
runner = get_runner("icarus")
runner.build(sources=sorted((root / "rtl").glob("*.sv")), hdl_toplevel="pll_controller",
             build_dir=out / "build", timescale=("1ns", "1fs"), always=True, log_file=out / "build.log")
runner.test(test_module="controller_cases", hdl_toplevel="pll_controller", build_dir=out / "build",
            test_dir=out, results_xml=str(out / "results.xml"), log_file=out / "cases.log", seed=1,
            test_filter=pattern,
            extra_env={"LOGIC_CURVE": str(out / "curve.json"), "LOGIC_HOLD": str(out / "hold.json"),
                       "LOGIC_RESULTS": str(out / "results.json")})
"""

# Cases of the monitor's ownership, its deadline, its requests and the
# register details, each with the patches that must make it fail
CASES = {
    "reading_before_calibration/sequence=continuous": {"hold_ignores_monitor"},
    "reading_before_calibration/sequence=single": {"hold_ignores_monitor"},
    "reading_before_calibration/sequence=overrides": {"hold_ignores_monitor"},
    "slow_clock_reading/clock=f40MHz": {"short_handshake"},
    "slow_clock_reading/clock=ss_band_0": {"short_handshake"},
    "slow_clock_reading/clock=tt_band_0": set(),
    "slow_clock_reading/clock=ff_band_0": set(),
    "aborted_reading": {"single_cleared_at_start"},
    "queued_reading": {"single_cleared_at_start"},
    "loss_set_beats_clear": {"clear_beats_loss"},
    "refused_writes": {"band_value_unchecked", "monitor_writable"},
    "pump_override_cleared": {"override_code_dropped"},
    "failure_parks/stage=SEARCH": {"search_failure_stays"},
    "failure_parks/stage=GAIN": {"gain_failure_stays"},
}
FAULTS = sorted(set().union(*CASES.values()))


def run_cases(tmp_path, names, fault=None):
    """Pass or failure of each named controller case in a copy of rtl/,
    model/ and tests/logic/, with tests/faults/FAULT.patch applied if
    given, on the curve and taps of the logic bench's record."""
    for folder in ("rtl", "model", "tests/logic"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__", "sim_build"))
    (tmp_path / "spice").mkdir()
    shutil.copy(ROOT / "spice" / "loop_filter.sp", tmp_path / "spice")
    if fault:
        subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests" / "faults" / f"{fault}.patch")],
                       cwd=tmp_path, check=True)
    out = tmp_path / "run"
    out.mkdir()
    record = json.loads(RECORD.read_text())
    (out / "curve.json").write_text(json.dumps(record["curve"]))
    (out / "hold.json").write_text(json.dumps({"reached": record["taps"]}))

    pattern = "|".join(f"{name.split('/')[0]}" for name in names)
    run = subprocess.run([sys.executable, "-c", RUNNER, str(tmp_path), str(out), pattern],
                         capture_output=True, text=True, cwd=tmp_path)
    report = out / "results.xml"
    assert report.exists(), f"cocotb wrote no results:\n{run.stdout[-2000:]}{run.stderr[-2000:]}"
    outcome = {}
    for case in ElementTree.parse(report).getroot().iter("testcase"):
        outcome[case.get("name")] = case.find("failure") is None and case.find("error") is None
    missing = set(names) - set(outcome)
    assert not missing, f"{sorted(missing)} did not run in the copy"
    return {name: outcome[name] for name in names}


def test_cases_pass_on_a_clean_copy(tmp_path):
    outcome = run_cases(tmp_path, list(CASES))
    failed = sorted(name for name, passed in outcome.items() if not passed)
    assert not failed, f"{failed} fail on the unpatched RTL"


@pytest.mark.parametrize("fault", FAULTS)
def test_case_fails_on_its_fault(tmp_path, fault):
    guarded = [name for name, faults in CASES.items() if fault in faults]
    outcome = run_cases(tmp_path, guarded, fault)
    passed = sorted(name for name, result in outcome.items() if result)
    assert not passed, f"{fault}: {passed} passed on the broken copy"
