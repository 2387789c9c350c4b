# ======================================================================
# sweep.py : cross-corner sweep results to doc/cross_corners.rst
# ======================================================================

import argparse
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

CORNERS = [
    ("ss_cold", "slow and cold"),
    ("ff_hot_low", "fast and hot at low supply"),
    ("ss_passive_lo", "slow transistors, low passives"),
    ("ff_passive_hi", "fast transistors, high passives"),
]

BENCHES = [
    ("osc", "osc", "bench/osc.sp: ring, buffer and first divider, both window ends of every band"),
    ("div", "div", "bench/div.sp: divider, moduli 16 to 28 at 7.7 GHz in one transient"),
    ("pump", "pump", "bench/pump.sp: PFD, pump, bias mirror and hold"),
    ("settle", "loop", "settling run of the loop bench: PFD, pump, filter and bias in transistors, "
                       "phase-domain oscillator on the corner's own curve, N = 28"),
]

# The settling run answers only these of the loop bench's rows.  The
# others come from its transistor runs, which the sweep leaves out.
ANSWERS = {"settle": {"locked", "step_err_pct"}}

CORNER_KEYS = ["process", "temp", "vdd", "res_scale", "cap_scale", "wire_scale"]


class SweepError(Exception):
    pass


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

def read_pairs(path):
    """Lines 'key value' of a corner file, every key present."""
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise SweepError(f"{path}:{number}: cannot read '{line}'")
        values[parts[0]] = parts[1].strip()
    missing = [key for key in CORNER_KEYS if key not in values]
    if missing:
        raise SweepError(f"{path}: no {', '.join(missing)}")
    return values


def read_result(path):
    """A bench's result file: status, seconds, reason and figures in order."""
    result = {"status": None, "seconds": None, "reason": "", "figures": []}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        key, _, rest = line.partition(" ")
        if key == "status" and rest in ("ran", "failed"):
            result["status"] = rest
        elif key == "seconds" and re.fullmatch(r"\d+", rest):
            result["seconds"] = int(rest)
        elif key == "reason":
            result["reason"] = rest.strip()
        elif key == "figure" and len(rest.split()) == 2:
            name, value = rest.split()
            try:
                number_value = float(value)
            except ValueError:
                number_value = math.nan
            result["figures"].append((name, value, number_value))
        else:
            raise SweepError(f"{path}:{number}: cannot read '{line}'")
    if result["status"] is None or result["seconds"] is None:
        raise SweepError(f"{path}: no status or no seconds line")
    return result


def cross_rows(limits):
    """Rows that hold at every corner with single wire loads, by figure."""
    rows = {}
    for row in limits.get("spec", []):
        if "corners" in row or "at" in row or row.get("stretch"):
            continue
        if "min" not in row and "max" not in row:
            continue
        rows.setdefault(row["figure"], []).append(row)
    return rows


# ----------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------

def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def meets(row, value):
    if math.isnan(value):
        return False
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def judge(bench, signoff_name, result, rows):
    """Lines (figure, value, unit, limit, verdict) of one bench, misses first."""
    lines = []
    seen = set()
    for name, text, value in result["figures"]:
        seen.add(name)
        judged = rows.get(f"{signoff_name}.{name}", [])
        if not judged:
            lines.append((name, text, "", "", ""))
            continue
        for row in judged:
            verdict = "pass" if meets(row, value) else "miss"
            lines.append((name, text, row.get("unit", ""), f"{limit_text(row)} ({row['name']})", verdict))
    for figure, judged in rows.items():
        bench_name, _, name = figure.partition(".")
        if bench_name != signoff_name or name in seen:
            continue
        if bench in ANSWERS and name not in ANSWERS[bench]:
            continue
        for row in judged:
            lines.append((name, "not printed", row.get("unit", ""), f"{limit_text(row)} ({row['name']})", "miss"))
    order = {"miss": 0, "pass": 1, "": 2}
    return sorted(lines, key=lambda line: order[line[4]])


def collect(results, limits):
    rows = cross_rows(limits)
    corners = []
    for corner, title in CORNERS:
        folder = results / corner
        corner_file = folder / "corner.txt"
        if not corner_file.exists():
            raise SweepError(f"{corner_file} is missing: the sweep did not reach {corner}")
        entry = {"name": corner, "title": title, "values": read_pairs(corner_file), "benches": []}
        for bench, signoff_name, about in BENCHES:
            path = folder / f"{bench}.result"
            if path.exists():
                result = read_result(path)
            else:
                result = {"status": "failed", "seconds": None,
                          "reason": f"no result file {path.name}: the run did not end", "figures": []}
            lines = judge(bench, signoff_name, result, rows) if result["status"] == "ran" else []
            misses = sum(1 for line in lines if line[4] == "miss")
            entry["benches"].append({"bench": bench, "about": about, "result": result,
                                     "lines": lines, "misses": misses})
        corners.append(entry)
    return corners


# ----------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------

def table(header, body):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    widths = [max(width, 1) for width in widths]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for line in body:
        text.append("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())
    text.append(rule)
    return "\n".join(text)


def seconds_text(seconds):
    return "" if seconds is None else f"{seconds} s"


def heading(text, mark):
    return f"{text}\n{mark * len(text)}"


def document(corners, run):
    out = [
        ".. " + "=" * 70,
        ".. cross_corners.rst : block benches at the cross corners",
        ".. " + "=" * 70,
        ".. Generated by doc/tools/sweep.py from the results of make sweep.",
        "",
        heading("Cross corners", "="),
        "",
        textwrap.fill("The specification's ranges allow four crossings that the sign-off corners do not "
                      "reach. Each block's shortest bench and the loop bench's settling run were run once "
                      f"at each of them, outside CI, by {run}. Every figure comes from the schematic "
                      "(transistors), and the settling run's oscillator and divider are the phase-domain "
                      "block on the curve of the same corner.", 88, break_on_hyphens=False),
        "",
        heading("1. Corners", "-"),
        "",
        "The cross corners are set as follows. Wire loads are single (wire_scale 1.0) throughout.",
        "",
    ]
    body = []
    for entry in corners:
        values = entry["values"]
        body.append([entry["name"], entry["title"], values["process"], values["temp"], values["vdd"],
                     values["res_scale"], values["cap_scale"], values["wire_scale"]])
    out += [table(["Corner", "Crossing", "Models", "Temp (C)", "vdd (V)", "res_scale", "cap_scale",
                   "wire_scale"], body), ""]

    out += [
        heading("2. Runs", "-"),
        "",
        "The osc, div and pump decks are composed with a header of the corner's model file,",
        "temperature and parameters and run in ngspice, one thread each. signoff sim sets the",
        "temperature, supply and wire_scale of a deck bench with --at, but it refused --at",
        "res_scale for the osc deck, which does not use that parameter itself, and the pump deck",
        "is no signoff bench. The div figures are read from the waveform by measure.divcheck, as",
        "signoff's post step does.",
        "",
        "The settling run is run by scripts/sweep.tcl with the loop bench's own oscillator",
        "sweep, calibration replay, lock points and pump fit. The loop bench's two lock-point",
        "runs and its two transistor runs are not run here, so count_ok, sign_ok and power_mw",
        "have no cross-corner figure. The logic bench is left out because it runs the",
        "controller RTL on the model at tt and no process corner bears on it.",
        "",
        "The runs and their wall times are listed below. A failed run gives its log's reason.",
        "",
    ]
    body = []
    for entry in corners:
        for bench in entry["benches"]:
            result = bench["result"]
            if result["status"] == "failed":
                status = "failed"
            elif bench["misses"]:
                status = f"{bench['misses']} miss" + ("es" if bench["misses"] != 1 else "")
            elif any(line[4] for line in bench["lines"]):
                status = "pass"
            else:
                status = "ran, no row"
            body.append([entry["name"], bench["bench"], status, seconds_text(result["seconds"])])
    out += [table(["Corner", "Bench", "Result", "Wall time"], body), ""]
    total = sum(bench["result"]["seconds"] or 0 for entry in corners for bench in entry["benches"])
    out += [f"The runs took {total} s of wall time in all.", ""]

    out += ["The benches are these. The pump bench's figures have no row in the specification, so they",
            "are listed without a limit.", ""]
    out += [table(["Bench", "Run"], [[bench, about] for bench, _, about in BENCHES]), ""]

    failures = [(entry, bench) for entry in corners for bench in entry["benches"]
                if bench["result"]["status"] == "failed"]
    misses = [(entry, bench, line) for entry in corners for bench in entry["benches"]
              for line in bench["lines"] if line[4] == "miss"]
    out += [heading("3. Misses and failed runs", "-"), ""]
    if not failures and not misses:
        out += ["Every run ended and every figure with a row met it.", ""]
    if misses:
        out += ["These figures miss the limit of their row.", ""]
        out += [table(["Corner", "Bench", "Figure", "Value", "Unit", "Limit (row)"],
                      [[entry["name"], bench["bench"], *line[:4]] for entry, bench, line in misses]), ""]
    if failures:
        out += ["These runs failed. Their figures, where any were printed, are not judged.", ""]
        for entry, bench in failures:
            reason = bench["result"]["reason"] or "no reason in the log"
            out += [f"- {entry['name']}, {bench['bench']}: {reason}"]
        out += [""]

    for number, entry in enumerate(corners, 4):
        out += [heading(f"{number}. {entry['name']} ({entry['title']})", "-"), ""]
        for bench in entry["benches"]:
            result = bench["result"]
            if result["status"] == "failed":
                out += [f"The {bench['bench']} run failed after {seconds_text(result['seconds']) or 'an unknown time'}.",
                        ""]
                continue
            out += [f"The {bench['bench']} run took {result['seconds']} s and printed these figures.", ""]
            if any(line[4] for line in bench["lines"]):
                out += [table(["Figure", "Value", "Unit", "Limit (row)", "Result"],
                              [list(line) for line in bench["lines"]]), ""]
            else:
                out += [table(["Figure", "Value"], [list(line[:2]) for line in bench["lines"]]), ""]
    return "\n".join(out).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the cross-corner document from the sweep's results.")
    parser.add_argument("--results", type=Path, default=ROOT / "build" / "sweep")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "pll.limits.toml")
    parser.add_argument("--run", required=True, help="words naming the run, for the document")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "cross_corners.rst")
    arguments = parser.parse_args(argv)
    try:
        limits = tomllib.loads(arguments.limits.read_text())
        corners = collect(arguments.results, limits)
    except (OSError, SweepError, tomllib.TOMLDecodeError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(document(corners, arguments.run))
    failed = sum(1 for entry in corners for bench in entry["benches"] if bench["result"]["status"] == "failed")
    missed = sum(bench["misses"] for entry in corners for bench in entry["benches"])
    print(f"sweep: {arguments.out}: {failed} failed runs, {missed} misses")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
