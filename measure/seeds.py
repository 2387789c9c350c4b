# ======================================================================
# seeds.py : mismatch netlists for a run of seeds in one process
# ======================================================================

import argparse
import sys
from pathlib import Path

from measure import mismatch
from measure.mismatch import MismatchError


def write(text, cells, seeds, sigma_mv, folder):
    """seedNN/cells.spice under folder for seeds 0 to seeds - 1, each as
    measure.mismatch draws it; returns a log line a seed."""
    if seeds < 1:
        raise MismatchError("no seeds asked for")
    lines = []
    for seed in range(seeds):
        result, draws = mismatch.apply(text, cells, seed, sigma_mv)
        path = Path(folder) / f"seed{seed:02d}" / "cells.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(result)
        worst = max(draws, key=lambda draw: abs(draw[5]))
        lines.append(f"# seed {seed}: {len(draws)} devices, largest shift"
                     f" {worst[5] * 1e3:+.2f} mV on {worst[0]}.{worst[1]}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.seeds",
                                     description="seedNN/cells.spice with fixed-seed delvtrand")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--seeds", type=int, required=True)
    parser.add_argument("--sigma-mv", type=float, default=mismatch.SIGMA_MV)
    parser.add_argument("--out-dir", required=True)
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.netlist) as file:
            text = file.read()
        lines = write(text, arguments.cells, arguments.seeds, arguments.sigma_mv, arguments.out_dir)
    except (OSError, MismatchError) as error:
        print(f"seeds: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
