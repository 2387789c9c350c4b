# ======================================================================
# test_div_deck.py : div bench schedule against a cycle model
# ======================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from patched import ROOT

# fb lags its load edge by up to 160 ps (ss, doubled wire loads)
FB_LAG_CYCLES = 160e-12 * 7.7e9


def schedule(deck):
    """First load edge, stop and code steps [(N, cycles)] of a div deck,
    in input cycles from t = 0."""
    text = deck.read_text()
    first = float(re.search(r"^\.param first_load=\{([0-9.]+)/fin\}", text, re.M).group(1))
    stop = float(re.search(r"^\.param tstop=\{first_load \+ ([0-9.]+)/fin\}", text, re.M).group(1))
    changes = {name: first + float(cycles) for name, cycles in
               re.findall(r"^\.param (change\d+)\s*=\s*\{first_load \+ ([0-9.]+)/fin\}", text, re.M)}
    steps = []
    for n, start in re.findall(r"^echo schedule n=(\d+) from=(\S+)$", text, re.M):
        steps.append((int(n), 0.0 if start == "0" else changes[start.removeprefix("$&")]))
    return first, first + stop, steps


def pout_periods(n):
    """Lengths of the pout periods of one count, the advances falling in
    periods 2 to S + 1."""
    load, swallow = divmod(n, 4)
    return [4 + (2 <= index <= swallow + 1) for index in range(1, load + 1)]


def counts_of(deck):
    """Cycle model of the counters: code taken at each load edge, fb on
    the load edge from the second on.  Returns the fb periods as (begin,
    end, N counted, N in force at begin, pointer at begin)."""
    first, stop, steps = schedule(deck)
    code = lambda moment: [n for n, time in steps if time <= moment][-1]
    load, pointer, periods = first, 0, []
    n = code(load)
    while load < stop:
        begin = load
        load += sum(pout_periods(n))
        periods.append((begin, load, n, code(begin), pointer))
        pointer = (pointer + n % 4) % 4
        n = code(load)
    fb = [period for period in periods[1:] if period[1] + FB_LAG_CYCLES < stop]
    return fb, steps, stop


def held_positions(periods):
    held = {}
    for before, period in zip(periods, periods[1:]):
        if before[3] == period[3] and period[3] % 4:
            held.setdefault(period[3], set()).add(period[4])
    return held


def check_deck(deck):
    periods, steps, stop = counts_of(deck)
    assert [count for _, _, count, _, _ in periods] == [expected for _, _, _, expected, _ in periods]
    assert {n for n, _ in steps} <= {expected for _, _, _, expected, _ in periods}
    assert any(len(starts) == 4 for starts in held_positions(periods).values())
    for n, time in steps[1:]:
        begin, end = next((begin, end) for begin, end, _, _, _ in periods if begin <= time < end)
        # clear of the load edge before it and of the load window after it
        assert time - begin >= 5
        assert end - time >= 9
    assert stop - periods[-1][1] >= 1.5


def test_div_bench_schedule():
    periods, steps, _ = counts_of(ROOT / "bench/div.sp")
    assert [count for _, _, count, _, _ in periods] == [16, 17, 18] + [19] * 5 + list(range(20, 29))
    assert held_positions(periods) == {19: {0, 1, 2, 3}}
    check_deck(ROOT / "bench/div.sp")


def test_short_hold_fault_is_caught(tmp_path):
    shutil.copytree(ROOT / "bench", tmp_path / "bench")
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests/faults/div_short_hold.patch")],
                   cwd=tmp_path, check=True)
    periods, _, _ = counts_of(tmp_path / "bench/div.sp")
    assert [count for _, _, count, _, _ in periods].count(19) == 4
    assert held_positions(periods) == {19: {0, 1, 2}}
    with pytest.raises(AssertionError):
        check_deck(tmp_path / "bench/div.sp")
