# ======================================================================
# test_settle_bandwidth.py : the loop's bandwidth read from a settling run
# ======================================================================

from dataclasses import replace

import numpy as np
import pytest

from measure import settle_bandwidth
from measure.waveform import WaveformError
from model.loop import Loop

NOMINAL = Loop(icp=60e-6, kvco=6.3e9, n=28, r=2.0e3, c1=88e-12, c2=2.9e-12)


def run(loop, gain, ramp=120e-12, step=200e-12, offset=-5e-12, cycles=400):
    """Errors of a loop whose gain is gain times loop's, started off
    frequency by ramp a cycle and off phase by step."""
    ramp_response, step_response = settle_bandwidth.responses(replace(loop, icp=loop.icp * gain), cycles)
    return ramp * ramp_response + step * step_response + offset


@pytest.mark.parametrize("gain", [0.6, 0.87, 1.0, 1.4])
def test_fit_recovers_the_gain_of_a_loop_that_settles_as_the_model(gain):
    fitted, coefficients, residual = settle_bandwidth.fit(NOMINAL, run(NOMINAL, gain))
    assert fitted == pytest.approx(gain, rel=1e-3)
    assert coefficients[2] == pytest.approx(-5e-12, abs=1e-14)
    assert residual < 0.1


def test_fit_reads_a_slower_loop_as_a_narrower_bandwidth():
    fitted, _, _ = settle_bandwidth.fit(NOMINAL, run(NOMINAL, 0.7))
    slower = replace(NOMINAL, icp=NOMINAL.icp * fitted).unity_gain_frequency()
    assert slower < 0.8 * NOMINAL.unity_gain_frequency()


def test_noise_raises_the_residual_and_keeps_the_gain_near():
    errors = run(NOMINAL, 0.9) + np.random.default_rng(5).normal(0, 5e-12, 400)
    fitted, _, residual = settle_bandwidth.fit(NOMINAL, errors)
    assert fitted == pytest.approx(0.9, rel=0.03)
    assert residual > 0.1


def test_a_loop_far_outside_the_search_fails():
    with pytest.raises(WaveformError, match="bound"):
        settle_bandwidth.fit(NOMINAL, run(NOMINAL, 20.0))


def test_errors_that_do_not_move_fail():
    with pytest.raises(WaveformError):
        settle_bandwidth.fit(NOMINAL, np.full(400, 3e-12))


def test_too_few_errors_fail():
    with pytest.raises(WaveformError, match="only"):
        settle_bandwidth.fit(NOMINAL, run(NOMINAL, 1.0, cycles=10))


def test_a_drifted_row_outside_the_window_fails(tmp_path):
    path = tmp_path / "drift_loop.json"
    path.write_text('{"rows": [{"n": 28, "other_temp": 125, "locked": false}]}')
    with pytest.raises(WaveformError, match="no drifted lock point"):
        settle_bandwidth.drifted_row(path, 28, 125)
    with pytest.raises(WaveformError, match="no row"):
        settle_bandwidth.drifted_row(path, 27, 125)
