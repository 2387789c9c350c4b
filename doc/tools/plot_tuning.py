# ======================================================================
# plot_tuning.py : tuning curves of every band at three corners
# ======================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model import FitError  # noqa: E402
from model.oscillator import Curve  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
STYLE = {1.0: "-", 2.0: "--"}


def main(argv):
    if len(argv) < 5 or (len(argv) - 3) % 2:
        print("usage: plot_tuning.py OUT_PNG RUN_NAME CORNER:WIRE_SCALE CURVE_JSON ...", file=sys.stderr)
        return 2
    out, run_name, pairs = Path(argv[1]), argv[2], argv[3:]
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(11, 4), sharey=True)
    drawn = set()
    for label, path in zip(pairs[::2], pairs[1::2]):
        corner, _, scale = label.partition(":")
        if corner not in CORNERS or scale not in ("1", "2"):
            print(f"plot_tuning.py: '{label}' is not CORNER:1 or CORNER:2 of {CORNERS}", file=sys.stderr)
            return 2
        try:
            curve = Curve.read(path)
        except FitError as error:
            print(f"plot_tuning.py: {error}", file=sys.stderr)
            return 1
        axis = axes[CORNERS.index(corner)]
        for band in curve.bands():
            vctrl, frequency = curve.band_points(band)
            axis.plot(vctrl, frequency / 1e9, STYLE[float(scale)], color=f"C{band}",
                      label=f"band {band}" if scale == "1" else None)
        drawn.add(label)
    for corner, axis in zip(CORNERS, axes):
        axis.axhspan(4.0, 7.0, color="0.9", zorder=0)
        axis.set_title(f"{corner} (solid wire scale 1, dashed 2)", fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    axes[0].legend(fontsize=7, loc="upper left")
    figure.suptitle(f"Ring oscillator tuning curves, schematic, {run_name}", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"{out}: {len(drawn)} sweeps")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
