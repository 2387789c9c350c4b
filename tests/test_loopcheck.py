# ======================================================================
# test_loopcheck.py : loop run figures on waveforms with known answers
# ======================================================================

import argparse
from pathlib import Path

import numpy as np
import pytest

from measure import loopcheck

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7
PERIOD = 4e-9
STEP = 2e-12


def pulses(time, edges, width):
    high = np.zeros(len(time), bool)
    for edge in edges:
        high |= (time >= edge) & (time < edge + width)
    return np.where(high, VDD, 0.0)


def write(path, time, vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


# Source currents of the ring, buffer, divider and pump supplies, unequal
# so that a swap of two shows
BLOCK_CURRENTS = (-0.4e-3, -0.3e-3, -0.2e-3, -0.1e-3)


def lock_wave(path, n, errors, charges, supply=-1e-3, blocks=BLOCK_CURRENTS, start_surge=0.0):
    """Reference edges every 4 ns, fb edges offset by errors, n clock
    edges per fb period, and filter charge stepping by charges.  The
    supply currents go to supplies.txt beside the wave, each block's
    raised by start_surge ahead of the first reference edge."""
    cycles = len(errors)
    time = np.arange(0, (cycles + 1.5) * PERIOD, STEP)
    reference_edges = (np.arange(cycles) + 1) * PERIOD
    feedback_edges = reference_edges + np.asarray(errors)
    clock_edges = np.concatenate([np.linspace(start, start + PERIOD, n, endpoint=False)
                                  for start in np.append(feedback_edges[0] - PERIOD, feedback_edges) - PERIOD / n / 2])
    charge = np.zeros(len(time))
    for edge, step in zip(reference_edges, charges):
        charge += np.where(time > edge + 0.2e-9, step, 0.0)
    c1, c2 = 88e-12, 2.9e-12
    filter_node = 0.35 + charge / (c1 + c2)
    vectors = [pulses(time, reference_edges, PERIOD / 2), pulses(time, feedback_edges, PERIOD / 2),
               pulses(time, clock_edges, PERIOD / n / 2), filter_node, filter_node, np.full(len(time), supply)]
    surge = np.where(time < reference_edges[0], start_surge, 0.0)
    vectors[-1] = vectors[-1] + len(blocks) * surge
    write(path, time, vectors)
    write(path.with_name("supplies.txt"), time, [np.full(len(time), block) + surge for block in blocks])
    return c1, c2


def run_lock(path, n, c1, c2, imposed, supplies=None):
    arguments = argparse.Namespace(
        wave=str(path), vdd=VDD, n=n, c1=c1, c2=c2, imposed=imposed,
        supplies=str(supplies or path.with_name("supplies.txt")))
    return dict(line.split(" ", 1) for line in loopcheck.lock_run(arguments))


def test_early_reference_with_opposing_charge(tmp_path):
    errors = np.linspace(150e-12, 60e-12, 11)
    c1, c2 = lock_wave(tmp_path / "wave.txt", 28, errors, errors * 65e-6)
    result = run_lock(tmp_path / "wave.txt", 28, c1, c2, 150e-12)
    assert result["count_ok"] == "1"
    assert result["sign_ok"] == "1"
    assert float(result["power_mw"]) == pytest.approx(0.7, rel=1e-3)


def test_power_of_each_block(tmp_path):
    errors = np.linspace(150e-12, 60e-12, 11)
    c1, c2 = lock_wave(tmp_path / "wave.txt", 28, errors, errors * 65e-6)
    result = run_lock(tmp_path / "wave.txt", 28, c1, c2, 150e-12)
    for block, power in (("ring", 0.28), ("buffer", 0.21), ("divider", 0.14), ("pump", 0.07)):
        assert float(result[f"power_{block}_mw"]) == pytest.approx(power, rel=1e-3)


def test_power_is_read_from_the_first_reference_edge(tmp_path):
    # every supply draws 2 mA more ahead of the first reference edge
    errors = np.linspace(150e-12, 60e-12, 11)
    c1, c2 = lock_wave(tmp_path / "wave.txt", 28, errors, errors * 65e-6, start_surge=-2e-3)
    result = run_lock(tmp_path / "wave.txt", 28, c1, c2, 150e-12)
    assert float(result["power_mw"]) == pytest.approx(0.7, rel=1e-3)
    assert float(result["power_ring_mw"]) == pytest.approx(0.28, rel=1e-3)


def test_blocks_that_miss_the_whole_fail(tmp_path):
    # the pump's supply left out of the blocks' file
    errors = np.linspace(150e-12, 60e-12, 11)
    c1, c2 = lock_wave(tmp_path / "wave.txt", 28, errors, errors * 65e-6, blocks=(-0.4e-3, -0.3e-3, -0.2e-3, 0.0))
    with pytest.raises(loopcheck.WaveformError, match="summed supplies"):
        run_lock(tmp_path / "wave.txt", 28, c1, c2, 150e-12)


def test_supplies_with_a_vector_missing_fail(tmp_path):
    errors = np.linspace(150e-12, 60e-12, 11)
    c1, c2 = lock_wave(tmp_path / "wave.txt", 28, errors, errors * 65e-6, blocks=(-0.5e-3, -0.3e-3, -0.2e-3))
    with pytest.raises(loopcheck.WaveformError, match="columns"):
        run_lock(tmp_path / "wave.txt", 28, c1, c2, 150e-12)


def test_missing_supplies_file_fails(tmp_path):
    errors = np.linspace(150e-12, 60e-12, 11)
    c1, c2 = lock_wave(tmp_path / "wave.txt", 28, errors, errors * 65e-6)
    (tmp_path / "supplies.txt").unlink()
    assert loopcheck.main(["lock", "--wave", str(tmp_path / "wave.txt"), "--vdd", "0.7", "--n", "28",
                           "--c1", str(c1), "--c2", str(c2), "--imposed", "150e-12",
                           "--supplies", str(tmp_path / "supplies.txt")]) == 1


def test_charge_of_the_wrong_sign_fails(tmp_path):
    errors = np.linspace(-150e-12, -60e-12, 11)
    c1, c2 = lock_wave(tmp_path / "wave.txt", 28, errors, -errors * 65e-6)
    assert run_lock(tmp_path / "wave.txt", 28, c1, c2, -150e-12)["sign_ok"] == "0"


def test_error_crossing_zero_fails_the_imposed_sign(tmp_path):
    errors = np.linspace(-150e-12, 30e-12, 11)
    c1, c2 = lock_wave(tmp_path / "wave.txt", 28, errors, errors * 65e-6)
    assert run_lock(tmp_path / "wave.txt", 28, c1, c2, -150e-12)["sign_ok"] == "0"


def test_wrong_count_fails(tmp_path):
    errors = np.full(11, 150e-12)
    c1, c2 = lock_wave(tmp_path / "wave.txt", 27, errors, errors * 65e-6)
    result = run_lock(tmp_path / "wave.txt", 28, c1, c2, 150e-12)
    assert result["count_ok"] == "0"
    assert set(result["counts"].split(",")) == {"27"}


def test_settled_run_reads_locked(tmp_path):
    cycles = 200
    time = np.arange(0, (cycles + 1) * PERIOD, 5e-12)
    reference_edges = (np.arange(cycles) + 1) * PERIOD
    errors = 300e-12 * np.exp(-np.arange(cycles) / 10.0)
    write(tmp_path / "settle.txt", time, [pulses(time, reference_edges, PERIOD / 2),
                                          pulses(time, reference_edges + errors, PERIOD / 2),
                                          np.full(len(time), 0.35)])
    arguments = argparse.Namespace(wave=str(tmp_path / "settle.txt"), vdd=VDD, vectors=3, until=None)
    result = dict(line.split(" ", 1) for line in loopcheck.settle(arguments))
    assert result["locked"] == "1"
    assert float(result["lock_time_us"]) == pytest.approx(0.076, abs=0.01)


def test_drifting_run_is_not_locked(tmp_path):
    cycles = 200
    time = np.arange(0, (cycles + 1) * PERIOD, 5e-12)
    reference_edges = (np.arange(cycles) + 1) * PERIOD
    errors = np.linspace(0, 40e-12, cycles)
    write(tmp_path / "settle.txt", time, [pulses(time, reference_edges, PERIOD / 2),
                                          pulses(time, reference_edges + errors, PERIOD / 2),
                                          np.full(len(time), 0.35)])
    arguments = argparse.Namespace(wave=str(tmp_path / "settle.txt"), vdd=VDD, vectors=3, until=None)
    assert dict(line.split(" ", 1) for line in loopcheck.settle(arguments))["locked"] == "0"


def test_settled_test_stops_at_the_step(tmp_path):
    cycles = 300
    time = np.arange(0, (cycles + 1) * PERIOD, 5e-12)
    reference_edges = (np.arange(cycles) + 1) * PERIOD
    errors = 300e-12 * np.exp(-np.arange(cycles) / 10.0)
    errors[200:] += 100e-12
    write(tmp_path / "settle.txt", time, [pulses(time, reference_edges, PERIOD / 2),
                                          pulses(time, reference_edges + errors, PERIOD / 2),
                                          np.full(len(time), 0.35)])
    whole = argparse.Namespace(wave=str(tmp_path / "settle.txt"), vdd=VDD, vectors=3, until=None)
    before = argparse.Namespace(wave=str(tmp_path / "settle.txt"), vdd=VDD, vectors=3, until=200.5 * PERIOD)
    assert dict(line.split(" ", 1) for line in loopcheck.settle(whole))["locked"] == "0"
    assert dict(line.split(" ", 1) for line in loopcheck.settle(before))["locked"] == "1"


def test_missing_wave_exits_non_zero(tmp_path):
    assert loopcheck.main(["settle", "--wave", str(tmp_path / "absent.txt"), "--vdd", "0.7"]) == 1


# ----------------------------------------------------------------------
# Whole-transistor run against the settling run
# ----------------------------------------------------------------------

def compare_waves(tmp_path, full_errors, settle_errors, offset=2e-9):
    """A six-vector transistor wave whose reference starts offset later
    than the settling run's three-vector wave, with the given errors."""
    for name, errors, vectors, start in (("full.txt", full_errors, 6, offset), ("settle.txt", settle_errors, 3, 0.0)):
        cycles = len(errors)
        time = np.arange(0, (cycles + 2) * PERIOD + start, 5e-12)
        # edges half a sample off the grid, so rounding never moves one
        reference_edges = start + (np.arange(cycles) + 1) * PERIOD + 2.5e-12
        reference = pulses(time, reference_edges, PERIOD / 2)
        feedback = pulses(time, reference_edges + np.asarray(errors), PERIOD / 2)
        flat = np.full(len(time), 0.35)
        write(tmp_path / name, time, [reference, feedback, flat] if vectors == 3
              else [reference, feedback, flat, flat, flat, flat])
    return argparse.Namespace(wave=str(tmp_path / "full.txt"), settle=str(tmp_path / "settle.txt"),
                              vdd=VDD, until=None, from_cycle=loopcheck.COMPARE_FROM,
                              late_cycle=loopcheck.COMPARE_LATE)


def decay(cycles):
    """A decaying error on the waves' 5 ps grid, so that no edge falls
    between samples."""
    return 5e-12 * np.round(60 * np.exp(-np.arange(cycles) / 20.0))


def compared(tmp_path, full, settle):
    return dict(line.split(" ", 1) for line in loopcheck.compare(compare_waves(tmp_path, full, settle)))


def test_matching_runs_differ_by_nothing(tmp_path):
    errors = decay(120)
    result = compared(tmp_path, errors, errors)
    assert abs(float(result["largest_difference_ps"])) < 0.05
    assert abs(float(result["late_largest_difference_ps"])) < 0.05
    # 120 errors less the first and last reference edges
    assert (result["compared_from"], result["compared_to"], result["late_from"]) == ("2", "117", "50")


def test_a_departure_in_the_acquisition_is_read_from_cycle_2(tmp_path):
    settle = decay(120)
    full = settle.copy()
    full[80] += 10e-12
    full[20] += 100e-12   # in the acquisition: read from cycle 2, not from 50
    result = compared(tmp_path, full, settle)
    # the first edge is dropped, so run cycle k holds error k + 1
    assert float(result["largest_difference_ps"]) == pytest.approx(100.0, abs=0.05)
    assert int(result["largest_difference_cycle"]) == 19
    assert float(result["late_largest_difference_ps"]) == pytest.approx(10.0, abs=0.05)
    assert int(result["late_largest_difference_cycle"]) == 79


def test_the_two_starts_are_read(tmp_path):
    # runs that start 250 ps apart, as before the first-edge pass placed
    # the reference (case 42), differ at cycle 2 by what remains of it;
    # the first edge is dropped, so cycle 2 holds error 3
    settle = decay(120)
    full = settle.copy()
    full[:10] += 5e-12 * np.round(50 * np.exp(-np.arange(10) / 3.0))
    result = compared(tmp_path, full, settle)
    assert float(result["largest_difference_ps"]) == pytest.approx(5 * round(50 * np.exp(-1.0)), abs=0.05)
    assert int(result["largest_difference_cycle"]) == 2


def test_too_short_a_run_fails_to_compare(tmp_path):
    errors = np.zeros(40)
    with pytest.raises(loopcheck.WaveformError, match="none from cycle 50"):
        loopcheck.compare(compare_waves(tmp_path, errors, errors))


# ----------------------------------------------------------------------
# The core's gain against the curve's, and the lock-point pass
# ----------------------------------------------------------------------

def records(tmp_path, low, high):
    for name, value in (("lo.txt", low), ("hi.txt", high)):
        (tmp_path / name).write_text(f"t_fb 4.3e-09\ndriver_delay 1e-11\nfrequency_hz {value:.6e}\n")
    return argparse.Namespace(lo=str(tmp_path / "lo.txt"), hi=str(tmp_path / "hi.txt"), step=0.01,
                              curve_gain=7.5e9)


def test_a_core_on_the_curve_reads_no_error(tmp_path):
    result = dict(line.split(" ") for line in loopcheck.ring_gain(records(tmp_path, 6.925e9, 7.075e9)))
    assert float(result["core_gain_hz_v"]) == pytest.approx(7.5e9)
    assert float(result["ring_gain_error_pct"]) == pytest.approx(0.0, abs=0.001)


def test_a_core_eleven_percent_slow_reads_its_error(tmp_path):
    # 0.1335 GHz over 20 mV is 6.675 GHz/V, 11% below the curve's 7.5
    result = dict(line.split(" ") for line in loopcheck.ring_gain(records(tmp_path, 6.933e9, 7.0665e9)))
    assert float(result["ring_gain_error_pct"]) == pytest.approx(-11.0, abs=0.01)


def test_a_record_without_frequency_is_refused(tmp_path):
    arguments = records(tmp_path, 7e9, 7.1e9)
    (tmp_path / "hi.txt").write_text("t_fb 4.3e-09\n")
    with pytest.raises(loopcheck.WaveformError, match="no frequency_hz"):
        loopcheck.ring_gain(arguments)


def test_first_edge_reads_a_settling_core(tmp_path):
    # a clock whose period grows by 0.05% a period, and an fb edge after
    # its 40th edge; the reference driver's copy delays by 12 ps
    periods = 1 / 7e9 * 1.0005 ** np.arange(45)
    clock_edges = 0.1e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    time = np.arange(0, clock_edges[-1] + 0.2e-9, 0.5e-12)
    clock = pulses(time, clock_edges, periods.min() / 2)
    fb_edge = clock_edges[40] + 1e-12
    feedback = pulses(time, [fb_edge], 1e-9)
    source = pulses(time, [1e-9], 1e-9)
    driven = pulses(time, [1.012e-9], 1e-9)
    write(tmp_path / "probe.txt", time, [feedback, source, driven])
    flat = np.zeros(len(time))
    write(tmp_path / "wave.txt", time, [flat, feedback, clock, flat, flat, flat])
    arguments = argparse.Namespace(probe=str(tmp_path / "probe.txt"), wave=str(tmp_path / "wave.txt"), vdd=VDD)
    result = dict(line.split(" ") for line in loopcheck.first_edge(arguments))
    assert float(result["driver_delay"]) == pytest.approx(12e-12, abs=1e-12)
    assert int(result["periods"]) == 40
    assert float(result["frequency_first_hz"]) > float(result["frequency_hz"])
    assert float(result["drift_pct_per_period"]) == pytest.approx(-0.05, abs=0.005)


def test_core_frequency_reads_the_last_periods(tmp_path):
    # 20 periods at 7 GHz after a first period twice as long
    periods = np.concatenate([[2 / 7e9], np.full(20, 1 / 7e9)])
    edges = 0.05e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    time = np.arange(0, edges[-1] + 0.1e-9, 0.25e-12)
    clock = pulses(time, edges + 0.125e-12, 0.5 / 7e9)
    flat = np.zeros(len(time))
    write(tmp_path / "wave.txt", time, [flat, flat, clock, flat, flat, flat])
    arguments = argparse.Namespace(wave=str(tmp_path / "wave.txt"), vdd=VDD)
    result = dict(line.split(" ") for line in loopcheck.core_frequency(arguments))
    assert float(result["frequency_hz"]) == pytest.approx(7e9, rel=3e-4)   # edges on a 0.25 ps grid
    assert result["periods"] == str(loopcheck.CORE_PERIODS)
    write(tmp_path / "short.txt", time[time < 1e-9], [flat[time < 1e-9]] * 2 + [clock[time < 1e-9]] + [flat[time < 1e-9]] * 3)
    with pytest.raises(loopcheck.WaveformError, match="oscillator edges"):
        loopcheck.core_frequency(argparse.Namespace(wave=str(tmp_path / "short.txt"), vdd=VDD))


# ----------------------------------------------------------------------
# Supply wiring of the transistor run's deck
# ----------------------------------------------------------------------

def spice_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def test_each_supply_source_feeds_its_own_pin():
    ports = next(line.split()[2:] for line in spice_lines("spice/synth_core.sp")
                 if line.lower().startswith(".subckt synth_core"))
    deck = spice_lines("bench/loop_lock.sp")
    core = next(line.split()[1:-1] for line in deck if line.lower().startswith("xcore "))
    assert len(core) == len(ports)
    sources = {line.split()[0].lower(): line.split()[1] for line in deck if line[0] in "Vv"}
    for block in loopcheck.SUPPLIES:
        assert sources[f"v{block}"] == core[ports.index(f"vdd_{block}")], block
    written = next(line.split()[2:] for line in deck if line.startswith("wrdata supply_wave.txt"))
    assert written == [f"i(v{block})" for block in loopcheck.SUPPLIES]
    summed = next(line for line in deck if line.startswith("let supply"))
    assert sorted(summed.split("=")[1].replace("+", " ").split()) == sorted(written)
