# ======================================================================
# test_waveform.py : known-answer tests of the measurement code
# ======================================================================

import numpy as np
import pytest

from measure import waveform


def square(frequency, stop, step=1e-12, duty=0.5, delay=0.0, vdd=0.7):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where((time >= delay) & (phase < duty), vdd, 0.0)


# ----------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------

def test_reads_column_pairs(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 0.1 0 0.2\n 1e-12 0.3 1e-12 0.4\n")
    time, (first, second) = waveform.read_wrdata(path, 2)
    assert time.tolist() == [0, 1e-12]
    assert first.tolist() == [0.1, 0.3]
    assert second.tolist() == [0.2, 0.4]


def test_missing_file_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(tmp_path / "absent.txt", 1)


@pytest.mark.parametrize("text", [
    "0 0.1\n1e-12 nonsense\n",
    "0 0.1 0\n1e-12 0.2 1e-12\n",
    "0 0.1\n",
    "1e-12 0.1\n0 0.2\n",
    "0 0.1\n1e-12 nan\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(path, 1)


def test_disagreeing_time_columns_fail(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1 0 0.2\n1e-12 0.3 2e-12 0.4\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(path, 2)


# ----------------------------------------------------------------------
# Edges and counts
# ----------------------------------------------------------------------

def test_rising_edges_of_a_known_clock():
    time, value = square(1e9, 10.5e-9, delay=0.25e-9)
    edges = waveform.crossings(time, value, 0.35, "rise")
    assert len(edges) == 11
    assert np.allclose(waveform.periods(edges), 1e-9, atol=2e-12)
    assert edges[0] == pytest.approx(0.25e-9, abs=2e-12)


def test_falling_edges_are_not_rising_ones():
    time, value = square(1e9, 10.5e-9, duty=0.3, delay=0.25e-9)
    rises = waveform.crossings(time, value, 0.35, "rise")
    falls = waveform.crossings(time, value, 0.35, "fall")
    assert np.allclose(falls[:5] - rises[:5], 0.3e-9, atol=2e-12)


def test_cycles_per_period_catch_a_swallowed_cycle():
    clock = np.arange(100) * 1e-10
    frames = np.array([1.0, 28, 55, 83]) * 1e-10 - 0.5e-10
    assert waveform.cycles_per_period(clock, frames).tolist() == [27, 27, 28]


def test_cycles_per_period_scale_with_the_clock():
    clock = np.arange(200) * 0.5e-10
    frames = np.array([1.0, 29]) * 1e-10 - 0.25e-10
    assert waveform.cycles_per_period(clock, frames).tolist() == [56]


def test_cycles_need_a_whole_period():
    with pytest.raises(waveform.WaveformError):
        waveform.cycles_per_period(np.arange(10.0), [3.0])


def test_narrowest_low_pulse_in_either_order():
    time = np.arange(0, 10e-9, 1e-12)
    wide_first = np.where((time > 2e-9) & (time < 2.3e-9) | (time > 6e-9) & (time < 6.1e-9), 0.0, 0.7)
    narrow_first = np.where((time > 2e-9) & (time < 2.1e-9) | (time > 6e-9) & (time < 6.3e-9), 0.0, 0.7)
    assert waveform.narrowest_pulse(time, wide_first, 0.35) == pytest.approx(0.1e-9, abs=3e-12)
    assert waveform.narrowest_pulse(time, narrow_first, 0.35) == pytest.approx(0.1e-9, abs=3e-12)


def test_no_pulse_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(waveform.WaveformError):
        waveform.narrowest_pulse(time, np.full(len(time), 0.7), 0.35)


# ----------------------------------------------------------------------
# Phase error, charge, settling and power
# ----------------------------------------------------------------------

def test_phase_error_sign_follows_the_reference():
    reference = np.arange(5) * 4e-9
    early = waveform.phase_errors(reference, reference + 150e-12)
    late = waveform.phase_errors(reference, reference - 150e-12)
    assert np.allclose(early, 150e-12)
    assert np.allclose(late, -150e-12)


def test_window_charges_of_a_known_ramp():
    time = np.linspace(0, 8e-9, 801)
    charge = np.where(time < 4e-9, 2e-15 * time / 1e-9, 8e-15 - 1e-15 * (time - 4e-9) / 1e-9)
    charges = waveform.window_charges(time, charge, [0.0, 4e-9, 8e-9])
    assert charges == pytest.approx([8e-15, -4e-15], rel=1e-6)


def test_window_outside_the_waveform_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.window_charges([0, 1e-9], [0, 1e-15], [0, 2e-9])


def test_correction_opposes_the_error():
    assert waveform.correction_opposes([1e-15, 2e-15], [150e-12, 140e-12])
    assert not waveform.correction_opposes([1e-15, -2e-15], [150e-12, 140e-12])
    assert not waveform.correction_opposes([-1e-15, -2e-15], [150e-12, 140e-12])
    assert waveform.correction_opposes([-1e-15, -2e-15], [-150e-12, -140e-12])


def test_correction_needs_matching_lengths():
    with pytest.raises(waveform.WaveformError):
        waveform.correction_opposes([1e-15], [1e-12, 2e-12])


def test_settled_bound_and_spread():
    assert waveform.settled([5e-12, 6e-12, 4e-12], 20e-12, 5e-12)
    assert not waveform.settled([5e-12, 25e-12], 20e-12, 50e-12)
    assert not waveform.settled([-15e-12, 15e-12], 20e-12, 5e-12)


def test_settling_time():
    times = np.arange(6.0)
    assert waveform.settling_time(times, [9, 5, 3, 1, 0.5, 0.2], 2) == 3.0
    assert np.isnan(waveform.settling_time(times, [0, 0, 0, 0, 0, 3], 2))


def test_average_power_of_a_known_draw():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, -2e-3, -4e-3)
    assert waveform.average_power(time, current, 0.7) == pytest.approx(0.7 * 3e-3, rel=1e-3)


def test_cycles_per_period_ride_through_edge_skew():
    clock = np.arange(400) * 100e-12
    frames = np.arange(1, 14) * 27 * 100e-12
    frames[1::2] += 3e-12
    frames[0::2] -= 1e-12
    assert set(waveform.cycles_per_period(clock, frames).tolist()) == {27}


def test_cycles_per_period_catch_an_extra_cycle():
    clock = np.arange(400) * 100e-12
    frames = np.array([1, 28, 56, 83]) * 100e-12 + 50e-12
    assert waveform.cycles_per_period(clock, frames).tolist() == [27, 28, 27]


def test_cycles_per_period_refuse_a_fraction():
    clock = np.arange(400) * 100e-12
    frames = np.array([0.5, 27.5, 55.0]) * 100e-12
    assert waveform.cycles_per_period(clock, frames).tolist() == [27, 0]


def test_mean_frequency_of_a_known_clock():
    time, value = square(2e9, 10.2e-9, delay=0.1e-9)
    assert waveform.mean_frequency(waveform.crossings(time, value, 0.35)) == pytest.approx(2e9, rel=1e-3)
    with pytest.raises(waveform.WaveformError):
        waveform.mean_frequency([1e-9])
