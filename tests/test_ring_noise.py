# ======================================================================
# test_ring_noise.py : ring phase-noise fit on known answers
# ======================================================================

import json
import math

import numpy as np
import pytest

from measure import ringnoise
from measure.waveform import WaveformError
from model import FitError
from model import ring_noise

PERIOD = 1 / 7e9
CHARGE = 0.5e-15


# ----------------------------------------------------------------------
# Kick response
# ----------------------------------------------------------------------

def kicked_edges(delays, drift=0.0):
    kicks = 12.3 * PERIOD + 4.05 * PERIOD * np.arange(len(delays))
    edges = []
    for count in range(12 + 4 * len(delays) + 8):
        time = 0.2e-9 + count * PERIOD + drift * count**2
        time += sum(delay for kick, delay in zip(kicks, delays) if time > kick)
        edges.append(time)
    return np.array(edges), kicks


def test_kick_delays_come_back():
    delays = 1e-13 * np.sin(2 * math.pi * np.arange(20) / 20)
    edges, kicks = kicked_edges(delays, drift=1e-17)
    phases, found = ringnoise.kick_response(edges, kicks, PERIOD)
    assert np.allclose(found, delays, atol=1e-16)
    assert np.all((phases >= 0) & (phases < 1))


def test_kicks_past_the_run_fail():
    edges, kicks = kicked_edges(np.zeros(20))
    with pytest.raises(WaveformError):
        ringnoise.kick_response(edges[:-10], kicks, PERIOD)


def test_delay_is_a_phase_lag():
    assert ringnoise.sensitivity([1e-12], PERIOD, CHARGE)[0] < 0
    with pytest.raises(WaveformError):
        ringnoise.sensitivity([1e-12], PERIOD, 0.0)


# ----------------------------------------------------------------------
# Coefficients
# ----------------------------------------------------------------------

def flat_points(white, flicker, count=24):
    return [(index / count, white, dict(flicker)) for index in range(count)]


def test_white_part_is_gamma_rms():
    # A sensitivity of constant magnitude g gives a = 3 g^2 W / (8 pi^2).
    phases = np.arange(20) / 20
    values = np.where(phases < 0.5, 1e14, -1e14)
    sensitivity = ring_noise.periodic(phases, values)
    a, b = ring_noise.coefficients(sensitivity, flat_points(1e-22, {"n.xvco.nsw3_n": 0.0}))
    assert a == pytest.approx(3 * 1e28 * 1e-22 / (8 * math.pi**2), rel=0.05)
    assert b == 0.0


def test_white_doubles_with_the_density():
    sensitivity = ring_noise.periodic(np.arange(20) / 20, 1e14 * np.sin(2 * math.pi * np.arange(20) / 20))
    one, _ = ring_noise.coefficients(sensitivity, flat_points(1e-22, {"n.x.a": 0.0}))
    two, _ = ring_noise.coefficients(sensitivity, flat_points(2e-22, {"n.x.a": 0.0}))
    assert two == pytest.approx(2 * one, rel=1e-12)


def test_flicker_follows_gamma_dc():
    # A symmetric sensitivity has no average, so a flicker source that
    # acts all cycle long adds nothing; one that acts on half the cycle
    # does.
    phases = np.arange(20) / 20
    sensitivity = ring_noise.periodic(phases, 1e14 * np.sin(2 * math.pi * phases))
    _, none = ring_noise.coefficients(sensitivity, flat_points(0.0, {"n.x.a": 1e-20}))
    assert none == pytest.approx(0.0, abs=1e-12)
    half = [(index / 24, 0.0, {"n.x.a": 1e-20 if index < 12 else 0.0}) for index in range(24)]
    _, some = ring_noise.coefficients(sensitivity, half)
    assert some > 0


def test_shared_devices_add_coherently():
    phases = np.arange(20) / 20
    sensitivity = ring_noise.periodic(phases, np.full(20, 1e14))
    _, own = ring_noise.coefficients(sensitivity, flat_points(0.0, {"n.xvco.nsrc3_p": 1e-20}))
    _, shared = ring_noise.coefficients(sensitivity, flat_points(0.0, {"n.xvco.nrep_p": 1e-20}))
    assert shared == pytest.approx(3 * own, rel=1e-12)


def test_too_few_bias_points_fail():
    sensitivity = ring_noise.periodic(np.arange(20) / 20, np.ones(20))
    with pytest.raises(FitError):
        ring_noise.coefficients(sensitivity, flat_points(1e-22, {}, count=8))


def test_repeated_kick_phase_fails():
    with pytest.raises(FitError):
        ring_noise.periodic([0.1, 0.1, 0.3, 0.5], [1, 2, 3, 4])


# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage
\t2\tonoise_n.xvco.nsw3_n_1overf\tvoltage
\t3\tonoise_n.xvco.nsw3_n_id\tvoltage
Values:
 0\t1.0e5
\t3.0e-22
\t2.0e-22
\t1.0e-22
 1\t1.0e6
\t1.2e-22
\t2.0e-23
\t1.0e-22
"""


def test_raw_file_reads(tmp_path):
    path = tmp_path / "noise_00.raw"
    path.write_text(RAW)
    white, flicker = ringnoise.noise_point(ringnoise.read_raw(path), 1e6)
    assert white == pytest.approx(1.0e-22)
    assert flicker == {"n.xvco.nsw3_n": pytest.approx(2.0e-17)}


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "noise_00.raw"
    path.write_text(RAW.replace("1.2e-22", "1.2e-2x"))
    with pytest.raises(WaveformError):
        ringnoise.read_raw(path)
    path.write_text(RAW.rsplit("\t", 1)[0])
    with pytest.raises(WaveformError):
        ringnoise.read_raw(path)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(FitError):
        ringnoise.fit(tmp_path / "none.txt", tmp_path / "none.log", tmp_path, tmp_path / "none.log",
                      CHARGE, 6, 0.3)
    with pytest.raises(FitError):
        ring_noise.read(tmp_path / "ring_noise.json")


def test_fit_file_is_checked(tmp_path):
    path = tmp_path / "ring_noise.json"
    good = {"band": 6, "vctrl": 0.3, "f_osc_hz": 7e9, "power_w": 1.3e-3,
            "l_white": 1e-3, "l_flicker": 1e3}
    path.write_text(json.dumps(good))
    assert ring_noise.read(path)["band"] == 6
    path.write_text(json.dumps(dict(good, l_white="big")))
    with pytest.raises(FitError):
        ring_noise.read(path)
    path.write_text("{")
    with pytest.raises(FitError):
        ring_noise.read(path)


def test_isf_log_needs_every_value(tmp_path):
    path = tmp_path / "ring_isf.log"
    path.write_text("isf period=1.4e-10 power=1.3e-3\n")
    with pytest.raises(WaveformError):
        ringnoise.read_isf_log(path)
    path.write_text("isf period=1.4e-10 power=1.3e-3\nisf first=2e-9 spacing=5.8e-10 kicks=20\n")
    assert ringnoise.read_isf_log(path)["kicks"] == 20
