# ======================================================================
# test_spur.py : known-answer tests of the reference spur measurement
# ======================================================================

import math

import numpy as np
import pytest

from measure import spur

FREF = 250e6
KVCO = 5e9


def ripple(amplitude, cycles=20, phase=0.3, step=2e-12, drift=0.0, harmonic=0.0):
    time = np.arange(0.0, cycles / FREF + step / 2, step)
    angle = 2 * math.pi * FREF * time + phase
    value = 0.35 + amplitude * np.sin(angle) + harmonic * np.sin(2 * angle) + drift * time
    return time, value


def write(path, time, *vectors):
    lines = [" ".join(f"{time[i]:.12e} {vector[i]:.12e}" for vector in vectors) for i in range(len(time))]
    path.write_text("\n".join(lines) + "\n")
    return path


def expected(amplitude, kvco=KVCO):
    return 20 * math.log10(kvco * amplitude / (2 * FREF))


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_sine_amplitude():
    time, value = ripple(50e-6)
    assert spur.fundamental(time, value, FREF, 16) == pytest.approx(50e-6, rel=1e-4)


def test_known_spur():
    amplitude = spur.fundamental(*ripple(50e-6), FREF, 16)
    # 5 GHz/V x 50 uV / 500 MHz = 5e-4, so -66.02 dBc
    assert spur.spur_dbc(amplitude, KVCO, FREF) == pytest.approx(-66.0206, abs=0.01)


def test_harmonic_and_drift_are_ignored():
    time, value = ripple(20e-6, harmonic=100e-6, drift=2e3)
    assert spur.fundamental(time, value, FREF, 16) == pytest.approx(20e-6, rel=2e-3)


def test_uneven_steps():
    time, value = ripple(30e-6, step=1e-12)
    keep = np.sort(np.random.default_rng(7).choice(len(time), len(time) // 3, replace=False))
    keep = np.union1d(keep, [0, len(time) - 1])
    assert spur.fundamental(time[keep], value[keep], FREF, 12) == pytest.approx(30e-6, rel=2e-3)


def test_factor_of_two_in_amplitude_is_six_db():
    low = spur.spur_dbc(spur.fundamental(*ripple(10e-6), FREF, 16), KVCO, FREF)
    high = spur.spur_dbc(spur.fundamental(*ripple(20e-6), FREF, 16), KVCO, FREF)
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.01)


def test_factor_of_two_in_gain_is_six_db():
    amplitude = spur.fundamental(*ripple(10e-6), FREF, 16)
    assert (spur.spur_dbc(amplitude, 2 * KVCO, FREF) - spur.spur_dbc(amplitude, KVCO, FREF)
            == pytest.approx(6.0206, abs=0.001))


def test_swapped_sign_gives_the_same_spur():
    plus = spur.fundamental(*ripple(25e-6), FREF, 16)
    minus = spur.fundamental(*ripple(-25e-6), FREF, 16)
    assert minus == pytest.approx(plus, rel=1e-9)


def test_negative_gain_is_refused():
    with pytest.raises(spur.SpurError):
        spur.spur_dbc(10e-6, -KVCO, FREF)


def test_zero_amplitude_is_refused():
    with pytest.raises(spur.SpurError):
        spur.spur_dbc(0.0, KVCO, FREF)


# ----------------------------------------------------------------------
# Window and input errors
# ----------------------------------------------------------------------

def test_short_wave_is_refused():
    with pytest.raises(spur.SpurError):
        spur.fundamental(*ripple(10e-6, cycles=8), FREF, 16)


@pytest.mark.parametrize("cycles", [0, -4, 2.5])
def test_bad_cycle_count_is_refused(cycles):
    with pytest.raises(spur.SpurError):
        spur.fundamental(*ripple(10e-6), FREF, cycles)


def test_missing_file(tmp_path):
    with pytest.raises(spur.SpurError):
        spur.read_wave(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "0 0.35\n1e-12 garbage\n",
    "0 0.35 0\n1e-12 0.35 1e-12\n",
    "0 0.35 0 0.1\n1e-12 0.35\n",
    "0 0.35\n",
    "1e-12 0.35\n0 0.35\n",
    "0 0.35\n1e-12 inf\n",
])
def test_garbled_file(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(spur.SpurError):
        spur.read_wave(path)


def test_column_out_of_range(tmp_path):
    path = write(tmp_path / "wave.txt", *ripple(10e-6, cycles=2))
    with pytest.raises(spur.SpurError):
        spur.read_wave(path, column=2)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_command_line(tmp_path, capsys):
    time, value = ripple(50e-6)
    path = write(tmp_path / "lock_wave.txt", time, np.zeros_like(time), value)
    code = spur.main(["--wave", str(path), "--column", "2", "--fref", str(FREF),
                      "--kvco", str(KVCO), "--cycles", "16"])
    assert code == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("#")]
    assert len(lines) == 1
    name, value = lines[0].split(" = ")
    assert name == "spur_dbc"
    assert float(value) == pytest.approx(expected(50e-6), abs=0.01)


def test_command_line_fails_on_missing_file(tmp_path, capsys):
    code = spur.main(["--wave", str(tmp_path / "absent.txt"), "--fref", str(FREF),
                      "--kvco", str(KVCO), "--cycles", "16"])
    assert code == 1
    assert "spur_dbc" not in capsys.readouterr().out


# ----------------------------------------------------------------------
# Drift of the read window
# ----------------------------------------------------------------------

def edges_wave(errors, step=1e-12):
    """Reference and fb square waves whose fb edges lie errors after the
    reference edges, one error a cycle."""
    cycles = len(errors)
    time = np.arange(0.0, (cycles + 0.5) / FREF, step)
    reference_edges = (np.arange(cycles) + 0.5) / FREF + 0.5e-12
    feedback_edges = reference_edges + np.asarray(errors)

    def square(edges):
        value = np.zeros(len(time))
        for edge in edges:
            value[(time >= edge) & (time < edge + 0.5 / FREF)] = 0.7
        return value

    return time, square(reference_edges), square(feedback_edges)


def test_a_steady_error_does_not_drift():
    time, reference, feedback = edges_wave(np.full(16, -11e-12))
    slope, errors = spur.drift(time, reference, feedback, 0.35, FREF, 8)
    assert abs(slope) < 1e-15
    assert len(errors) == 8
    assert errors == pytest.approx(-11e-12, abs=0.01e-12)


def test_a_settling_error_drifts_at_its_slope():
    # whole picoseconds, so that every edge lies half a sample off the grid
    time, reference, feedback = edges_wave(-1e-12 * np.arange(16))
    slope, _ = spur.drift(time, reference, feedback, 0.35, FREF, 8)
    assert slope == pytest.approx(-1e-12, abs=0.005e-12)


def command_figures(tmp_path, capsys, errors):
    """The figures that the command prints for a lock window with these
    fb - ref errors and a 50 uV ripple."""
    time, reference, feedback = edges_wave(errors)
    vctrl = 0.35 + 50e-6 * np.sin(2 * math.pi * FREF * time)
    path = write(tmp_path / "settle_wave.txt", time, reference, feedback, vctrl)
    assert spur.main(["--wave", str(path), "--column", "3", "--fref", str(FREF), "--kvco", str(KVCO),
                      "--cycles", "8", "--vdd", "0.7"]) == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line
                and not line.startswith("#"))


def test_the_command_prints_the_drift(tmp_path, capsys):
    figures = command_figures(tmp_path, capsys, 2e-12 * np.arange(16))
    assert float(figures["spur_drift_ps_per_cycle"]) == pytest.approx(2.0, abs=0.005)
    assert figures["spur_in_lock"] == "0"
    assert figures["spur_dbc"] == "nan"


def test_a_steady_window_is_in_lock(tmp_path, capsys):
    figures = command_figures(tmp_path, capsys, np.full(16, 8e-12))
    assert figures["spur_in_lock"] == "1"
    assert math.isfinite(float(figures["spur_dbc"]))


def test_too_few_edges_for_the_drift_are_refused():
    time, reference, feedback = edges_wave(np.zeros(16))
    with pytest.raises(spur.SpurError, match="too few"):
        spur.drift(time, reference, np.zeros_like(feedback), 0.35, FREF, 8)
