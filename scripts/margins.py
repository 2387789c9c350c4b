# ======================================================================
# margins.py : margin table of a sign-off run, wire scale 1 and 2
# ======================================================================

import re
import sys
import tomllib
from pathlib import Path

from results_table import CORNERS, read_values

ROOT = Path(__file__).resolve().parent.parent
WIRE2 = "_wire2"

# Figures that the benches print and no row reads: (figure, bench, unit,
# aim).  The switch margin's aim is a quarter input cycle at 7.7 GHz.
PRINTED = [("switch_margin_ps", "div", "ps", 32.5)]


class MarginError(Exception):
    pass


def margin(values, row):
    """Distance from the worst value to the nearer bound, positive when met."""
    distances = []
    for value in values:
        if "min" in row:
            distances.append(value - row["min"])
        if "max" in row:
            distances.append(row["max"] - value)
    return min(distances)


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']} {row['unit']}"
    if "min" in row:
        return f"at least {row['min']} {row['unit']}"
    return f"at most {row['max']} {row['unit']}"


def figure_text(values):
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def pending_rows(path, rows):
    """Rows that signoff/pending holds open: by name, or through their
    bench's key (a bench not built yet)."""
    keys = {line.split()[0] for line in path.read_text().splitlines() if line.split()}
    return {row["name"] for row in rows
            if f"pll:spec:{row['name']}" in keys or row["figure"].split(".")[0] in keys}


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def entries(found, rows, pending):
    """One entry a base row and corner: limit, figures and margins at
    wire scale 1 and, where a _wire2 row exists, 2."""
    by_name = {row["name"]: row for row in rows}
    result = []
    for row in rows:
        if row["name"].endswith(WIRE2):
            continue
        partner = by_name.get(row["name"] + WIRE2)
        for corner in row.get("corners", CORNERS):
            cells = [row["name"] + (" (stretch)" if row.get("stretch") else ""), corner, limit_text(row)]
            margins = []
            for scale, current in (("1", row), ("2", partner)):
                if current is None or corner not in current.get("corners", CORNERS):
                    cells += ["no run", ""]
                    continue
                where = corner + ("" if scale == "1" else " wire_scale=2.0")
                values = found.get((current["name"], where))
                if not values:
                    if current["name"] in pending:
                        cells += ["pending", ""]
                        continue
                    raise MarginError(f"no figure of {current['name']} at {where} in the run")
                value = [number for number, _ in values]
                margins.append(margin(value, current))
                met = "met" if margins[-1] >= 0 else "missed"
                shown = met if current["unit"] == "flag" else f"{margins[-1]:+.4g} ({met})"
                cells += [figure_text(value), shown]
            change = f"{margins[1] - margins[0]:+.4g}" if len(margins) == 2 and row["unit"] != "flag" else ""
            result.append(cells + [change])
    return result


def printed_value(spec, bench, figure, corner, scale):
    """A figure from the post-processor's log of one bench run, in the
    run's spec folder."""
    folder = corner if scale == "1" else f"{corner}_wire_scale_2.0"
    log = spec / bench / folder / "post.log"
    if not log.is_file():
        raise MarginError(f"no {log}")
    found = re.findall(rf"^{re.escape(figure)} = (\S+)$", log.read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise MarginError(f"{log} gives {figure} {len(found)} times, expected once")
    try:
        return float(found[0])
    except ValueError:
        raise MarginError(f"{log}: {figure} reads '{found[0][:40]}'") from None


def printed_entries(spec):
    """One entry a printed figure and corner, against its aim."""
    result = []
    for figure, bench, unit, aim in PRINTED:
        for corner in CORNERS:
            cells = [f"{figure} ({bench} bench, aim)", corner, f"at least {aim} {unit}"]
            margins = []
            for scale in ("1", "2"):
                value = printed_value(spec, bench, figure, corner, scale)
                margins.append(value - aim)
                cells += [f"{value:.4g}", f"{margins[-1]:+.4g} ({'met' if margins[-1] >= 0 else 'missed'})"]
            result.append(cells + [f"{margins[1] - margins[0]:+.4g}"])
    return result


def document(run_name, rows):
    header = ["Row", "Corner", "Limit", "Wire scale 1", "Margin", "Wire scale 2", "Margin", "Change"]
    lines = [".. Generated by scripts/margins.py from the run named below; do not edit.",
             ".. Included by doc/datasheet.rst, section 6.",
             "",
             f"The figures come from {run_name}. Each is the worst value of its",
             "row at its corner, and the margin is its distance to the nearer bound",
             "in the row's unit, positive where the row is met. Wire scale 2 doubles",
             "every estimated wire load and stands in for layout. The change is the",
             "margin at wire scale 2 less the margin at wire scale 1. Rows without a",
             "doubled-wire row read 'no run' there, and rows whose bench is not built",
             "read 'pending' (signoff/pending). Rows marked aim hold a figure that a",
             "bench prints and no row reads, taken from that bench's log of the same",
             "run, against the project's own aim.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: margins.py VALUES_CSV RUN_NAME OUT_RST", file=sys.stderr)
        return 2
    values_csv, run_name, out = Path(argv[1]), argv[2], Path(argv[3])
    if not values_csv.is_file():
        print(f"margins.py: {values_csv} does not exist", file=sys.stderr)
        return 1
    rows = tomllib.loads((ROOT / "signoff/pll.limits.toml").read_text())["spec"]
    try:
        table = entries(read_values(values_csv), rows, pending_rows(ROOT / "signoff/pending", rows))
        table += printed_entries(values_csv.parent)
    except MarginError as error:
        print(f"margins.py: {error}", file=sys.stderr)
        return 1
    out.write_text(document(run_name, table))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
