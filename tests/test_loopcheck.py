# ======================================================================
# test_loopcheck.py : loop run figures on waveforms with known answers
# ======================================================================

import argparse
import subprocess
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


def test_the_whole_synthesizer_deck_runs_klu_and_no_noise():
    deck = [line.lower().split() for line in spice_lines("bench/loop_lock.sp")]
    assert [".options", "klu"] in deck
    assert not any(words[0] in (".noise", "noise") for words in deck)


# ----------------------------------------------------------------------
# Divider headroom
# ----------------------------------------------------------------------

CLOCK = 1 / 11.5e9


def headroom_wave(path, periods, stop=None):
    """An input clock at 11.5 GHz and fb rising once every given number
    of its cycles, from cycle 20 on; returns the fb edges."""
    cycles = 20 + sum(periods) + 4
    time = np.arange(0, cycles * CLOCK, 1e-12)
    clock_edges = (np.arange(cycles) + 0.3) * CLOCK
    feedback_edges = (20 + np.concatenate([[0], np.cumsum(periods)]) + 0.8) * CLOCK
    if stop is not None:
        feedback_edges = feedback_edges[feedback_edges < stop]
    write(path, time, [pulses(time, clock_edges, CLOCK / 2), pulses(time, feedback_edges, 4 * CLOCK)])
    return feedback_edges


def run_headroom(path, moduli, changes):
    arguments = argparse.Namespace(wave=str(path), vdd=VDD, n=moduli, change=changes)
    return dict(line.split(" ") for line in loopcheck.headroom(arguments))


def swallowing(tmp_path, periods, moduli=(16, 27)):
    """Six periods of the first modulus, the code change six cycles into
    the sixth, then the periods given."""
    edges = headroom_wave(tmp_path / "wave.txt", [moduli[0]] * 6 + periods)
    return run_headroom(tmp_path / "wave.txt", list(moduli), [edges[5] + 6 * CLOCK])


def test_both_moduli_counted_exactly(tmp_path):
    result = swallowing(tmp_path, [27] * 5)
    assert result == {"div_top_ok": "1", "ok_16": "1", "counts_16": "16,16,16,16,16",
                      "ok_27": "1", "counts_27": "27,27,27,27,27"}


def test_a_lost_swallow_fails_27_alone(tmp_path):
    # S = 3 swallows lost: 6 x 4 cycles, which a check of N = 16 alone passes
    result = swallowing(tmp_path, [24] * 5)
    assert (result["div_top_ok"], result["ok_16"], result["ok_27"]) == ("0", "1", "0")
    assert result["counts_27"] == "24,24,24,24,24"


def test_a_count_one_off_fails_either_modulus(tmp_path):
    result = swallowing(tmp_path, [27, 27, 28, 27, 27])
    assert (result["div_top_ok"], result["ok_16"], result["ok_27"]) == ("0", "1", "0")
    edges = headroom_wave(tmp_path / "wave.txt", [16, 16, 17, 16, 16, 16] + [27] * 5)
    result = run_headroom(tmp_path / "wave.txt", [16, 27], [edges[5] + 6 * CLOCK])
    assert (result["div_top_ok"], result["ok_16"], result["ok_27"]) == ("0", "0", "1")


def test_the_moduli_in_the_wrong_order_fail(tmp_path):
    edges = headroom_wave(tmp_path / "wave.txt", [27] * 6 + [16] * 5)
    change = [edges[5] + 6 * CLOCK]
    assert run_headroom(tmp_path / "wave.txt", [16, 27], change)["div_top_ok"] == "0"
    assert run_headroom(tmp_path / "wave.txt", [27, 16], change)["div_top_ok"] == "1"


def test_the_period_spanning_the_change_counts_the_old_modulus(tmp_path):
    edges = headroom_wave(tmp_path / "wave.txt", [16] * 6 + [27] * 5)
    # the change placed before the sixth period begins claims it for 27
    result = run_headroom(tmp_path / "wave.txt", [16, 27], [edges[5] - 6 * CLOCK])
    assert (result["ok_16"], result["ok_27"]) == ("0", "0")
    assert result["counts_27"] == "16,27,27,27,27,27"


def test_fewer_than_five_periods_of_a_modulus_fail(tmp_path):
    result = swallowing(tmp_path, [27] * 4)
    assert (result["div_top_ok"], result["ok_27"], result["counts_27"]) == ("0", "0", "27,27,27,27")


def test_a_stopped_divider_reads_zero(tmp_path):
    headroom_wave(tmp_path / "wave.txt", [16] * 6 + [27] * 5, stop=30 * CLOCK)
    result = run_headroom(tmp_path / "wave.txt", [16, 27], [200 * CLOCK])
    assert result == {"div_top_ok": "0", "ok_16": "0", "counts_16": "none", "ok_27": "0", "counts_27": "none"}


def test_a_missing_or_garbled_wave_fails(tmp_path):
    arguments = ["headroom", "--vdd", "0.7", "--n", "16", "27", "--change", "9e-9"]
    assert loopcheck.main(arguments + ["--wave", str(tmp_path / "absent.txt")]) == 1
    (tmp_path / "garbled.txt").write_text("0 0 0 0.7\n1e-12 0 1e-12 nan_volts\n")
    assert loopcheck.main(arguments + ["--wave", str(tmp_path / "garbled.txt")]) == 1


def test_a_schedule_without_its_change_is_refused(tmp_path):
    headroom_wave(tmp_path / "wave.txt", [16] * 6 + [27] * 5)
    with pytest.raises(loopcheck.WaveformError, match="0 code changes for 2 moduli"):
        run_headroom(tmp_path / "wave.txt", [16, 27], [])


# ----------------------------------------------------------------------
# Headroom sweep
# ----------------------------------------------------------------------

def searched(tmp_path, runs, limit=12):
    (tmp_path / "runs.txt").write_text("".join(f"{frequency} {' '.join(map(str, flags))}\n"
                                               for frequency, flags in runs))
    arguments = argparse.Namespace(runs=str(tmp_path / "runs.txt"), n=[16, 27], limit=limit)
    return dict(line.split(" ") for line in loopcheck.search(arguments))


def sweep_to_the_end(tmp_path, highest_16, highest_27, limit=12):
    """Runs the search against dividers that count up to the given
    frequencies, and returns its last answer and the runs made."""
    runs = []
    while True:
        result = searched(tmp_path, runs, limit)
        if result["next"] == "none":
            return result, runs
        frequency = float(result["next"])
        assert frequency not in [run[0] for run in runs]
        runs.append((frequency, [int(frequency <= highest_16), int(frequency <= highest_27)]))


@pytest.mark.parametrize("highest_16, highest_27", [(12.0, 10.25), (10.25, 12.0), (9.0, 9.0)])
def test_the_search_closes_on_each_modulus(tmp_path, highest_16, highest_27):
    result, runs = sweep_to_the_end(tmp_path, highest_16, highest_27)
    assert float(result["highest_16"]) == highest_16 and float(result["failed_16"]) == highest_16 + 0.25
    assert float(result["highest_27"]) == highest_27 and float(result["failed_27"]) == highest_27 + 0.25
    assert (result["closed_16"], result["closed_27"]) == ("1", "1")
    assert len(runs) <= 12


def test_the_search_reads_the_grid_ends(tmp_path):
    result, _ = sweep_to_the_end(tmp_path, 30.0, 6.0)
    assert (result["highest_16"], result["failed_16"], result["closed_16"]) == ("18.75", "none", "1")
    assert (result["highest_27"], result["failed_27"], result["closed_27"]) == ("none", "7.0", "1")


def test_the_search_stops_at_its_limit_unclosed(tmp_path):
    result, runs = sweep_to_the_end(tmp_path, 12.0, 10.25, limit=3)
    assert len(runs) == 3
    assert "0" in (result["closed_16"], result["closed_27"])


def test_a_count_above_a_miss_is_not_closed(tmp_path):
    result = searched(tmp_path, [(12.0, [1, 0]), (10.0, [0, 1]), (9.0, [1, 1]), (10.25, [1, 0])])
    assert (result["highest_16"], result["failed_16"]) == ("9.0", "10.0")
    assert (result["closed_16"], result["monotonic_16"]) == ("0", "0")
    assert (result["highest_27"], result["failed_27"]) == ("10.0", "10.25")
    assert (result["closed_27"], result["monotonic_27"]) == ("1", "1")


@pytest.mark.parametrize("line", ["9.0 1\n", "9.0 1 2\n", "nine 1 1\n", "9.1 1 1\n"])
def test_a_garbled_or_off_grid_run_is_refused(tmp_path, line):
    (tmp_path / "runs.txt").write_text("8.0 1 1\n" + line)
    arguments = argparse.Namespace(runs=str(tmp_path / "runs.txt"), n=[16, 27], limit=12)
    with pytest.raises(loopcheck.WaveformError):
        loopcheck.search(arguments)


def test_a_missing_runs_file_fails(tmp_path):
    assert loopcheck.main(["headroom-search", "--runs", str(tmp_path / "absent.txt"),
                           "--n", "16", "27", "--limit", "12"]) == 1


# ----------------------------------------------------------------------
# Headroom deck schedule
# ----------------------------------------------------------------------

ROOT = Path(__file__).resolve().parents[1]


def headroom_params(fin):
    script = f"source {ROOT / 'scripts' / 'headroom_sweep.tcl'}\n" \
             f"puts [headroom::params {fin}]\nputs [headroom::change [headroom::params {fin}]]\n"
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True)
    params, change = run.stdout.splitlines()
    words = params.split()
    return {key: float(value) for key, value in zip(words[::2], words[1::2])}, float(change)


@pytest.mark.parametrize("fin", [7e9, 11.55e9, 18.75e9])
def test_the_code_burst_sits_between_load_windows(fin):
    params, change = headroom_params(fin)
    cycle = 1 / fin
    # load edges at 1.8 + 16 k cycles, fb rising at the first; the sixth
    # N = 16 period begins at 81.8
    begin = (1.8 + 80) * cycle
    steps = sorted(params[f"change{k}"] for k in range(1, 13))
    inside = [time for time in steps if time < params["tstop"]]
    assert len(inside) == 11 and change == inside[0]
    # load rises 12 cycles into the period; the code is taken only then
    assert inside[0] > begin + 2 * cycle
    assert inside[-1] + 20e-12 < begin + 11 * cycle
    assert all(later - earlier > 20e-12 for earlier, later in zip(inside, inside[1:]))
    # the last of five N = 27 periods ends at 1.8 + 96 + 135 cycles
    assert params["tstop"] >= (1.8 + 231) * cycle + 0.25e-9


def headroom_deck(circuit=None):
    script = f"source {ROOT / 'scripts' / 'headroom_sweep.tcl'}\n"
    if circuit is None:
        command = "headroom::text {header header.spice netlist cells.spice} 11.55e9 {* headroom}"
    else:
        command = f"headroom::start_low {{{circuit}}}"
    script += f"if {{[catch {{{command}}} text]}} {{puts stderr $text; exit 1}}\nputs $text\n"
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True)


def test_the_headroom_deck_starts_fb_low():
    run = headroom_deck()
    assert run.returncode == 0, run.stderr
    retime = [line for line in run.stdout.splitlines() if "retime_slave)" in line]
    assert len(retime) == 1
    assert "v(xdiv.xp_counter.retime_slave)=0" in retime[0]
    assert "v(xdiv.xp_counter.retime_slave_fb)=0" in retime[0]
    assert "{vdd}" not in retime[0].split("retime_slave)")[1]


def test_a_divider_deck_without_the_retime_state_is_refused():
    run = headroom_deck(".ic v(xdiv.xp_counter.retime_slave)=0")
    assert run.returncode != 0 and "retime flip-flop" in run.stderr
