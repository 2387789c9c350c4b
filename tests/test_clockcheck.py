# ======================================================================
# test_clockcheck.py : sampling clock figures on known clocks
# ======================================================================

import math

import numpy as np
import pytest

from measure import clockcheck

VDD = 0.7
PERIOD = 1 / 7e9
# 20 to 80% of a raised-cosine edge over its whole length
EDGE_SHARE = (math.acos(-0.6) - math.acos(0.6)) / math.pi


def sample_times(stop, step):
    """Accepted time points as the run writes them: a fixed step, or
    (step None) steps drawn between 0.3 and 2 ps from a fixed seed."""
    if step is not None:
        return np.arange(0.0, stop, step)
    steps = np.random.default_rng(7).uniform(0.3e-12, 2e-12, int(stop / 0.3e-12) + 2)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time < stop]


def clock(time, duty, rise_ps, fall_ps, first=20e-12, duties=None, period=PERIOD):
    """Raised-cosine edges with the given 20 to 80% times, a rising
    mid-supply crossing every period from first, and the falling one
    duty of a period later (or each period's from duties, in turn)."""
    rise, fall = rise_ps * 1e-12 / EDGE_SHARE, fall_ps * 1e-12 / EDGE_SHARE
    index = np.floor((time - first) / period)
    phase = time - first - index * period
    if duties is not None:
        duty = np.asarray(duties)[index.astype(int) % len(duties)]
    high_time = duty * period
    value = np.where(phase < high_time, VDD, 0.0)
    for centre in (0.0, period):
        near = np.abs(phase - centre) < rise / 2
        value = np.where(near, VDD * (1 - np.cos(np.pi * (phase - centre + rise / 2) / rise)) / 2, value)
    near = np.abs(phase - high_time) < fall / 2
    value = np.where(near, VDD * (1 + np.cos(np.pi * (phase - high_time + fall / 2) / fall)) / 2, value)
    return value


def write(path, time, value):
    np.savetxt(path, np.column_stack([time, value]))
    return path


def read(path, cycles=clockcheck.READ_CYCLES):
    arguments = type("Arguments", (), {"wave": str(path), "vdd": VDD, "cycles": cycles})
    return dict(line.split(" ") for line in clockcheck.check(arguments))


# ----------------------------------------------------------------------
# Known clocks
# ----------------------------------------------------------------------

@pytest.mark.parametrize("step", [None, 2e-12], ids=["run steps", "2 ps grid"])
def test_known_duty_and_edges(tmp_path, step):
    time = sample_times(20e-9, step)
    result = read(write(tmp_path / "clock.txt", time, clock(time, 0.45, 12.0, 18.0)))
    assert float(result["clkout_duty_pct"]) == pytest.approx(45.0, abs=0.1)
    assert float(result["clkout_rise_ps"]) == pytest.approx(12.0, abs=0.3)
    assert float(result["clkout_fall_ps"]) == pytest.approx(18.0, abs=0.3)
    assert float(result["frequency_ghz"]) == pytest.approx(7.0, rel=1e-4)
    # four reference cycles at 7.0 GHz hold 112 periods, less a part one
    assert int(result["periods"]) in (111, 112)


def test_edges_are_interpolated_between_samples(tmp_path):
    # A period of exactly 71 steps of a 2 ps grid puts every edge at the
    # same place between samples: each rise crosses 20% 0.9 ps after a
    # sample and 80% 1.9 ps after one, so a reading taken on the samples
    # alone is 1 ps off on every rise, and likewise on every fall.
    time = sample_times(20e-9, 2e-12)
    value = clock(time, 0.45, 11.0, 17.0, first=20.4e-12, period=142e-12)
    result = read(write(tmp_path / "clock.txt", time, value))
    assert float(result["clkout_rise_ps"]) == pytest.approx(11.0, abs=0.2)
    assert float(result["clkout_fall_ps"]) == pytest.approx(17.0, abs=0.2)


def test_rise_and_fall_swapped(tmp_path):
    time = sample_times(20e-9, None)
    result = read(write(tmp_path / "clock.txt", time, clock(time, 0.55, 18.0, 12.0)))
    assert float(result["clkout_duty_pct"]) == pytest.approx(55.0, abs=0.1)
    assert float(result["clkout_rise_ps"]) == pytest.approx(18.0, abs=0.3)
    assert float(result["clkout_fall_ps"]) == pytest.approx(12.0, abs=0.3)


@pytest.mark.parametrize("duties", [(0.44, 0.46), (0.46, 0.44)])
def test_alternating_duty_reads_both_ends(tmp_path, duties):
    time = sample_times(20e-9, None)
    result = read(write(tmp_path / "clock.txt", time, clock(time, None, 12.0, 12.0, duties=duties)))
    assert float(result["duty_min_pct"]) == pytest.approx(44.0, abs=0.1)
    assert float(result["duty_max_pct"]) == pytest.approx(46.0, abs=0.1)
    assert float(result["clkout_duty_pct"]) == pytest.approx(45.0, abs=0.1)


def test_only_the_last_reference_cycles_are_read(tmp_path):
    # the clock starts at 30% duty and 25 ps edges, and settles to 50%
    # and 10 ps six reference cycles before the end
    time = sample_times(40e-9, None)
    late = time >= 16e-9
    value = np.where(late, clock(time, 0.50, 10.0, 10.0), clock(time, 0.30, 25.0, 25.0))
    result = read(write(tmp_path / "clock.txt", time, value))
    assert float(result["clkout_duty_pct"]) == pytest.approx(50.0, abs=0.1)
    assert float(result["clkout_rise_ps"]) == pytest.approx(10.0, abs=0.3)
    assert float(result["from_s"]) == pytest.approx(time[-1] - 16e-9, abs=2e-12)


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    assert clockcheck.main(["--wave", str(tmp_path / "absent.txt"), "--vdd", "0.7"]) == 1


def test_missing_vector_fails(tmp_path):
    # wrdata of no vector leaves the time column alone
    time = sample_times(20e-9, 2e-12)
    np.savetxt(tmp_path / "clock.txt", time[:, None])
    assert clockcheck.main(["--wave", str(tmp_path / "clock.txt"), "--vdd", "0.7"]) == 1


def test_garbled_file_fails(tmp_path):
    time = sample_times(20e-9, 2e-12)
    path = write(tmp_path / "clock.txt", time, clock(time, 0.5, 12.0, 12.0))
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = "1.0e-08 0.35 ngspice"
    path.write_text("\n".join(lines) + "\n")
    assert clockcheck.main(["--wave", str(path), "--vdd", "0.7"]) == 1


def test_run_shorter_than_the_window_fails(tmp_path):
    time = sample_times(10e-9, 2e-12)
    path = write(tmp_path / "clock.txt", time, clock(time, 0.5, 12.0, 12.0))
    assert clockcheck.main(["--wave", str(path), "--vdd", "0.7"]) == 1


def test_stopped_clock_fails(tmp_path):
    time = sample_times(20e-9, 2e-12)
    path = write(tmp_path / "clock.txt", time, np.full(len(time), 0.35))
    with pytest.raises(clockcheck.WaveformError, match="whole clock periods"):
        read(path)


def test_clock_short_of_the_rails_fails(tmp_path):
    # swings between 30 and 70% of the supply, so no edge has a 20 to
    # 80% time
    time = sample_times(20e-9, 2e-12)
    value = 0.3 * VDD + 0.4 * clock(time, 0.5, 12.0, 12.0)
    with pytest.raises(clockcheck.WaveformError, match="reach"):
        read(write(tmp_path / "clock.txt", time, value))
