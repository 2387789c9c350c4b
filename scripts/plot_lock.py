# ======================================================================
# plot_lock.py : settling run's phase error and vctrl
# ======================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import waveform  # noqa: E402
from measure.loopcheck import levels  # noqa: E402


def main(argv):
    if len(argv) != 5:
        print("usage: plot_lock.py SETTLE_WAVE VDD OUT_PNG RUN_NAME", file=sys.stderr)
        return 2
    wave, vdd, out, run_name = argv[1], float(argv[2]), Path(argv[3]), argv[4]
    try:
        time, (reference, feedback, vctrl) = waveform.read_wrdata(wave, 3)
    except (OSError, waveform.WaveformError) as error:
        print(f"plot_lock.py: {error}", file=sys.stderr)
        return 1
    level = levels(vdd)
    reference_edges = waveform.crossings(time, reference, level, "rise")
    feedback_edges = waveform.crossings(time, feedback, level, "rise")
    if len(reference_edges) < 3:
        print(f"plot_lock.py: only {len(reference_edges)} reference edges in {wave}", file=sys.stderr)
        return 1
    edges = reference_edges[1:-1]
    errors = waveform.phase_errors(edges, feedback_edges)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    upper.plot(edges * 1e6, errors * 1e12, linewidth=0.8)
    upper.set_ylabel("phase error (ps)")
    upper.grid(True, linewidth=0.3)
    lower.plot(time * 1e6, vctrl, linewidth=0.5)
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (us)")
    lower.grid(True, linewidth=0.3)
    figure.suptitle(f"Settling run at N = 28 from the preset, fb 200 ps late, then a 100 ps\n"
                    f"reference step (schematic PFD, pump, filter and bias), {run_name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"{out}: {len(errors)} cycles")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
