# ======================================================================
# test_agreement.py : step error of the model against edge waveforms
# ======================================================================

import numpy as np
import pytest

from measure import agreement
from model.loop import Loop

VDD = 0.7
PERIOD = 4e-9
RISE = 20e-12
BEFORE, AFTER = 30, 50
STEP = 100e-12
TSTEP = (BEFORE + 0.5) * PERIOD
NOMINAL = dict(icp=60e-6, kvco=6.3e9, n=28, r=2.0e3, c1=88e-12, c2=2.9e-12)


def clock(times, edges):
    """Square wave of rising edges with ramps of RISE, sampled on times.
    Crossings of mid-supply fall exactly on the edges, because each
    ramp is linear between samples."""
    corners = []
    for rise, fall in zip(edges, edges + PERIOD / 2):
        corners += [(rise - RISE / 2, 0.0), (rise + RISE / 2, VDD), (fall - RISE / 2, VDD), (fall + RISE / 2, 0.0)]
    corners = np.array(corners)
    return np.interp(times, corners[:, 0], corners[:, 1])


def settling_wave(path, loop, step=STEP, offset=7e-12, sign=1, spread=0.0):
    """Reference edges that come earlier by step from TSTEP on (less spread
    on the edge before), and fb edges that follow with the loop's sampled
    response times sign."""
    index = np.arange(BEFORE + AFTER)
    reference = (index + 1) * PERIOD - np.where(index >= BEFORE, step, 0.0)
    reference[BEFORE - 1] -= spread
    errors = np.full(len(index), offset)
    errors[BEFORE:] += sign * step * loop.step_response(AFTER)
    feedback = reference + errors
    edges = np.concatenate([reference, feedback])
    corners = np.concatenate([edges - RISE / 2, edges + RISE / 2, edges + PERIOD / 2 - RISE / 2,
                              edges + PERIOD / 2 + RISE / 2, [0.0, (len(index) + 1.5) * PERIOD]])
    times = np.unique(corners)
    vectors = [clock(times, reference), clock(times, feedback), np.full(len(times), 0.35)]
    np.savetxt(path, np.column_stack([column for vector in vectors for column in (times, vector)]))
    return path


def arguments(path, **change):
    values = dict(NOMINAL)
    values.update(change)
    words = ["--wave", str(path), "--vdd", str(VDD), "--tstep", str(TSTEP), "--step-ps", str(STEP * 1e12)]
    for name, value in values.items():
        words += [f"--{name}", str(value)]
    return words


def figure(capsys, words):
    assert agreement.main(words) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("#")]
    assert len(lines) == 1 and lines[0].startswith("step_err_pct = ")
    return float(lines[0].split("=")[1])


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_model_against_itself_is_zero(tmp_path, capsys):
    path = settling_wave(tmp_path / "wave.txt", Loop(**NOMINAL))
    assert figure(capsys, arguments(path)) < 0.01


@pytest.mark.parametrize("scale, expected", [(2.0, 44.9), (0.5, 56.7)])
def test_factor_of_two_in_loop_gain_fails(tmp_path, capsys, scale, expected):
    path = settling_wave(tmp_path / "wave.txt", Loop(**dict(NOMINAL, icp=60e-6 * scale)))
    assert figure(capsys, arguments(path)) == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_factor_of_two_in_the_model_fails(tmp_path, capsys, scale):
    path = settling_wave(tmp_path / "wave.txt", Loop(**NOMINAL))
    assert figure(capsys, arguments(path, kvco=6.3e9 * scale)) > 20


def test_swapped_sign_fails(tmp_path, capsys):
    path = settling_wave(tmp_path / "wave.txt", Loop(**NOMINAL), sign=-1)
    assert figure(capsys, arguments(path)) == pytest.approx(200, rel=0.01)


def test_step_given_the_wrong_way_fails(tmp_path, capsys):
    path = settling_wave(tmp_path / "wave.txt", Loop(**NOMINAL))
    words = arguments(path)
    position = words.index("--step-ps")
    words[position:position + 2] = [f"--step-ps={-STEP * 1e12}"]
    assert agreement.main(words) == 1
    assert "the reference moved by +100.0 ps" in capsys.readouterr().err


@pytest.mark.parametrize("tstep", [BEFORE * PERIOD, (BEFORE + 1) * PERIOD, (BEFORE + 2.9) * PERIOD])
def test_step_edge_is_found_from_the_periods(tmp_path, capsys, tstep):
    path = settling_wave(tmp_path / "wave.txt", Loop(**NOMINAL))
    words = arguments(path)
    words[words.index("--tstep") + 1] = str(tstep)
    assert figure(capsys, words) < 0.01


def test_step_spread_over_two_periods_fails(tmp_path, capsys):
    path = settling_wave(tmp_path / "wave.txt", Loop(**NOMINAL), spread=30e-12)
    assert agreement.main(arguments(path)) == 1
    assert "more than one reference period" in capsys.readouterr().err


def test_step_far_from_tstep_fails(tmp_path, capsys):
    path = settling_wave(tmp_path / "wave.txt", Loop(**NOMINAL))
    words = arguments(path)
    words[words.index("--tstep") + 1] = str((BEFORE + 10.5) * PERIOD)
    assert agreement.main(words) == 1
    assert "the reference moved by" in capsys.readouterr().err


def test_small_gain_error_passes(tmp_path, capsys):
    path = settling_wave(tmp_path / "wave.txt", Loop(**dict(NOMINAL, icp=60e-6 * 1.1)))
    assert figure(capsys, arguments(path)) == pytest.approx(6.9, abs=0.2)


def test_step_error_formula():
    model = np.array([1.0, -1.0, 1.0, -1.0])
    assert agreement.step_error(model * 1.1, model) == pytest.approx(10)
    assert agreement.step_error(model * 0.9, model) == pytest.approx(10)


# ----------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------

def test_missing_wave_fails(tmp_path, capsys):
    assert agreement.main(arguments(tmp_path / "none.txt")) == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_garbled_wave_fails(tmp_path, capsys):
    path = settling_wave(tmp_path / "wave.txt", Loop(**NOMINAL))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    assert agreement.main(arguments(path)) == 1
    assert "not a number" in capsys.readouterr().err


def test_short_run_after_the_step_fails():
    reference = np.arange(1, 80) * PERIOD
    with pytest.raises(agreement.WaveformError, match="after the step"):
        agreement.response(reference, reference, 50)


def test_step_before_the_baseline_fails():
    reference = np.arange(1, 80) * PERIOD
    with pytest.raises(agreement.WaveformError, match="before the step"):
        agreement.response(reference, reference, 15)


@pytest.mark.parametrize("name, value", [("step-ps", "0"), ("icp", "-6e-5"), ("c1", "nan")])
def test_bad_parameters_fail(tmp_path, capsys, name, value):
    path = settling_wave(tmp_path / "wave.txt", Loop(**NOMINAL))
    words = arguments(path)
    position = words.index(f"--{name}")
    words[position:position + 2] = [f"--{name}={value}"]
    assert agreement.main(words) == 1
    assert f"--{name}" in capsys.readouterr().err
