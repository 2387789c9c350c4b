# ======================================================================
# bench_cpu.py : processor time of each run folder of a sign-off run
# ======================================================================
# Samples /proc while a run goes on and adds up each process's own user
# and system time under the run folder its SIGNOFF_DIR names (a bench at
# a corner, or a fault's copy).  A process that lives less than one
# sampling period can be missed, so the total is compared with the
# run's own /usr/bin/time figure and the difference is given.

import argparse
import json
import os
import re
import sys
import time
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")


def processes():
    """(pid, start, processor seconds, run folder) of every process that
    has a SIGNOFF_DIR, or of every process below root when given."""
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            stat = Path(entry.path, "stat").read_text()
            environ = Path(entry.path, "environ").read_bytes()
        except OSError:
            continue
        fields = stat[stat.rindex(")") + 2:].split()
        seconds = (int(fields[11]) + int(fields[12])) / TICK
        found = re.search(rb"(?:^|\0)SIGNOFF_DIR=([^\0]*)", environ)
        folder = found.group(1).decode(errors="replace") if found else None
        if folder is None:
            # a deck bench's ngspice names its deck, or runs in its folder
            try:
                words = Path(entry.path, "cmdline").read_bytes().split(b"\0")
                words.append(os.readlink(Path(entry.path, "cwd")).encode())
            except OSError:
                words = []
            for word in words:
                text = word.decode(errors="replace")
                if "/spec/" in text:
                    folder = str(Path(text).parent) if text.endswith(".sp") else text
                    break
        yield int(entry.name), int(fields[19]), seconds, folder


def sample(out, period, stop):
    seen = {}
    while not Path(stop).exists():
        for pid, start, seconds, folder in processes():
            if folder is not None:
                seen[pid, start] = (max(seconds, seen.get((pid, start), (0, folder))[0]), folder)
        time.sleep(period)
    totals = {}
    for seconds, folder in seen.values():
        totals[folder] = totals.get(folder, 0.0) + seconds
    Path(out).write_text(json.dumps(totals, indent=1, sort_keys=True))


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

OUTSIDE = "outside"


def label(folder, root):
    """Bench and corner from the folder, and the fault copy it ran in, or
    OUTSIDE for a folder of another tree that ran at the same time."""
    parts = Path(folder).parts
    inside = folder.startswith(str(root) + "/")
    if "spec" not in parts:
        return "other", folder, None if inside else OUTSIDE
    index = len(parts) - 1 - parts[::-1].index("spec")
    bench, corner = (parts[index + 1:index + 3] + ("", ""))[:2]
    if not inside:
        return bench, f"{corner} ({Path(*parts[:index])})", OUTSIDE
    copy = None
    if "faults" in parts[:index]:
        copy = "fault " + parts[parts.index("faults") + 1]
    return bench, corner, copy


def table(path, root, total):
    totals = json.loads(Path(path).read_text())
    rows = {}
    for folder, seconds in totals.items():
        key = label(folder, root)
        rows[key] = rows.get(key, 0.0) + seconds
    lines = ["| Run folder | Processor seconds |", "|---|---|"]
    spec = sum(seconds for (bench, corner, copy), seconds in rows.items() if copy is None)
    faults = sum(seconds for (bench, corner, copy), seconds in rows.items() if copy not in (None, OUTSIDE))
    ours = {key: seconds for key, seconds in rows.items() if key[2] != OUTSIDE}
    for (bench, corner, copy), seconds in sorted(ours.items(), key=lambda item: (item[0][2] or "", item[0][:2])):
        name = f"{bench} {corner}" + (f" (in {copy})" if copy else "")
        lines.append(f"| {name} | {seconds:.0f} |")
    lines.append(f"| benches, summed | {spec:.0f} |")
    lines.append(f"| fault copies, summed | {faults:.0f} |")
    if total is not None:
        lines.append(f"| the whole run, /usr/bin/time | {total:.0f} |")
        lines.append(f"| not in a run folder (pytest, signoff, make) or missed | {total - spec - faults:.0f} |")
    outside = sorted((key, seconds) for key, seconds in rows.items() if key[2] == OUTSIDE)
    if outside:
        lines += ["", "Runs of other trees at the same time, in no sum above:", "",
                  "| Run folder | Processor seconds |", "|---|---|"]
        lines += [f"| {bench} {corner} | {seconds:.0f} |" for (bench, corner, _), seconds in outside]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/bench_cpu.py")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("sample", help="sample until the stop file exists")
    command.add_argument("--out", required=True)
    command.add_argument("--stop", required=True)
    command.add_argument("--period", type=float, default=0.5)
    command = commands.add_parser("table", help="a table of the sampled run")
    command.add_argument("samples")
    command.add_argument("--root", required=True, help="the run's own tree")
    command.add_argument("--total", type=float, help="the run's processor seconds from /usr/bin/time")
    arguments = parser.parse_args(argv)
    if arguments.command == "sample":
        sample(arguments.out, arguments.period, arguments.stop)
    else:
        try:
            print(table(arguments.samples, Path(arguments.root).resolve(), arguments.total))
        except (OSError, ValueError, KeyError) as error:
            print(f"bench_cpu.py: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
