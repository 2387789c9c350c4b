# ======================================================================
# plot_lock.py : the whole-transistor lock against the settling run
# ======================================================================
# Draws the fb - ref error and vctrl of the whole-transistor run (make
# loop-full) beside those of the settling run that ran with it, which
# is the loop bench's settling run (phase-domain oscillator and divider).

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import waveform  # noqa: E402
from measure.loopcheck import run_errors  # noqa: E402


def main(argv):
    if len(argv) != 6:
        print("usage: plot_lock.py FULL_WAVE SETTLE_WAVE VDD OUT_PNG RUN_NAME", file=sys.stderr)
        return 2
    full_wave, settle_wave, vdd, out, run_name = argv[1], argv[2], float(argv[3]), Path(argv[4]), argv[5]
    try:
        runs = [("whole transistor", run_errors(full_wave, 6, vdd)),
                ("settling run", run_errors(settle_wave, 3, vdd))]
    except (OSError, waveform.WaveformError) as error:
        print(f"plot_lock.py: {error}", file=sys.stderr)
        return 1
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    end = min(times[-1] for _, (times, _, _) in runs)
    for label, (times, errors, vctrl) in runs:
        keep = times <= end
        upper.plot(times[keep] * 1e6, errors[keep] * 1e12, linewidth=0.8, label=label)
        lower.plot(times[keep] * 1e6, vctrl[keep], linewidth=0.8, label=label)
    upper.set_ylabel("fb - ref (ps)")
    upper.grid(True, linewidth=0.3)
    upper.legend(fontsize=8)
    lower.set_ylabel("vctrl at each reference edge (V)")
    lower.set_xlabel("time from the first reference edge (us)")
    lower.grid(True, linewidth=0.3)
    figure.suptitle("Lock at N = 28 from the preset, fb late: every block in transistors against the\n"
                    f"settling run (phase-domain oscillator and divider), schematic, {run_name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"{out}: {len(runs[0][1][1])} and {len(runs[1][1][1])} cycles")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
