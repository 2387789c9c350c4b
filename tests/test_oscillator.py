# ======================================================================
# test_oscillator.py : calibration replay on known band curves
# ======================================================================

import numpy as np
import pytest

from model import oscillator
from measure.waveform import WaveformError


def curve_text(order=range(8), start=3.0e9, step=0.6e9, gain=4.5e9, vdd=0.7):
    lines = []
    for band in order:
        for vctrl in np.linspace(0.15, vdd - 0.15, 5):
            frequency = start + band * step + gain * (vctrl - vdd / 2)
            lines.append(f"curve band={band} vctrl={vctrl:.4f} f_ghz={frequency / 1e9:.6f}")
    return "\n".join(lines)


def test_curves_are_read_whatever_their_order():
    forward = oscillator.read_curves(curve_text())
    backward = oscillator.read_curves(curve_text(order=range(7, -1, -1)))
    for one, other in zip(forward, backward):
        assert one.frequency.tolist() == other.frequency.tolist()
    assert forward[2](0.35) == pytest.approx(4.2e9)


@pytest.mark.parametrize("text", ["", curve_text(order=range(7)),
                                  curve_text().replace("f_ghz=3.0", "f_ghz=x3.0")])
def test_missing_or_garbled_curves_fail(text):
    with pytest.raises((WaveformError, ValueError)):
        oscillator.read_curves(text)


def test_search_finds_the_band_nearest_the_target():
    bands = oscillator.read_curves(curve_text())
    assert oscillator.search_band(bands, 7.0e9, 0.35) == 7
    assert oscillator.search_band(bands, 4.2e9, 0.35) == 2
    assert oscillator.search_band(bands, 4.45e9, 0.35) == 2
    assert oscillator.search_band(bands, 4.55e9, 0.35) == 3
    assert oscillator.search_band(bands, 2.0e9, 0.35) == 0


def test_gain_and_lock_point():
    bands = oscillator.read_curves(curve_text())
    assert bands[5].gain(0.35) == pytest.approx(4.5e9, rel=1e-6)
    assert oscillator.lock_point(bands[5], 6.0e9 + 0.45e9, 0.7) == pytest.approx(0.45, abs=1e-3)
    with pytest.raises(WaveformError):
        oscillator.lock_point(bands[0], 7.0e9, 0.7)


def test_pump_code_follows_the_gain():
    nominal = oscillator.pump_code(4.0e9, 28)
    assert 10e-6 * (nominal + 4) == pytest.approx(100e-6)
    assert oscillator.pump_code(9.0e9, 28) < nominal
    assert oscillator.pump_code(3.0e9, 28) > nominal
    assert oscillator.pump_code(4.0e9, 14) < nominal
