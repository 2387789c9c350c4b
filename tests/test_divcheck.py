# ======================================================================
# test_divcheck.py : divider bench check on known period lists
# ======================================================================

import numpy as np
import pytest

from measure import divcheck
from measure.waveform import WaveformError

FIN = 7.7e9
CYCLE = 1 / FIN
VDD = 0.7

# Code steps of bench/div.sp in input cycles from the first load edge
CHANGES = [22, 38, 55, 149, 168, 188, 209, 231, 254, 278, 303, 329]
STOP = 380
GOOD = [16, 17, 18] + [19] * 5 + list(range(20, 29))


def schedule_text(changes=CHANGES, stop=STOP):
    lines = ["schedule n=16 from=0"]
    lines += [f"schedule n={16 + index} from={cycles * CYCLE:.6e}" for index, cycles in enumerate(changes, 1)]
    lines.append(f"schedule stop={stop * CYCLE:.6e}")
    return "\n".join(lines) + "\n"


def edges_from(counts, first=16):
    """fb edge times of successive periods of the given lengths in cycles."""
    return (first + np.concatenate([[0], np.cumsum(counts)])) * CYCLE


def verdicts_of(counts, first=16):
    steps, _ = divcheck.read_schedule(schedule_text())
    return divcheck.judge(np.array(counts), edges_from(counts, first), steps)


# ----------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------

def test_schedule_known_answer():
    steps, stop = divcheck.read_schedule("ngspice says hello\n" + schedule_text())
    assert [n for n, _ in steps] == list(range(16, 29))
    assert steps[4][1] == pytest.approx(149 * CYCLE)
    assert stop == pytest.approx(STOP * CYCLE)


@pytest.mark.parametrize("text", [
    "",
    "no schedule here\n",
    schedule_text().replace("n=17", "n=seventeen"),
    schedule_text().replace("from=0", "from=zero"),
    schedule_text().replace("schedule n=18", "schedule m=18"),
    schedule_text().replace("schedule stop", "schedule halt"),
    schedule_text().replace("from=0", "from=nan"),
])
def test_garbled_schedule_fails(text):
    with pytest.raises(WaveformError):
        divcheck.read_schedule(text)


def test_schedule_without_stop_fails():
    text = "".join(line + "\n" for line in schedule_text().splitlines() if "stop" not in line)
    with pytest.raises(WaveformError, match="stop"):
        divcheck.read_schedule(text)


def test_schedule_out_of_order_fails():
    with pytest.raises(WaveformError, match="order"):
        divcheck.read_schedule(schedule_text(changes=[22, 38, 30] + CHANGES[3:]))


def test_schedule_stopping_before_last_step_fails():
    with pytest.raises(WaveformError, match="stops"):
        divcheck.read_schedule(schedule_text(stop=300))


def test_repeated_modulus_fails():
    with pytest.raises(WaveformError, match="twice"):
        divcheck.read_schedule(schedule_text().replace("n=18", "n=17"))


# ----------------------------------------------------------------------
# Periods
# ----------------------------------------------------------------------

def test_every_modulus_counted():
    periods, verdicts = verdicts_of(GOOD)
    assert all(period["ok"] for period in periods)
    assert verdicts == {n: True for n in range(16, 29)}


def test_spanning_period_expects_the_old_modulus():
    steps, _ = divcheck.read_schedule(schedule_text())
    assert divcheck.modulus_in_force(16 * CYCLE, steps) == 16
    assert divcheck.modulus_in_force(32 * CYCLE, steps) == 17
    assert divcheck.modulus_in_force(143 * CYCLE, steps) == 19


def test_new_modulus_in_the_spanning_period_fails_going_up():
    # the only period of 16 spans the step to 17 and already counts 17
    periods, verdicts = verdicts_of([17] + GOOD[1:])
    wrong = [period for period in periods if not period["ok"]]
    assert [(period["count"], period["expected"], period["arrived"]) for period in wrong] == [(17, 16, [17])]
    assert "a period early" in divcheck.describe(wrong[0])
    assert not verdicts[16]
    assert verdicts[17]
    assert sum(verdicts.values()) == 12


DOWN = [(20, 0.0), (16, 26 * CYCLE), (17, 42 * CYCLE)]


def test_step_down_counted_in_order_passes():
    counts = [20, 16, 17]
    periods, verdicts = divcheck.judge(np.array(counts), edges_from(counts), DOWN)
    assert all(period["ok"] for period in periods)
    assert verdicts == {20: True, 16: True, 17: True}


def test_new_modulus_in_the_spanning_period_fails_going_down():
    counts = [16, 16, 17]
    periods, verdicts = divcheck.judge(np.array(counts), edges_from(counts), DOWN)
    assert [period["ok"] for period in periods] == [False, True, True]
    assert (periods[0]["expected"], periods[0]["arrived"]) == (20, [16])
    assert verdicts == {20: False, 16: True, 17: True}


def test_21_after_19_to_20_fails():
    counts = list(GOOD)
    counts[GOOD.index(20)] = 21
    periods, verdicts = verdicts_of(counts)
    wrong = [period for period in periods if not period["ok"]]
    assert [period["count"] for period in wrong] == [21]
    assert wrong[0]["expected"] == 20
    assert not verdicts[20]
    assert sum(verdicts.values()) == 12


def test_old_counters_fail():
    # fb launched at the start of the load period, as the counters were,
    # from a cycle model of the counters run on this schedule
    old = [16, 17, 18, 18, 19, 19, 19, 19, 21, 21, 22, 23, 24, 25, 26, 27, 28]
    periods, verdicts = verdicts_of(old, first=12)
    wrong = [(period["count"], period["expected"]) for period in periods if not period["ok"]]
    assert wrong == [(18, 19), (21, 20)]
    assert sum(verdicts.values()) == 11


def test_one_load_late_fails():
    counts = list(GOOD)
    counts[GOOD.index(19)] = 18
    periods, verdicts = verdicts_of(counts)
    assert not verdicts[19]
    assert verdicts[18]


def test_modulus_never_counted_fails():
    # two steps inside one period, so 17 is never counted though every
    # period reads an allowed N
    steps = [(16, 0.0), (17, 38 * CYCLE), (18, 45 * CYCLE)]
    periods, verdicts = divcheck.judge(np.array([16, 16, 18, 18]), edges_from([16, 16, 18, 18]), steps)
    assert all(period["ok"] for period in periods)
    assert verdicts == {16: True, 17: False, 18: True}


def test_held_starts_known_answer():
    periods, _ = verdicts_of(GOOD)
    positions = [0, 0, 1, 3, 2, 1, 0, 3, 2, 2, 3, 1, 0, 0, 1, 3, 2]
    assert divcheck.held_starts(periods, positions) == {19: [2, 1, 0, 3]}


def test_pointer_follows_the_last_select_to_rise():
    time = np.arange(0, 40 * CYCLE, 0.25e-12)
    phases, selects = switch_waves(time, [(2, 100e-12), (4, 100e-12)])
    moments = np.array([1, 12, 20, 39]) * CYCLE
    assert divcheck.pointer_at(time, selects, VDD / 2, moments) == [0, 1, 2, 2]


def test_pointer_with_two_selects_high_at_the_start_fails():
    time = np.arange(0, 10 * CYCLE, 0.25e-12)
    high = np.full(len(time), VDD)
    low = np.zeros(len(time))
    with pytest.raises(WaveformError, match="2 selects high"):
        divcheck.pointer_at(time, [high, high, low, low], VDD / 2, [5 * CYCLE])


def test_period_before_first_code_fails():
    steps = [(16, 10 * CYCLE), (17, 40 * CYCLE)]
    with pytest.raises(WaveformError, match="before the first code"):
        divcheck.judge(np.array([16]), np.array([0, 16]) * CYCLE, steps)


def test_count_list_length_mismatch_fails():
    steps, _ = divcheck.read_schedule(schedule_text())
    with pytest.raises(WaveformError):
        divcheck.judge(np.array([16, 16]), edges_from([16]), steps)


# ----------------------------------------------------------------------
# Post-processor on files
# ----------------------------------------------------------------------

def pulses(time, rises, width, ramp=20e-12):
    points, values = [time[0]], [0.0]
    for rise in rises:
        points += [rise, rise + ramp, rise + width, rise + width + ramp]
        values += [0.0, VDD, VDD, 0.0]
    return np.interp(time, points, values)


def run_advances(counts, first=16):
    """S advances in each fb period, in its first quadrature periods, so
    that the pointer at every fb edge follows the counts.  The first is
    10 ps slower than the rest."""
    advances = []
    begins = edges_from(counts, first)[:-1] / CYCLE
    for begin, count in zip(begins, counts):
        start = int(np.ceil(begin / 4))
        advances += [(start + index, 100e-12) for index in range(count % 4 if 16 <= count <= 31 else 0)]
    if advances:
        advances[0] = (advances[0][0], 110e-12)
    return advances


def write_run(folder, counts, stop=STOP, log=None, switch_vectors=9):
    step = 5e-12
    time = np.append(np.arange(0, stop * CYCLE - step / 2, step), stop * CYCLE)
    clock = pulses(time, np.arange(1, stop + 1) * CYCLE, CYCLE / 2)
    pout = pulses(time, np.arange(1, stop + 1, 4) * CYCLE, 2 * CYCLE)
    feedback = pulses(time, edges_from(counts) + 0.3 * CYCLE, 4 * CYCLE)
    columns = np.column_stack([time, clock, time, pout, time, feedback])
    np.savetxt(folder / "div_wave.txt", columns, fmt="%.6e")
    phases, selects = switch_waves(time, run_advances(counts), ramp=20e-12)
    supply = np.full(len(time), -200e-6)
    vectors = (phases + selects + [supply])[:switch_vectors]
    columns = np.column_stack([column for vector in vectors for column in (time, vector)])
    np.savetxt(folder / "div_switch.txt", columns, fmt="%.6e")
    (folder / "run.log").write_text(schedule_text() if log is None else log)


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def test_main_counts_every_modulus(run_folder, capsys):
    write_run(run_folder, GOOD)
    assert divcheck.main() == 0
    out = capsys.readouterr().out
    assert "n_ok = 13" in out
    assert "# fb periods in input cycles: " + " ".join(map(str, GOOD)) in out
    width = float(out.split("pout_low_min_ps = ")[1].split()[0])
    assert width == pytest.approx(2 * CYCLE * 1e12, abs=1)
    margin = float(out.split("switch_margin_ps = ")[1].split()[0])
    assert margin == pytest.approx((1.2 * CYCLE - 110e-12) * 1e12, abs=0.02)
    assert "# ib to qb: 7 advances, least lead" in out
    assert "# pointer at each fb period's start: i i q qb ib q i qb ib ib q" in out
    assert "# N = 19 after a count of its own, from ib q i qb: 19 19 19 19" in out
    assert "# N = 19 after a count of its own: 12 advances, least lead" in out
    power = float(out.split("div_power_uw = ")[1].split()[0])
    assert power == pytest.approx(140, abs=0.01)


def test_main_flags_wrong_period(run_folder, capsys):
    counts = list(GOOD)
    counts[GOOD.index(20)] = 21
    write_run(run_folder, counts)
    assert divcheck.main() == 0
    out = capsys.readouterr().out
    assert "n_ok = 12" in out
    assert "counts 21, expected 20" in out


def test_main_flags_new_modulus_a_period_early(run_folder, capsys):
    counts = list(GOOD)
    counts[GOOD.index(20) - 1] = 20
    write_run(run_folder, counts)
    assert divcheck.main() == 0
    out = capsys.readouterr().out
    assert "n_ok = 12" in out
    assert "counts 20, expected 19, the new code's N a period early" in out


def test_main_without_a_held_modulus_fails(run_folder, capsys):
    # one period of each modulus, as the bench was
    changes = [22, 38, 55, 73, 92, 112, 133, 155, 178, 202, 227, 253]
    write_run(run_folder, list(range(16, 29)), stop=304, log=schedule_text(changes, 304))
    assert divcheck.main() == 1
    captured = capsys.readouterr()
    assert "every pointer position" in captured.err
    assert "n_ok" not in captured.out


def test_main_with_a_short_hold_fails(run_folder, capsys):
    # four periods of 19 leave qb without a count of 19 before it
    changes = CHANGES[:3] + [change - 19 for change in CHANGES[3:]]
    counts = [16, 17, 18] + [19] * 4 + list(range(20, 29))
    write_run(run_folder, counts, stop=STOP - 19, log=schedule_text(changes, STOP - 19))
    assert divcheck.main() == 1
    assert "every pointer position" in capsys.readouterr().err


def test_main_with_a_garbled_schedule_fails(run_folder, capsys):
    write_run(run_folder, GOOD, log=schedule_text().replace("n=20", "n=2O"))
    assert divcheck.main() == 1
    assert "garbled schedule line" in capsys.readouterr().err


def test_main_without_fb_column_fails(run_folder, capsys):
    write_run(run_folder, GOOD)
    path = run_folder / "div_wave.txt"
    rows = np.loadtxt(path)
    np.savetxt(path, rows[:, :4], fmt="%.6e")
    assert divcheck.main() == 1
    assert "n_ok" not in capsys.readouterr().out


def test_main_without_log_fails(run_folder, capsys):
    write_run(run_folder, GOOD)
    (run_folder / "run.log").unlink()
    assert divcheck.main() == 1
    assert "n_ok" not in capsys.readouterr().out


def test_main_without_waveform_fails(run_folder, capsys):
    (run_folder / "run.log").write_text(schedule_text())
    assert divcheck.main() == 1
    assert "n_ok" not in capsys.readouterr().out


def test_main_without_vdd_fails(run_folder, monkeypatch, capsys):
    write_run(run_folder, GOOD)
    monkeypatch.delenv("SIGNOFF_VDD")
    assert divcheck.main() == 1


def garble(path, index, mark, count):
    """Replaces the first exponent letters of one line of a waveform."""
    lines = path.read_text().splitlines()
    lines[index] = lines[index].replace("e", mark, count)
    path.write_text("\n".join(lines) + "\n")


def test_main_short_waveform_fails(run_folder, capsys):
    write_run(run_folder, GOOD[:12], stop=300, log=schedule_text())
    assert divcheck.main() == 1
    assert "before the run's stop" in capsys.readouterr().err


def test_main_garbled_waveform_fails(run_folder, capsys):
    write_run(run_folder, GOOD)
    garble(run_folder / "div_wave.txt", 100, "x", 1)
    assert divcheck.main() == 1
    assert "n_ok" not in capsys.readouterr().out


def test_main_without_fb_edges_fails(run_folder, capsys):
    write_run(run_folder, [])
    assert divcheck.main() == 1


# ----------------------------------------------------------------------
# Phase switch margin
# ----------------------------------------------------------------------

HIGH = 2.2 * CYCLE
OFFSET = 0.7 * CYCLE
PHASES = ("i", "q", "ib", "qb")


def levels(time, start_high, edges, ramp):
    """Trapezoid wave that crosses VDD/2 at each of edges, alternately."""
    points, values, high = [time[0]], [VDD if start_high else 0.0], start_high
    for edge in sorted(edges):
        points += [edge - ramp / 2, edge + ramp / 2]
        values += [VDD if high else 0.0, 0.0 if high else VDD]
        high = not high
    points.append(time[-1])
    values.append(values[-1])
    return np.interp(time, points, values)


def switch_waves(time, advances, ramp=10e-12):
    """Phases and selects of a pointer that starts at i.

    Each advance (m, delay) moves the pointer one phase on, and the new
    select crosses mid-supply delay after the new phase's rise in
    quadrature period m.  The old select falls 40 ps later.
    """
    periods = int(time[-1] / (4 * CYCLE)) + 1
    phases = []
    for index in range(4):
        rises = OFFSET + (index + 4 * np.arange(periods)) * CYCLE
        edges = np.sort(np.concatenate([rises, rises + HIGH]))
        phases.append(levels(time, False, edges[edges < time[-1] - ramp], ramp))
    select_edges = [[] for _ in range(4)]
    pointer = 0
    for period, delay in advances:
        new = (pointer + 1) % 4
        assert_time = OFFSET + (new + 4 * period) * CYCLE + delay
        select_edges[new].append(assert_time)
        select_edges[pointer].append(assert_time + 40e-12)
        pointer = new
    selects = [levels(time, index == 0, edges, ramp) for index, edges in enumerate(select_edges)]
    return phases, selects


def margins_of(advances):
    time = np.arange(0, 60 * CYCLE, 0.25e-12)
    phases, selects = switch_waves(time, advances)
    return divcheck.switch_margins(time, phases, selects, VDD / 2)


ROUND = [(2, 100e-12), (4, 100e-12), (6, 100e-12), (8, 100e-12), (10, 100e-12)]


def test_switch_margin_known_answer():
    # the old phase falls 1.2 cycles after the new one rises
    advances = margins_of(ROUND)
    assert [(old, new) for _, old, new, _, _ in advances] == [
        ("i", "q"), ("q", "ib"), ("ib", "qb"), ("qb", "i"), ("i", "q")]
    for _, _, _, lead, delay in advances:
        assert lead == pytest.approx(1.2 * CYCLE - 100e-12, abs=0.05e-12)
        assert delay == pytest.approx(100e-12, abs=0.05e-12)


def test_select_shifted_later_shrinks_the_margin_by_the_shift():
    before = min(lead for _, _, _, lead, _ in margins_of(ROUND))
    late = list(ROUND)
    late[2] = (6, 123e-12)
    leads = [lead for _, _, _, lead, _ in margins_of(late)]
    assert before - min(leads) == pytest.approx(23e-12, abs=0.05e-12)
    assert leads[2] == min(leads)
    assert leads[:2] + leads[3:] == pytest.approx([before] * 4, abs=0.05e-12)


@pytest.mark.parametrize("late", [0, 3])
def test_smallest_lead_is_taken_in_either_order(late):
    advances = [(period, 130e-12 if index == late else 90e-12) for index, (period, _) in enumerate(ROUND)]
    leads = [lead for _, _, _, lead, _ in margins_of(advances)]
    assert min(leads) == pytest.approx(1.2 * CYCLE - 130e-12, abs=0.05e-12)
    assert leads.index(min(leads)) == late


def test_select_after_the_old_phase_fell_is_negative():
    late = list(ROUND)
    late[1] = (4, 1.4 * CYCLE)
    leads = [lead for _, _, _, lead, _ in margins_of(late)]
    assert leads[1] == pytest.approx(-0.2 * CYCLE, abs=0.05e-12)


def test_missing_advance_onto_a_phase_fails():
    with pytest.raises(WaveformError, match="no advance onto i, qb in"):
        margins_of(ROUND[:2])


def test_select_before_any_phase_fails():
    time = np.arange(0, 20 * CYCLE, 0.25e-12)
    phases, selects = switch_waves(time, ROUND[:1])
    selects[1] = levels(time, False, [0.2 * CYCLE], 10e-12)
    with pytest.raises(WaveformError, match="before"):
        divcheck.switch_margins(time, phases, selects, VDD / 2)


def test_new_phase_fault_is_caught(tmp_path):
    """The fall of the new phase in place of the old one reads a cycle long."""
    import importlib.util
    import shutil
    import subprocess
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    shutil.copytree(root / "measure", tmp_path / "measure")
    subprocess.run(["patch", "-s", "-p1", "-i", str(root / "tests" / "faults" / "switch_new_phase.patch")],
                   cwd=tmp_path, check=True)
    spec = importlib.util.spec_from_file_location("patched_divcheck", tmp_path / "measure" / "divcheck.py")
    patched = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(patched)
    time = np.arange(0, 60 * CYCLE, 0.25e-12)
    phases, selects = switch_waves(time, ROUND)
    leads = [lead for _, _, _, lead, _ in patched.switch_margins(time, phases, selects, VDD / 2)]
    assert min(leads) != pytest.approx(1.2 * CYCLE - 100e-12, abs=1e-12)
    assert min(leads) == pytest.approx(2.2 * CYCLE - 100e-12, abs=0.05e-12)


# ----------------------------------------------------------------------
# Supply power
# ----------------------------------------------------------------------

def test_power_known_answer():
    # 100 uA drawn inside the window and 1 mA outside it
    time = np.arange(0, 10e-9, 1e-12)
    current = np.where((time > 2e-9) & (time < 8e-9), -100e-6, -1e-3)
    power = divcheck.supply_power(time, current, VDD, 3e-9, 7e-9)
    assert power == pytest.approx(70e-6, rel=1e-6)


def test_power_window_outside_the_run_fails():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(WaveformError, match="outside"):
        divcheck.supply_power(time, np.full(len(time), -1e-4), VDD, 3e-9, 11e-9)


# ----------------------------------------------------------------------
# Switch waveform on files
# ----------------------------------------------------------------------

def test_main_without_switch_waveform_fails(run_folder, capsys):
    write_run(run_folder, GOOD)
    (run_folder / "div_switch.txt").unlink()
    assert divcheck.main() == 1
    assert "switch_margin_ps" not in capsys.readouterr().out


def test_main_with_a_node_missing_fails(run_folder, capsys):
    write_run(run_folder, GOOD, switch_vectors=8)
    assert divcheck.main() == 1
    assert "columns" in capsys.readouterr().err


def test_main_garbled_switch_waveform_fails(run_folder, capsys):
    write_run(run_folder, GOOD)
    garble(run_folder / "div_switch.txt", 2000, "#", 2)
    assert divcheck.main() == 1
    assert "switch_margin_ps" not in capsys.readouterr().out
