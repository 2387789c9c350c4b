# ======================================================================
# test_loop_model.py : loop gain, margins, step response, acquisition
# ======================================================================

import math

import numpy as np
import pytest

from model.acquisition import GIVE_UP, Filter, Oscillator, Pump, acquire, lock_cycles
from model.loop import Loop

R, C1, C2 = 2.0e3, 88e-12, 2.9e-12
PERIOD = 4e-9


def nominal(**change):
    values = dict(icp=60e-6, kvco=6.3e9, n=28, r=R, c1=C1, c2=C2)
    values.update(change)
    return Loop(**values)


# ----------------------------------------------------------------------
# Unity gain and phase margin
# ----------------------------------------------------------------------

def hand_loop(crossing):
    """Loop whose gain is set so that |G| = 1 at crossing (Hz), from
    |G(jw)| = K sqrt(1 + (w tz)^2) / (w^2 C sqrt(1 + (w tp)^2))."""
    omega = 2 * math.pi * crossing
    zero, pole = R * C1, R * C1 * C2 / (C1 + C2)
    gain = omega ** 2 * (C1 + C2) * math.sqrt(1 + (omega * pole) ** 2) / math.sqrt(1 + (omega * zero) ** 2)
    return Loop(icp=gain * 28 / 6.3e9, kvco=6.3e9, n=28, r=R, c1=C1, c2=C2), omega, zero, pole


@pytest.mark.parametrize("crossing", [2.0e6, 4.5e6, 8.0e6])
def test_unity_gain_and_margin_against_hand_formula(crossing):
    loop, omega, zero, pole = hand_loop(crossing)
    margin = math.degrees(math.atan(omega * zero) - math.atan(omega * pole))
    assert loop.unity_gain_frequency(delay=False) == pytest.approx(crossing, rel=1e-6)
    assert loop.unity_gain_frequency() == pytest.approx(crossing, rel=1e-6)
    assert loop.phase_margin(delay=False) == pytest.approx(margin, abs=1e-4)
    assert loop.phase_margin() == pytest.approx(margin - math.degrees(omega * PERIOD / 2), abs=1e-4)


def test_nominal_loop():
    loop = nominal()
    assert loop.gain == pytest.approx(13.5e3)
    assert 4.0e6 < loop.unity_gain_frequency() < 4.6e6
    assert loop.phase_margin() == pytest.approx(66.4, abs=0.3)
    assert loop.phase_margin(delay=False) == pytest.approx(69.4, abs=0.3)


def test_bandwidth_follows_gain_both_ways():
    low, high = nominal(icp=30e-6), nominal(icp=120e-6)
    assert low.unity_gain_frequency() < nominal().unity_gain_frequency() < high.unity_gain_frequency()
    assert high.unity_gain_frequency() / low.unity_gain_frequency() == pytest.approx(4, rel=0.25)


def test_exchanged_filter_capacitors_lose_the_margin():
    exchanged = nominal(c1=C2, c2=C1)
    assert exchanged.phase_margin() < 20
    assert nominal().phase_margin() > 55


def test_sampled_form_agrees_at_low_frequency():
    loop = nominal()
    for frequency in (1e4, 1e5):
        assert loop.sampled_open_loop(frequency) == pytest.approx(loop.open_loop(frequency, delay=False), rel=2e-3)
    assert loop.phase_margin() < loop.sampled_phase_margin() < loop.phase_margin(delay=False)
    assert loop.sampled_phase_margin() == pytest.approx(69.1, abs=0.1)


# ----------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------

def test_closed_loop_limits():
    loop = nominal()
    assert abs(loop.reference_transfer(1e3)) == pytest.approx(28, rel=1e-3)
    assert abs(loop.reference_transfer(100e6)) < 28 * 0.02
    assert abs(loop.oscillator_transfer(1e3)) < 1e-4
    assert abs(loop.oscillator_transfer(100e6)) == pytest.approx(1, abs=0.02)
    assert abs(loop.pump_transfer(1e3)) == pytest.approx(2 * math.pi * 28 / 60e-6, rel=1e-3)


def test_resistor_transfer_at_high_frequency():
    loop = nominal()
    frequency = 100e6
    omega = 2 * math.pi * frequency
    expected = 2 * math.pi * 6.3e9 / omega * (C1 / (C1 + C2)) / abs(1 + 1j * omega * loop.pole_time)
    assert abs(loop.resistor_transfer(frequency)) == pytest.approx(expected, rel=0.03)


# ----------------------------------------------------------------------
# Sampled step response
# ----------------------------------------------------------------------

def convolved(loop, cycles):
    """e_k = 1 - sum over j < k of K T g((k - j) T) e_j, term by term."""
    gain, period = loop.gain, loop.period
    zero, pole, capacitance = loop.zero_time, loop.pole_time, loop.capacitance
    advance = lambda t: gain * period * (t + (zero - pole) * (1 - math.exp(-t / pole))) / capacitance
    errors = []
    for k in range(cycles):
        errors.append(1 - sum(advance((k - j) * period) * errors[j] for j in range(k)))
    return np.array(errors)


@pytest.mark.parametrize("scale", [0.5, 1.0, 2.0])
def test_step_response_matches_convolution(scale):
    loop = nominal(icp=60e-6 * scale)
    assert np.allclose(loop.step_response(80), convolved(loop, 80), atol=1e-9)


def test_step_response_shape():
    loop = nominal()
    response = loop.step_response(400)
    first = loop.gain * PERIOD * (PERIOD + (loop.zero_time - loop.pole_time) * (1 - math.exp(-PERIOD / loop.pole_time)))
    assert response[0] == 1.0
    assert response[1] == pytest.approx(1 - first / (C1 + C2), rel=1e-9)
    assert np.min(response) < 0
    assert abs(response[-1]) < 1e-3


# ----------------------------------------------------------------------
# Acquisition
# ----------------------------------------------------------------------

def linear(center, gain=6.3e9, vlock=0.35):
    vctrl = np.linspace(0.1, 0.6, 501)
    return Oscillator(vctrl, center + gain * (vctrl - vlock))


LOOP_FILTER = Filter(R, C1, C2)
PUMP = Pump(60e-6, 60e-6, 60e-12)


def test_oscillator_table_extends_its_edge_slope():
    oscillator = Oscillator([0.2, 0.3, 0.4], [5e9, 6e9, 6.5e9])
    assert oscillator(0.25) == pytest.approx((5.5e9, 10e9))
    assert oscillator(0.5) == pytest.approx((7.0e9, 5e9))
    assert oscillator(0.1) == pytest.approx((4.0e9, 10e9))


def test_open_loop_counts_the_frequency_offset():
    # 254 fb periods exactly fill a window, so every window counts 254
    oscillator = linear(28 * 250e6 * (1 - 2 / 256))
    cycles, counts = acquire(oscillator, 28, Pump(0, 0, 60e-12), LOOP_FILTER, 0.35, 0.3)
    assert cycles is None
    assert counts == [254] * GIVE_UP


def test_started_in_lock_locks_after_two_windows():
    cycles, counts = acquire(linear(7.0e9), 28, PUMP, LOOP_FILTER, 0.35, 0.0)
    assert counts == [256, 256]
    # as the RTL reports it: 3 cycles to the first boundary, two windows
    # and 17 cycles to the report (532 in the logic bench at tt)
    assert cycles == 532


def test_worst_start_phase_loses_one_window():
    cycles, counts = lock_cycles(linear(7.0e9), 28, PUMP, LOOP_FILTER, 0.35)
    assert cycles == 788
    assert counts == [255, 256, 256]


def test_weak_pump_from_far_takes_longer():
    near, _ = lock_cycles(linear(7.0e9), 28, PUMP, LOOP_FILTER, 0.33)
    far, counts = lock_cycles(linear(7.0e9), 28, Pump(15e-6, 15e-6, 60e-12), LOOP_FILTER, 0.15)
    assert far > near
    assert counts[0] < 256


def test_model_reports_lock_when_the_controller_does():
    """The logic bench's record of the RTL: cycles from CLOSE to LOCKED,
    which the model must give for a loop that loses no edge."""
    import json
    import os
    from pathlib import Path
    record = Path(os.environ.get("LOGIC_REACHED", Path(__file__).parent / "cases" / "logic_reached.json"))
    reached = json.loads(record.read_text())["reached"]
    cycles, counts = acquire(linear(7.0e9), 28, PUMP, LOOP_FILTER, 0.35, 0.0)
    assert counts == [256, 256]
    assert {entry["lock_cycles"] - entry["cycles"] for entry in reached.values()} == {cycles}
