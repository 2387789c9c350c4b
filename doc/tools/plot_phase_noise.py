# ======================================================================
# plot_phase_noise.py : output phase noise by source at 7.0 GHz
# ======================================================================

import re
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model import FitError  # noqa: E402
from model.jitter import BAND_HIGH, BAND_LOW, budget, output_spectra  # noqa: E402
from model.report import N_BANDWIDTH, loops, pump_noise, read_pump, read_replay, read_ring  # noqa: E402

LABELS = {"ring": "ring", "pump": "charge pump", "bias": "pump bias", "resistor": "filter resistor",
          "reference": "reference"}


# The bench log gives the passives and temperature that the model used.
def bench_values(log):
    text = log.read_text()
    passives = re.search(r"calibrated loop, passives at this corner R = (\S+) Ohm, C1 = (\S+) F, C2 = (\S+) F ", text)
    carrier = re.search(r"jitter estimate over the passive box, 10 kHz to 125 MHz at (\S+) GHz, (\S+) C", text)
    if passives is None or carrier is None:
        raise FitError(f"{log}: no model section (calibrated loop and jitter estimate lines)")
    return [float(value) for value in passives.groups()], float(carrier.group(2))


def main(argv):
    if len(argv) != 4:
        print("usage: plot_phase_noise.py PLL_BENCH_FOLDER OUT_PNG RUN_NAME", file=sys.stderr)
        return 2
    folder, out, run_name = Path(argv[1]), Path(argv[2]), argv[3]
    if not folder.is_dir():
        print(f"plot_phase_noise.py: no pll bench run at {folder}", file=sys.stderr)
        return 1
    corner = folder.name
    try:
        (r, c1, c2), temperature = bench_values(folder / "command.log")
        fits = folder / "fits"
        replay = read_replay(fits / "replay.json")
        pump = read_pump(fits / "pump.json")
        ring = read_ring(fits / "ring_noise.json")
    except (OSError, FitError) as error:
        print(f"plot_phase_noise.py: {error}", file=sys.stderr)
        return 1

    loop = loops(replay, pump, r, c1, c2)[N_BANDWIDTH]
    noise, bias = pump_noise(pump)
    carrier = loop.n * loop.fref
    frequency = np.logspace(3, 9, 601)
    spectra = output_spectra(loop, ring, noise, bias, temperature, frequency)
    jitter = budget(loop, ring, noise, bias, temperature)

    # L(f) is half the one-sided phase density
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for name, density in spectra.items():
        label = f"{LABELS[name]}, {jitter[name] * 1e12:.2f} ps"
        axes.semilogx(frequency, 10 * np.log10(density / 2), linewidth=1, label=label)
    total = sum(spectra.values())
    axes.semilogx(frequency, 10 * np.log10(total / 2), color="black", linewidth=1.6,
                  label=f"total, {jitter['total'] * 1e12:.2f} ps rms")
    axes.axvspan(BAND_LOW, BAND_HIGH, color="0.92", zorder=0)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-180, -60)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left", title="rms jitter, 10 kHz to 125 MHz (shaded)", title_fontsize=8)
    axes.set_title(f"Estimated phase noise by source at {carrier / 1e9:.1f} GHz (N = {loop.n}), {corner},"
                   f" {temperature:g} C\nphase-domain model fitted to the pll bench\n{run_name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"{out}: {corner}, total {jitter['total'] * 1e12:.3f} ps rms")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
