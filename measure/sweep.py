# ======================================================================
# sweep.py : oscillator sweep logs to a curve file
# ======================================================================

import argparse
import json
import math
import re
import sys

POINT = re.compile(r"^point\s+(.*)$", re.M)
FIELDS = ("band", "vctrl", "f_hz", "ring_ua")


class SweepError(ValueError):
    pass


def read_points(text, source="log"):
    points = []
    for match in POINT.finditer(text):
        fields = dict(pair.split("=", 1) for pair in match.group(1).split() if "=" in pair)
        if set(fields) != set(FIELDS):
            raise SweepError(f"{source}: cannot read '{match.group(0).strip()}'")
        try:
            point = {"band": int(fields["band"]), "vctrl": float(fields["vctrl"]),
                     "f_hz": float(fields["f_hz"]), "ring_ua": float(fields["ring_ua"])}
        except ValueError:
            raise SweepError(f"{source}: garbled point '{match.group(0).strip()}'") from None
        if not (math.isfinite(point["f_hz"]) and point["f_hz"] > 0):
            raise SweepError(f"{source}: no oscillation at band {point['band']}, vctrl {point['vctrl']}")
        points.append(point)
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description="gather oscillator sweep points")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--expect", type=int, required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("logs", nargs="+")
    args = parser.parse_args(argv)

    points = []
    for path in args.logs:
        try:
            with open(path) as file:
                points += read_points(file.read(), path)
        except OSError as error:
            raise SystemExit(f"sweep: {error}")
        except SweepError as error:
            raise SystemExit(f"sweep: {error}")
    if len(points) != args.expect:
        raise SystemExit(f"sweep: {len(points)} points read, {args.expect} expected")

    points.sort(key=lambda point: (point["band"], point["vctrl"]))
    with open(args.out, "w") as file:
        json.dump({"corner": args.corner, "vdd": args.vdd, "points": points}, file, indent=1)
    for point in points:
        print(f"band {point['band']} vctrl {point['vctrl']:.4f} f_ghz {point['f_hz'] / 1e9:.5f} "
              f"ring_ua {point['ring_ua']:.1f}")


if __name__ == "__main__":
    sys.exit(main())
