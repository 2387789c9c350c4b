#!/usr/bin/env python3
# ======================================================================
# fixed_control.py : the ring's drift at fixed control, outside CI
# ======================================================================
# The table gives the drift between the range's ends only.  Every point
# of the grid goes to a JSON record beside it, from which
# model/held_range.py reads the held range of each N.

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNERS = {"tt": ("7nm_TT.pm", 0.70, 1.0), "ss": ("7nm_SS.pm", 0.665, 1.2), "ff": ("7nm_FF.pm", 0.735, 0.8)}
TEMPS = (-40, 0, 25, 50, 75, 100, 125)
WINDOW = 0.15
VCTRL = (WINDOW, 0.25, 0.35, 0.45, None)     # None: vdd - 0.15 V
POINT = re.compile(r"^point band=(\d+) vctrl=([\d.]+) f_hz=(\S+)")


class SweepError(Exception):
    pass


def circuit():
    """bench/osc_sweep.sp without its title, parameters, includes and end."""
    lines = (ROOT / "bench" / "osc_sweep.sp").read_text().splitlines()[1:]
    kept = [line for line in lines if not re.match(r"^\.(param|include|end)\b", line)]
    return "\n".join(kept)


def point(band, vctrl, vdd, first):
    """One transient of about six periods; the run length comes from a
    guess below the point's frequency (the point before, or the band
    below's bottom), so that it never ends before its fifth edge."""
    levels = [vdd * ((band >> bit) & 1) for bit in range(3)]
    if first:
        guess = "let fguess = 1e9"
    elif vctrl < 0.16:
        guess = "let fguess = fband * 1.1"
    else:
        guess = "let fguess = fnow"
    keep = "let fband = fnow" if vctrl < 0.16 else ""
    return f"""
alter vband0 dc = {levels[0]}
alter vband1 dc = {levels[1]}
alter vband2 dc = {levels[2]}
alter vtune dc = {vctrl:.4f}
{guess}
let tstop = 200e-12 + 6/fguess
let tmax = 1/(70*fguess)
if tmax > 1e-12
  let tmax = 1e-12
end
set tstop = "$&tstop"
set tmax = "$&tmax"
tran 1p $tstop 0 $tmax uic
meas tran tfirst when v(clkout)={vdd / 2} rise=2 td=200p
meas tran tlast when v(clkout)={vdd / 2} rise=5 td=200p
let fnow = 3/(tlast - tfirst)
set fnow = "$&fnow"
setplot const
destroy all
let fnow = $fnow
{keep}
echo "point band={band} vctrl={vctrl:.4f} f_hz=$&fnow"
"""


def run(ring, folder, corner, temp):
    model, vdd, scale = CORNERS[corner]
    where = folder / f"{corner}_{temp}"
    where.mkdir(parents=True, exist_ok=True)
    (where / ".spiceinit").write_text(f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n"
                                      "set num_threads=1\n")
    deck = [f"* ring at fixed control, {corner} at {temp} C",
            f".include {os.environ['PDK_ROOT']}/asap7/models/ngspice/{model}",
            ".option seed=1 method=trap", f".temp {temp}",
            f".param vdd={vdd} res_scale={scale} cap_scale={scale} wire_scale=1.0",
            f".include {ring}", f".include {ROOT / 'spice' / 'output_buffer.sp'}",
            f".include {ROOT / 'spice' / 'tspc_div2.sp'}", circuit(), ".control", "set noaskquit",
            "let fnow = 0"]
    first = True
    for band in range(8):
        for vctrl in VCTRL:
            deck.append(point(band, vdd - 0.15 if vctrl is None else vctrl, vdd, first))
            first = False
    deck += ["quit", ".endc", ".end", ""]
    (where / "sweep.sp").write_text("\n".join(deck))
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], capture_output=True, text=True, cwd=where)
    (where / "sweep.log").write_text(done.stdout + done.stderr)
    points = {}
    for line in done.stdout.splitlines():
        match = POINT.match(line)
        if match:
            try:
                points[(int(match[1]), round(float(match[2]), 4))] = float(match[3])
            except ValueError:
                raise SweepError(f"{where / 'sweep.log'}: unreadable point '{line}'") from None
    if len(points) != 8 * len(VCTRL) or min(points.values()) <= 0:
        raise SweepError(f"{where / 'sweep.log'}: {len(points)} good points of {8 * len(VCTRL)}")
    return corner, temp, points


def record(results, label, corners_run):
    """Every point by corner, temperature, band and vctrl, with the
    window's ends."""
    corners = {}
    for corner in corners_run:
        _, vdd, scale = CORNERS[corner]
        temps = {}
        for temp in TEMPS:
            bands = {}
            for (band, vctrl), frequency in sorted(results[(corner, temp)].items()):
                bands.setdefault(str(band), {})[f"{vctrl:.4f}"] = frequency
            temps[str(temp)] = bands
        corners[corner] = {"vdd": vdd, "res_scale": scale, "cap_scale": scale, "wire_scale": 1.0,
                           "window_v": [WINDOW, round(vdd - WINDOW, 4)], "temps": temps}
    return {"generated": "by doc/tools/fixed_control.py (make fixed-control); do not edit",
            "run": f"{label} (schematic)", "circuit": "bench/osc_sweep.sp", "corners": corners}


def table(results, label, corners_run):
    lines = [".. Generated by doc/tools/fixed_control.py (make fixed-control) from the run named below; do not edit.",
             "", f"The figures come from {label} (schematic).", "",
             "Each entry is f(-40 C) / f(125 C) - 1, the ring's drift at fixed control over the rated range, of"
             " one band at one control voltage, at the corner's process, supply and passives. Every point at"
             f" {', '.join(str(temp) for temp in TEMPS[:-1])} and {TEMPS[-1]} C is kept in the JSON record of the"
             " same name beside this table.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    header = ["Corner", "Band"] + ["vdd - 0.15 V" if v is None else f"{v:.2f} V" for v in VCTRL]
    lines.append(f"   * - {header[0]}")
    lines += [f"     - {cell}" for cell in header[1:]]
    for corner in corners_run:
        vdd = CORNERS[corner][1]
        for band in range(8):
            lines.append(f"   * - {corner}")
            lines.append(f"     - {band}")
            for vctrl in VCTRL:
                key = (band, round(vdd - 0.15 if vctrl is None else vctrl, 4))
                cold, hot = results[(corner, -40)][key], results[(corner, 125)][key]
                lines.append(f"     - {100 * (cold / hot - 1):+.1f}%")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/tools/fixed_control.py")
    parser.add_argument("--ring", default=str(ROOT / "spice" / "ring_vco.sp"))
    parser.add_argument("--dir", default=str(ROOT / "build" / "fixed_control"))
    parser.add_argument("--jobs", type=int, default=min(len(CORNERS) * len(TEMPS), len(os.sched_getaffinity(0))))
    parser.add_argument("--corners", default=",".join(CORNERS), help="a subset of tt,ss,ff")
    parser.add_argument("--label", required=True, help="the run's name, as the table gives it")
    parser.add_argument("--out", required=True, help="the generated table (rst); the record goes beside it (json)")
    arguments = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        print("fixed_control.py: PDK_ROOT is not set", file=sys.stderr)
        return 1
    corners_run = [corner for corner in CORNERS if corner in arguments.corners.split(",")]
    unknown = set(arguments.corners.split(",")) - set(CORNERS)
    if unknown or not corners_run:
        print(f"fixed_control.py: --corners takes tt, ss and ff, not {arguments.corners}", file=sys.stderr)
        return 1
    folder = Path(arguments.dir)
    jobs = [(corner, temp) for corner in corners_run for temp in TEMPS]
    try:
        with ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
            found = list(pool.map(lambda job: run(Path(arguments.ring).resolve(), folder, *job), jobs))
    except SweepError as error:
        print(f"fixed_control.py: {error}", file=sys.stderr)
        return 1
    results = {(corner, temp): points for corner, temp, points in found}
    (folder / "fixed_control.json").write_text(json.dumps(
        {f"{corner} {temp}": {f"{band} {vctrl}": f for (band, vctrl), f in points.items()}
         for (corner, temp), points in results.items()}, indent=1))
    Path(arguments.out).write_text(table(results, arguments.label, corners_run))
    Path(arguments.out).with_suffix(".json").write_text(
        json.dumps(record(results, arguments.label, corners_run), indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
