#!/usr/bin/env python3
# ======================================================================
# run.py : logic bench runs and figures
# ======================================================================

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "pll_controller"


class RunError(RuntimeError):
    pass


def say(text):
    print(f"# {text}", flush=True)


# ----------------------------------------------------------------------
# Cocotb cases
# ----------------------------------------------------------------------

def cocotb_cases(curve, hold, folder):
    from cocotb_tools.runner import get_runner

    results = folder / "results.json"
    report = folder / "results.xml"
    for path in (results, report):
        path.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=folder / "build", timescale=("1ns", "1fs"),
                 always=True, log_file=folder / "build.log")
    environment = {"LOGIC_CURVE": str(curve), "LOGIC_HOLD": str(hold), "LOGIC_RESULTS": str(results)}

    # The runner hands its own module path to the simulator.
    sys.path[:0] = [str(HERE), str(ROOT)]
    runner.test(test_module="controller_cases", hdl_toplevel=TOP, build_dir=folder / "build", test_dir=folder,
                extra_env=environment, results_xml=str(report), log_file=folder / "cases.log", seed=1)
    if not report.exists():
        raise RunError(f"cocotb wrote no {report}: see {folder / 'cases.log'}")

    cases = []
    for case in ElementTree.parse(report).getroot().iter("testcase"):
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        message = None if failure is None else (failure.get("message") or failure.text or "failed").strip()
        cases.append((case.get("name"), message))
    if not cases:
        raise RunError(f"{report} holds no test case")
    data = json.loads(results.read_text()) if results.exists() else {}
    return cases, data


# ----------------------------------------------------------------------
# Lint and reset test
# ----------------------------------------------------------------------

def lint(folder):
    run = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", TOP, *map(str, SOURCES)],
                         capture_output=True, text=True)
    (folder / "lint.log").write_text(run.stdout + run.stderr)
    warnings = [line for line in (run.stdout + run.stderr).splitlines() if line.startswith("%")]
    if run.returncode and not warnings:
        raise RunError(f"verilator did not run: see {folder / 'lint.log'}")
    return "; ".join(warnings[:3]) if run.returncode or warnings else None


def reset_test(folder):
    image = folder / "reset_test.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES), str(HERE / "reset_test.sv")],
                           capture_output=True, text=True)
    if build.returncode:
        raise RunError(f"iverilog failed on the reset test:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_test.log").write_text(run.stdout + run.stderr)
    match = re.search(r"^reset_unknown = (\d+)$", run.stdout, re.M)
    if run.returncode or not match:
        raise RunError(f"the reset test did not finish: see {folder / 'reset_test.log'}")
    return int(match.group(1))


# ----------------------------------------------------------------------
# Replay agreement
# ----------------------------------------------------------------------

def agreement(curve, hold, reached, folder):
    record = {"generator": "scripts/logic_bench.tcl through tests/logic/run.py",
              "curve": json.loads(Path(curve).read_text()),
              "taps": json.loads(Path(hold).read_text())["reached"], "reached": reached}
    path = folder / "logic_reached.json"
    path.write_text(json.dumps(record, indent=1))
    environment = dict(os.environ, LOGIC_REACHED=str(path))
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                          "tests/test_calibration.py", "-k", "replay_matches"],
                         capture_output=True, text=True, cwd=ROOT, env=environment)
    (folder / "agreement.log").write_text(run.stdout + run.stderr)
    if run.returncode not in (0, 1) or not re.search(r"\b1 (passed|failed)\b", run.stdout):
        raise RunError(f"the replay test did not run: see {folder / 'agreement.log'}")
    lines = [line for line in run.stdout.splitlines() if line.startswith("E ") and "N = " in line]
    return None if run.returncode == 0 else "; ".join(line[2:].strip() for line in lines) or "replay differs"


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="tests/logic/run.py")
    parser.add_argument("--curve", required=True)
    parser.add_argument("--hold", required=True)
    parser.add_argument("--dir", required=True)
    arguments = parser.parse_args(argv)
    folder = Path(arguments.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    curve = Path(arguments.curve).resolve()
    hold = Path(arguments.hold).resolve()
    for path, what in ((curve, "curve"), (hold, "hold fit")):
        if not path.exists():
            print(f"logic bench: no {what} {path}", file=sys.stderr)
            return 1

    try:
        cases, data = cocotb_cases(curve, hold, folder)
        cases.append(("lint", lint(folder)))
        unknown = reset_test(folder)
        reached = data.get("reached", {})
        if sorted(map(int, reached)) == list(range(16, 29)):
            cases.append(("replay_agreement", agreement(curve, hold, reached, folder)))
        else:
            cases.append(("replay_agreement", f"the bench reached codes for N = {sorted(map(int, reached))} only"))
    except (RunError, OSError, ValueError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for n, entry in sorted(reached.items(), key=lambda item: int(item[0])):
        say(f"N = {n}: band {entry['band']}, preset {entry['preset']}, pump code {entry['pump_code']}, "
            f"{entry['cycles']} cycles to CLOSE, {entry['lock_cycles']} to lock")
    errors = data.get("monitor", {}).get("error_pct", {})
    for band, error in sorted(errors.items()):
        say(f"monitor in band {band}: {error:.4f} % from the curve")
    failed = [(name, message) for name, message in cases if message]
    for name, message in failed:
        say(f"failed case {name}: {message.splitlines()[0][:300]}")
    say(f"{len(cases) - len(failed)} of {len(cases)} cases pass")

    flags = data.get("unreachable", {})
    if len(errors) == 8:
        print(f"monitor_err_pct = {max(errors.values()):.4f}")
    else:
        say("monitor_err_pct withheld: not every band gave a reading")
    print(f"failures = {len(failed)}")
    print(f"unreachable_flagged = {int(len(flags) == 2 and all(flags.values()))}")
    print(f"reset_unknown = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
