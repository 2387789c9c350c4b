#!/usr/bin/env python3
# ======================================================================
# run.py : logic bench runs and figures
# ======================================================================

import argparse
import json
import re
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

def cocotb_cases(curve, hold, folder, only=None):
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
                extra_env=environment, results_xml=str(report), log_file=folder / "cases.log", seed=1,
                test_filter=rf"\b({'|'.join(only)})\b" if only else None)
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
    names = {name.split("/")[0] for name, _ in cases}
    if only and names != set(only):
        raise RunError(f"{report} holds cases {sorted(names)}, not {sorted(only)}")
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
    figures = dict(re.findall(r"^(reset_\w+) = (\d+)$", run.stdout, re.M))
    if run.returncode or set(figures) != {"reset_bits", "reset_checks", "reset_reads", "reset_unknown"}:
        raise RunError(f"the reset test did not finish: see {folder / 'reset_test.log'}")
    say(f"reset test: {figures['reset_bits']} output bits at each of {figures['reset_checks']} checks, "
        f"{figures['reset_reads']} register reads")
    return int(figures["reset_unknown"])


# ----------------------------------------------------------------------
# Replay agreement
# ----------------------------------------------------------------------

def agreement(curve, hold, reached, folder):
    """Differences between the controller and the replay fed the same
    counts, and the N at which the replay on rounded-down counts ends at
    another band, preset or pump code."""
    record = {"generator": "scripts/logic_bench.tcl through tests/logic/run.py",
              "curve": json.loads(Path(curve).read_text()),
              "taps": json.loads(Path(hold).read_text())["reached"], "reached": reached}
    (folder / "logic_reached.json").write_text(json.dumps(record, indent=1))

    sys.path[:0] = [str(HERE), str(ROOT)]
    from harness import measured_agrees
    from model import calibration
    from model.oscillator import Curve

    shape = Curve.read(curve)
    taps = calibration.read_hold(hold)
    differences, elsewhere = [], []
    for n, entry in sorted(reached.items(), key=lambda item: int(item[0])):
        differences += measured_agrees(shape, int(n), taps, entry, entry["counts"])
        rounded = calibration.replay(shape, int(n), shape.vdd, reached=taps)
        if any(rounded[key] != entry[key] for key in ("band", "preset", "pump_code")):
            elsewhere.append(f"N = {n}: band {entry['band']}, preset {entry['preset']}, pump code "
                             f"{entry['pump_code']} in the controller; band {rounded['band']}, preset "
                             f"{rounded['preset']}, pump code {rounded['pump_code']} in the replay on rounded-down counts")
    (folder / "agreement.log").write_text("".join(f"{line}\n" for line in differences + elsewhere))
    return "; ".join(differences) or None, elsewhere


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="tests/logic/run.py")
    parser.add_argument("--curve", required=True)
    parser.add_argument("--hold", required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--only", nargs="+", metavar="CASE",
                        help="run these cases alone (reset_test for the reset test), without lint or replay")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    curve = Path(arguments.curve).resolve()
    hold = Path(arguments.hold).resolve()
    for path, what in ((curve, "curve"), (hold, "hold fit")):
        if not path.exists():
            print(f"logic bench: no {what} {path}", file=sys.stderr)
            return 1

    if arguments.only:
        return only(arguments.only, curve, hold, folder)

    try:
        cases, data = cocotb_cases(curve, hold, folder)
        cases.append(("lint", lint(folder)))
        unknown = reset_test(folder)
        reached = data.get("reached", {})
        if sorted(map(int, reached)) == list(range(16, 29)):
            message, elsewhere = agreement(curve, hold, reached, folder)
            cases.append(("replay_agreement", message))
        else:
            cases.append(("replay_agreement", f"the bench reached codes for N = {sorted(map(int, reached))} only"))
            elsewhere = []
    except (RunError, OSError, ValueError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for n, entry in sorted(reached.items(), key=lambda item: int(item[0])):
        say(f"N = {n}: band {entry['band']}, preset {entry['preset']}, pump code {entry['pump_code']}, "
            f"{entry['cycles']} cycles to CLOSE, {entry['lock_cycles']} to lock")
    for line in elsewhere:
        say(f"calibration decided by one count: {line}")
    monitor = data.get("monitor", {})
    errors = {(int(n), int(band)): error for n, bands in monitor.get("error_pct", {}).items()
              for band, error in bands.items()}
    for (n, band), error in sorted(errors.items()):
        say(f"monitor at N = {n} in band {band}: {error:.4f} % from the curve")
    if "rounded_up" in monitor:
        say(f"monitor counts above the floor of the curve's count: {monitor['rounded_up']} of {len(errors)}")
    failed = [(name, message) for name, message in cases if message]
    for name, message in failed:
        say(f"failed case {name}: {message.splitlines()[0][:300]}")
    say(f"{len(cases) - len(failed)} of {len(cases)} cases pass")

    flags = data.get("unreachable", {})
    if sorted(errors) == [(n, band) for n in (16, 28) for band in range(8)]:
        worst = max(errors, key=errors.get)
        say(f"worst monitor reading at N = {worst[0]} in band {worst[1]}")
        print(f"monitor_err_pct = {errors[worst]:.4f}")
    else:
        say("monitor_err_pct withheld: not every band gave a reading at N = 16 and 28")
    print(f"failures = {len(failed)}")
    print(f"unreachable_flagged = {int(len(flags) == 2 and all(flags.values()))}")
    print(f"reset_unknown = {unknown}")
    return 0


def only(names, curve, hold, folder):
    try:
        cases = []
        if set(names) - {"reset_test"}:
            cases, _ = cocotb_cases(curve, hold, folder, [name for name in names if name != "reset_test"])
        if "reset_test" in names:
            unknown = reset_test(folder)
            cases.append(("reset_test", f"reset_unknown = {unknown}" if unknown else None))
    except (RunError, OSError, ValueError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    failed = [(name, message) for name, message in cases if message]
    for name, message in failed:
        say(f"failed case {name}: {message.splitlines()[0][:300]}")
    say(f"{len(cases) - len(failed)} of {len(cases)} cases pass")
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
