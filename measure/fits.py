# ======================================================================
# fits.py : fit files for the bench scripts
# ======================================================================

import argparse
import sys

from model import FitError
from model.calibration import SEARCH_TARGET, SHORT
from model.oscillator import Curve
from model.report import read_json as read


def get(arguments):
    data = read(arguments.file)
    lines = []
    for key in arguments.keys:
        value = data
        for part in key.split("."):
            if not isinstance(value, dict) or part not in value:
                raise FitError(f"{arguments.file}: no {key}")
            value = value[part]
        if isinstance(value, bool):
            value = int(value)
        lines.append(f"{key} {value}")
    return lines


def merge(arguments):
    points, vdd, corner = [], None, ""
    for path in arguments.curves:
        curve = Curve.read(path)
        if vdd is not None and abs(curve.vdd - vdd) > 1e-9:
            raise FitError(f"{path}: supply {curve.vdd} V, not {vdd} V")
        vdd, corner = curve.vdd, curve.corner
        points += read(path)["points"]
    Curve(points, vdd, corner).write(arguments.out)
    return [f"points {len(points)}"]


def bands(arguments):
    """Bands whose frequency at the mid-window tap is the nearest to the
    search's aim for some N of the range (N x fref times the search's
    count target over its 256-cycle window), which the band search will
    end on.  The mid-window tap is the one the hold steps reach, or vdd/2."""
    curve = Curve.read(arguments.curve)
    middle = curve.vdd * 7 / 14 if arguments.middle is None else arguments.middle
    nearest = set()
    for n in range(arguments.n[0], arguments.n[1] + 1):
        target = n * arguments.fref * SEARCH_TARGET / SHORT
        nearest.add(min(curve.bands(), key=lambda band: abs(curve.frequency(band, middle) - target)))
    return [f"bands {','.join(map(str, sorted(nearest)))}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.fits")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("get")
    command.add_argument("file")
    command.add_argument("keys", nargs="+")
    command.set_defaults(function=get)

    command = commands.add_parser("merge")
    command.add_argument("--out", required=True)
    command.add_argument("curves", nargs="+")
    command.set_defaults(function=merge)

    command = commands.add_parser("bands")
    command.add_argument("--curve", required=True)
    command.add_argument("--n", type=int, nargs=2, default=(16, 28))
    command.add_argument("--fref", type=float, default=250e6)
    command.add_argument("--middle", type=float, help="mid-window tap reached, V")
    command.set_defaults(function=bands)

    arguments = parser.parse_args(argv)
    try:
        lines = arguments.function(arguments)
    except (FitError, ValueError) as error:
        print(f"fits {arguments.command}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
