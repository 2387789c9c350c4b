# ======================================================================
# pending_table.py : the datasheet's table of rows not yet met
# ======================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HEADER = ".. Written by doc/tools/pending_table.py from signoff/pending; do not edit."


class PendingError(Exception):
    pass


def read_rows(text):
    """(key, reason) of every row; a reason may not be empty."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise PendingError(f"signoff/pending line {number}: '{parts[0]}' has no reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


def table(rows):
    lines = [HEADER, "", ".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Reason"]
    if not rows:
        lines += ["   * - none", "     - every row is met"]
    for key, reason in rows:
        lines += [f"   * - {key}", f"     - {reason}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/tools/pending_table.py")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "pending.rst")
    arguments = parser.parse_args(argv)
    try:
        text = table(read_rows(arguments.pending.read_text()))
    except (OSError, PendingError) as error:
        print(f"pending_table: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
