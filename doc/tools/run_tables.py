# ======================================================================
# run_tables.py : performance and flow tables of a sign-off run
# ======================================================================

import argparse
import json
import re
import sys
from pathlib import Path

import results_table

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import FitError, tracking  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
WIRE2 = "_wire_scale_2.0"
SOURCES = ("ring", "pump", "bias", "resistor", "reference")


class TableError(Exception):
    pass


# ----------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror or error}") from None


def find(pattern, text, where, what):
    match = re.search(pattern, text, re.MULTILINE)
    if match is None:
        raise TableError(f"{where}: no {what}")
    return match.groups()


def read_values(spec):
    """Row figures of the run by (row, where), read as the results table
    reads them."""
    path = Path(spec) / "values.csv"
    try:
        return {key: [value for value, _ in entries] for key, entries in results_table.read_values(path).items()}
    except (OSError, KeyError, ValueError) as error:
        raise TableError(f"{path}: not a readable values table ({error})") from None


def row_values(values, row, where):
    if (row, where) not in values:
        raise TableError(f"values.csv: no {row} at {where}")
    return values[row, where]


def pll_figures(spec, where, jitter=True):
    path = Path(spec) / "pll" / where / "command.log"
    text = read_text(path)
    figures = {}
    figures["target"], figures["tap_step"] = find(r"gain target (\S+) A Hz/V with a (\S+) mV tap step", text, path,
                                                  "gain target")
    figures["spread"] = find(r"^# gain spread over N = 16 to 28: (\S+) to (\S+)%$", text, path, "gain spread")
    figures["margin"] = find(r"^# worst phase margin (\S+) deg at N = (\d+), R x (\S+), C x (\S+) of nominal$",
                             text, path, "worst phase margin")
    if jitter:
        for source in SOURCES:
            figures[source] = find(rf"^#\s+{source}\s+(\S+) ps rms", text, path, f"{source} jitter")[0]
        figures["jitter"] = find(r"^jitter_ps = (\S+)$", text, path, "jitter_ps")[0]
    figures["bandwidth_n"] = find(r"^bw_all_mhz = (\S+)\nbw_all_mhz = (\S+)$", text, path, "bandwidth over N")
    figures["box"] = find(r"^bw_mhz = (\S+)\nbw_mhz = (\S+)$", text, path, "bandwidth over the box")
    return figures


def loop_figures(spec, where):
    path = Path(spec) / "loop" / where / "command.log"
    text = read_text(path)
    reads = re.findall(r"^# ring gain at the N = (\d+) lock point .*?, taps-only curve\s+(\S+) GHz/V, (\S+)%",
                       text, re.MULTILINE)
    if not reads:
        raise TableError(f"{path}: no ring gain reading")
    core = re.findall(r"^# ring gain at the N = (\d+) lock point .*?: core\s+(\S+) GHz/V", text, re.MULTILINE)
    largest = find(r"^ring_gain_err_pct = (\S+)$", text, path, "ring_gain_err_pct")[0]
    return {"reads": [(n, dict(core).get(n, "?"), curve, error) for n, curve, error in reads], "largest": largest}


BLOCKS = ("ring", "buffer", "divider", "pump")
CLOCK = ("duty_pct", "rise_ps", "fall_ps")


def clock_figures(spec, where):
    path = Path(spec) / "loop" / where / "command.log"
    text = read_text(path)
    figures = {key: find(rf"^clkout_{key} = (\S+)$", text, path, f"clkout_{key}")[0] for key in CLOCK}
    for block in BLOCKS:
        figures[block] = find(rf"^power_{block}_mw = (\S+)$", text, path, f"power_{block}_mw")[0]
    figures["whole"] = find(r"^power_mw = (\S+)$", text, path, "power_mw")[0]
    return figures


def on_time(spec, where):
    path = Path(spec) / "pll" / where / "command.log"
    return find(r"^# pfd_on_time_ps (\S+)$", read_text(path), path, "pfd_on_time_ps")[0]


def ring_power(spec, where):
    path = Path(spec) / "osc" / where / "run.log"
    return find(r"^ring_power_mw = (\S+)", read_text(path), path, "ring_power_mw")[0]


def flow_figures(spec):
    path = Path(spec) / "flow" / "tt" / "command.log"
    text = read_text(path)
    figures = {}
    for corner in ("slow", "fast"):
        figures[corner] = find(rf"^{corner} corner: setup slack (\S+) ns, hold slack (\S+) ns$", text, path,
                               f"{corner} corner slack")
    figures["cells"] = find(r"^controller: (\d+) cells, (\S+) um2 of cells$", text, path, "cell count")
    figures["violations"] = find(r"^route_violations = (\d+)$", text, path, "route_violations")[0]
    figures["seconds"] = find(r"^flow wall time (\d+) s", text, path, "flow wall time")[0]
    zero = re.search(r"^route_zero_pass = (\d+)$", text, re.MULTILINE)
    missing = re.search(r"^# no route_zero_pass: (.+)$", text, re.MULTILINE)
    if zero is None and missing is None:
        raise TableError(f"{path}: neither route_zero_pass nor the reason for its absence")
    figures["zero_pass"] = zero.group(1) if zero else None
    log = Path(spec) / "flow" / "tt" / "orfs" / "logs" / "asap7" / "pll_controller" / "base" / "5_2_route.log"
    figures["passes"] = re.findall(r"Number of violations = (\d+)", read_text(log))
    if not figures["passes"]:
        raise TableError(f"{log}: no violation count of any router pass")
    return figures


def range_figures(spec, where):
    path = Path(spec) / "range" / where / "range_table.json"
    try:
        record = json.loads(read_text(path))
        rows = [(int(row["n"]), int(row["band"]), float(row["vlock"]), float(row["target_hz"]),
                 [(float(end["temp"]), float(end["low_hz"]), float(end["high_hz"]), float(end["room_pct"]))
                  for end in row["temps"]])
                for row in record["rows"]]
        margin = float(record["drift_margin_pct"])
        temp = float(record["corner_temp"])
    except (ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path}: not a readable range record ({error})") from None
    if sorted(n for n, *_ in rows) != list(range(16, 29)) or any(not ends for *_, ends in rows):
        raise TableError(f"{path}: the record does not hold N = 16 to 28, each at another temperature")
    return temp, margin, rows


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def performance(spec, run):
    values = read_values(spec)
    power = [[corner, f"{float(ring_power(spec, corner)):.3f} mW",
              f"{max(row_values(values, 'power', corner)):.3f} mW"] for corner in CORNERS]
    pll = {corner: pll_figures(spec, corner) for corner in CORNERS}
    jitter = [[source] + [f"{float(pll[corner][source]):.3f} ps" for corner in CORNERS] for source in SOURCES]
    jitter.append(["total (jitter_ps)"] + [f"{float(pll[corner]['jitter']):.3f} ps" for corner in CORNERS])

    gain = []
    for corner in CORNERS:
        for where, label in ((corner, "1"),):
            figures = pll[corner]
            box_low, box_high = figures["box"]
            box_text = f"{float(box_low):.2f} to {float(box_high):.2f} MHz"
            low, high = figures["spread"]
            margin, n_margin = figures["margin"][0], figures["margin"][1]
            bandwidth_low, bandwidth_high = figures["bandwidth_n"]
            gain.append([corner, label, f"{float(figures['target']) / 1e3:.2f}e3 A Hz/V at a {figures['tap_step']} mV tap step",
                         f"{low} to {high}%", box_text,
                         f"{float(bandwidth_low):.2f} to {float(bandwidth_high):.2f} MHz",
                         f"{float(margin):.1f} deg at N = {n_margin}"])

    ring = []
    for corner in CORNERS:
        figures = loop_figures(spec, corner)
        reads = ", ".join(f"N = {n}: {float(error):+.2f}%" for n, _, _, error in figures["reads"])
        ring.append([corner, reads, f"{float(figures['largest']):.2f}%"])

    lines = [f".. Generated by doc/tools/run_tables.py from the run named below; do not edit.", "",
             f"The figures come from {run}.", "",
             "The table below gives the ring's power at 7.0 GHz in the osc bench and the synthesizer's in the loop"
             " bench's transistor run at N = 28 (schematic).", ""]
    lines += list_table(["Corner", "Ring at 7.0 GHz", "Synthesizer at 7.0 GHz"], power)
    lines += ["The table below gives each source's rms jitter at 7.0 GHz at the worst point of the passive box"
              " (model, estimate).", ""]
    lines += list_table(["Source"] + CORNERS, jitter)
    lines += ["The table below gives the loop gain after calibration with the design's wire loads (model on the"
              " pll bench's schematic fits); no row reads the loop model with doubled wire loads, so the pll bench"
              " does not run it there. The spread is Icp x Kvco / N over N = 16 to 28 against the aim that the corner's"
              " reached tap step and measured code step stand for. The box is the N = 28 bandwidth over the +-20% passive box (the loop_bandwidth row at wire"
              " scale 1), and the margin is the worst over N and the box.", ""]
    lines += list_table(["Corner", "Wire scale", "Aim", "Spread", "Box at N = 28", "Bandwidth over N",
                         "Worst phase margin"], gain)
    lines += ["The table below gives the transistor core's gain against the taps-only curve's at each N that the"
              " loop bench reads (schematic, ring_gain_err_pct is the largest magnitude).", ""]
    lines += list_table(["Corner", "Core against curve", "ring_gain_err_pct"], ring)
    return "\n".join(lines)


def clock(spec, run):
    rows = []
    for where, label in [(corner, corner) for corner in CORNERS] + [("tt" + WIRE2, "tt, wire scale 2")]:
        figures = clock_figures(spec, where)
        rows.append([label, f"{float(figures['duty_pct']):.1f}%", f"{float(figures['rise_ps']):.1f} ps",
                      f"{float(figures['fall_ps']):.1f} ps"]
                     + [f"{float(figures[block]):.3f} mW" for block in BLOCKS + ("whole",)]
                     + [f"{float(on_time(spec, where)):.1f} ps"])

    lines = [".. Generated by doc/tools/run_tables.py from the run named below; do not edit.", "",
             f"The figures come from {run}.", ""]
    lines += ["The table below gives the sampling clock at its 20 fF load and each block's power from its own"
              " supply, read in the loop bench's transistor run at N = 28 in lock at 7.0 GHz (schematic), and the"
              " PFD's on-time from the pll bench's pump fit. Duty cycle and 20 to 80% edge times are read over"
              " the run's last four reference cycles. The pump column holds the bias, PFD, pump and loop"
              " filter.", ""]
    lines += list_table(["Corner", "Duty", "Rise", "Fall", "Ring", "Buffer", "Divider", "Pump", "Whole",
                         "PFD on-time"], rows)
    return "\n".join(lines)


def flow(spec, run):
    figures = flow_figures(spec)
    rows = [["Worst setup slack", f"{figures['slow'][0]} ns", f"{figures['fast'][0]} ns"],
            ["Worst hold slack", f"{figures['slow'][1]} ns", f"{figures['fast'][1]} ns"]]
    lines = [".. Generated by doc/tools/run_tables.py from the run named below; do not edit.", "",
             f"The flow's figures in {run} (flow bench, routed layout with extracted parasitics) are given in the"
             " table below.", ""]
    lines += list_table(["Figure", "Slow library", "Fast library"], rows)
    settled = (f"The route was first clean after pass {figures['zero_pass']}, counted from 0."
               if figures["zero_pass"] is not None else "The route never reached zero violations.")
    lines += [f"The detailed router left {figures['violations']} violations after {len(figures['passes'])} passes"
              f" ({', '.join(figures['passes'])} after each). {settled} The controller has {int(figures['cells'][0]):,} logic"
              f" cells ({figures['cells'][1]} um2 without taps and fillers), and the flow took {figures['seconds']} s"
              " of wall time on two threads in that run, beside the other benches.", ""]
    return "\n".join(lines)


def range_table(spec, run):
    rows = []
    margins = []
    for corner in CORNERS:
        temp, margin, entries = range_figures(spec, corner)
        margins.append(f"{margin:.2f}% at {corner} (calibrated at {temp:.0f} C)")
        for n, band, vlock, target, ends in entries:
            for other, low, high, room in ends:
                rows.append([corner, str(n), str(band), f"{vlock:.4f} V", f"{other:.0f} C",
                             f"{low / 1e9:.3f} to {high / 1e9:.3f} GHz", f"{room:+.2f}%"])

    lines = [".. Generated by doc/tools/run_tables.py from the run named below; do not edit.", "",
             f"The figures come from {run} (range bench, schematic; held ranges and loop figures from the"
             " model on that bench's runs).", "",
             "The table below gives, for each N, the band and lock point that the replay of the controller picks"
             " at the corner, and that band's frequency at both ends of the control window (0.15 V and"
             " vdd - 0.15 V) with the die at the other end of -40 to 125 C. The room is the distance from"
             " N x 250 MHz to the nearer window end, in percent of N x 250 MHz, and is negative where the"
             " target lies outside the window.", ""]
    lines += list_table(["Corner", "N", "Band", "Lock point", "Taken to", "Window", "Room"], rows)
    lines += [f"The smallest room (drift_margin_pct) is {', '.join(margins)}.", ""]
    lines += held_table(spec)
    lines += drift_loop_table(spec)
    lines += crossing_lines(spec)
    return "\n".join(lines)


def held_table(spec):
    """Held range of every N by the model (model.tracking) from the range
    bench's window ends at the corner's own temperature and the other end."""
    rows = []
    for corner in CORNERS:
        path = Path(spec) / "range" / corner / "range_table.json"
        try:
            record = json.loads(read_text(path))
            temp = float(record["corner_temp"])
            for row in record["rows"]:
                held = tracking.held_range(row["target_hz"], tracking.row_spans(row), temp)
                if held is None:
                    rows.append([corner, str(row["n"]), str(row["band"]), "not reached", "", "no"])
                else:
                    rows.append([corner, str(row["n"]), str(row["band"]), f"{held[0]:.0f} C", f"{held[1]:.0f} C",
                                 "yes" if tracking.whole(held) else "no"])
        except (ValueError, KeyError, TypeError, FitError) as error:
            raise TableError(f"{path}: no held range ({error})") from None
    return (["The model (model.tracking) gives, for each N, the temperatures over which the picked band still"
             " reaches N x 250 MHz inside the control window, with the window's ends taken as straight lines in"
             " temperature between the range bench's runs at the corner's own temperature and at the other"
             " end, on a 1 C grid. A band that holds the target up to one end of the range only is not"
             " trackable.", ""]
            + list_table(["Corner", "N", "Band", "Held from", "Held to", "Whole range"], rows))


def drift_loop_table(spec):
    """The loop at every N's drifted lock point, by the model on the range
    bench's runs."""
    rows = []
    for corner in CORNERS:
        path = Path(spec) / "range" / corner / "drift_loop.json"
        try:
            record = json.loads(read_text(path))
            entries = record["rows"]
            if sorted({int(entry["n"]) for entry in entries}) != list(range(16, 29)):
                raise ValueError("the rows do not hold N = 16 to 28")
            for entry in entries:
                own = (f"{float(entry['own_temp']):.0f} C", f"{entry['vlock_own']:.4f} V",
                       f"{entry['kvco_own'] / 1e9:.2f} GHz/V", f"{entry['icp_own'] * 1e6:.1f} uA")
                if entry["locked"]:
                    drifted = (f"{entry['vlock_drifted']:.4f} V", f"{entry['kvco_drifted'] / 1e9:.2f} GHz/V",
                               f"{entry['icp_other'] * 1e6:.1f} uA",
                               f"{entry['bw_min'] / 1e6:.2f} to {entry['bw_max'] / 1e6:.2f} MHz",
                               f"{entry['pm_worst']:.1f} deg")
                else:
                    drifted = ("outside the window", "", "", "no lock", "no lock")
                rows.append([corner, str(entry["n"]), str(entry["band"]), str(entry["pump_code"]),
                             f"{own[0]} to {float(entry['other_temp']):.0f} C", f"{own[1]} to {drifted[0]}",
                             f"{own[2]} to {drifted[1]}" if entry["locked"] else own[2],
                             f"{own[3]} to {drifted[2]}" if entry["locked"] else own[3],
                             drifted[3], drifted[4], f"{float(entry['room_pct']):+.2f}%"])
        except (ValueError, KeyError, TypeError) as error:
            raise TableError(f"{path}: not a readable drifted-loop record ({error})") from None
    return (["The table below gives, for every N, the loop that the calibration at the corner's own temperature"
             " leaves at the other end of the range (model on the range bench's schematic runs). The band and"
             " pump code are the calibrated ones. The drifted lock point and the ring's gain there come from"
             " the band's curve measured about that point at the other temperature, and the pump current from"
             " the pump run at the code and the drifted lock point there. The bandwidth and the phase margin"
             " are taken over the +-20% passive box, which moves the loop filter's R and C to 0.8, 1.0 and 1.2"
             " of nominal about the loop calibrated with the corner's own passives. The ring's bank and the"
             " pump's resistors stay at the corner's scales. An N whose target lies outside the window at the"
             " other temperature has no lock point there.", ""]
            + list_table(["Corner", "N", "Band", "Code", "Temperature", "Lock point", "Ring gain", "Pump current",
                          "Bandwidth, box", "Phase margin, box", "Room"], rows))


CROSSING = "ff_cap_scale_1.2_res_scale_1.2"


def crossing_lines(spec):
    """N = 28 on fast transistors with every passive 1.2 times nominal,
    calibrated cold and warmed, the case of the row
    drift_bandwidth_fast_high_passives."""
    path = Path(spec) / "range" / CROSSING / "drift_loop.json"
    try:
        record = json.loads(read_text(path))
        entries = [entry for entry in record["rows"] if int(entry["n"]) == 28]
        if len(entries) != 1 or float(entries[0]["other_temp"]) != 125.0:
            raise ValueError("no single row of N = 28 warmed to 125 C")
        entry = entries[0]
        if (float(entry["own_temp"]), record["filter"]["r_scale"], record["filter"]["c_scale"]) != (-40.0, 1.2, 1.2):
            raise ValueError("not a die with every passive 1.2 times nominal calibrated at -40 C")
        start = (f"On ff models at 0.735 V with every resistor and capacitor of the core 1.2 times nominal, the"
                 f" calibration at -40 C puts N = 28 in band {entry['band']} at pump code {entry['pump_code']}, locked"
                 f" at {entry['vlock_own']:.4f} V with a ring gain of {entry['kvco_own'] / 1e9:.2f} GHz/V.")
        if entry["locked"]:
            end = (" Warmed to 125 C with the codes held, the lock point moves to"
                   f" {entry['vlock_drifted']:.4f} V, where the ring's gain is {entry['kvco_drifted'] / 1e9:.2f} GHz/V"
                   f" and the pump gives {entry['icp_other'] * 1e6:.1f} uA, and the unity-gain frequency at the"
                   f" die's own passives is {entry['bw_own'] / 1e6:.2f} MHz (drift_bandwidth_fast_high_passives,"
                   f" 3 to 8 MHz).")
        else:
            end = (" Warmed to 125 C with the codes held, N x 250 MHz lies outside the band's window, so"
                   " the loop has no lock point there and drift_bandwidth_fast_high_passives fails.")
    except (ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path}: not a readable record of the fast die with high passives ({error})") from None
    return ["", start + end, ""]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/tools/run_tables.py")
    parser.add_argument("spec", help="the run's spec folder, e.g. build/signoff/pll/spec")
    parser.add_argument("--run", required=True, help="the run's name, as the tables give it")
    parser.add_argument("--performance", default="doc/performance_tables.rst")
    parser.add_argument("--flow", default="doc/flow_table.rst")
    parser.add_argument("--clock", default="doc/clock_table.rst")
    parser.add_argument("--range", default="doc/range_table.rst")
    arguments = parser.parse_args(argv)
    try:
        texts = {arguments.performance: performance(arguments.spec, arguments.run),
                 arguments.flow: flow(arguments.spec, arguments.run),
                 arguments.clock: clock(arguments.spec, arguments.run),
                 arguments.range: range_table(arguments.spec, arguments.run)}
    except TableError as error:
        print(f"run_tables.py: {error}", file=sys.stderr)
        return 1
    for path, text in texts.items():
        Path(path).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
