# ======================================================================
# test_drift.py : room after calibration on known cases
# ======================================================================

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from measure import drift
from measure.drift import DriftError
from patched import failing_tests, patched_module
from model.oscillator import Curve

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VDD = 0.7


def run_text():
    return (CASES / "drift_run.txt").read_text()


def patched(tmp_path, fault):
    """measure/drift.py with a deliberate bug from tests/faults, in a copy."""
    return patched_module(tmp_path, "measure", "drift", fault)


# ----------------------------------------------------------------------
# Checks, each also run on the copy that breaks it
# ----------------------------------------------------------------------

def check_room_nearer_end(module):
    # window 3.0 to 4.1 GHz: 4.0 GHz is 0.1 GHz from the top and 3.1 GHz
    # 0.1 GHz from the bottom
    assert module.room(4.0e9, 3.0e9, 4.1e9) == pytest.approx(2.5)
    assert module.room(3.1e9, 3.0e9, 4.1e9) == pytest.approx(100 * 0.1 / 3.1)


def check_room_outside(module):
    # above the top and below the bottom
    assert module.room(4.25e9, 3.0e9, 4.1e9) == pytest.approx(-100 * 0.15 / 4.25)
    assert module.room(2.9e9, 3.0e9, 4.1e9) == pytest.approx(-100 * 0.1 / 2.9)


def check_wrong_temperature(module):
    text = run_text().replace("TEMP = 125.000000", "TEMP = 25.000000", 1)
    with pytest.raises(module.DriftError, match="ran at 25 C, not 125 C"):
        module.read_run(text, 125, VDD)


def check_missing_temperature(module):
    lines = run_text().splitlines()
    lines.remove(next(line for line in lines if line.startswith("Doing analysis")))
    with pytest.raises(module.DriftError, match="no temperature reported for band 0, vctrl 0.15"):
        module.read_run("\n".join(lines), 125, VDD)


def check_wrong_band(module):
    text = run_text().replace("readback band0=0.7 band1=0", "readback band0=0 band1=0.7", 1)
    with pytest.raises(module.DriftError, match="band 1 was asked and band 2 ran"):
        module.read_run(text, 125, VDD)


CHECKS = [
    (check_room_nearer_end,     "drift_room_far_end"),
    (check_room_outside,        "drift_room_outside"),
    (check_wrong_temperature,   "drift_temperature_unchecked"),
    (check_missing_temperature, "drift_temperature_missing"),
    (check_wrong_band,          "drift_band_unchecked"),
]


# ----------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------

def test_other_ends_of_the_range():
    assert drift.other_ends(-40) == [125]
    assert drift.other_ends(125) == [-40]
    assert drift.other_ends(25) == [-40, 125]
    for temp in (150, -55):
        with pytest.raises(DriftError, match="outside the rated -40 to 125 C"):
            drift.other_ends(temp)


def test_side_follows_the_temperature():
    assert drift.side(-40, 125) == "hot"
    assert drift.side(125, -40) == "cold"
    assert drift.side(25, -40) == "cold"
    with pytest.raises(DriftError):
        drift.side(25, 25)


def test_room_at_the_window_ends():
    assert drift.room(4.1e9, 3.0e9, 4.1e9) == pytest.approx(0.0)
    assert drift.room(3.0e9, 3.0e9, 4.1e9) == pytest.approx(0.0)


def test_band_code_refuses_a_half_level():
    assert drift.band_code([0.7, 0.0, 0.7], VDD) == 5
    with pytest.raises(DriftError, match="bit 1"):
        drift.band_code([0.0, 0.35, 0.0], VDD)


# ----------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------

def test_run_reads_every_point():
    points = drift.read_run(run_text(), 125, VDD)
    assert [(point["band"], point["vctrl"], point["f_hz"]) for point in points] == [
        (0, 0.15, 3.0e9), (1, 0.15, 3.6e9), (0, 0.55, 4.1e9), (1, 0.55, 4.9e9)]
    assert {point["temp"] for point in points} == {125.0}


def test_run_without_read_back_fails():
    text = run_text().replace("readback band0=0 band1=0 band2=0 vctrl=0.55\n", "")
    with pytest.raises(DriftError, match="no read-back after band 0, vctrl 0.55"):
        drift.read_run(text, 125, VDD)


def test_run_at_another_vctrl_fails():
    text = run_text().replace("vctrl=0.55", "vctrl=0.45", 1)
    with pytest.raises(DriftError, match="vctrl"):
        drift.read_run(text, 125, VDD)


def test_missing_window_end_fails():
    points = drift.read_run(run_text(), 125, VDD)
    with pytest.raises(DriftError, match="band 1 lacks a window end"):
        drift.window_ends(points[:-1], [0, 1], VDD)
    with pytest.raises(DriftError, match="not asked"):
        drift.window_ends(points, [0], VDD)


# ----------------------------------------------------------------------
# Table on the known case
# ----------------------------------------------------------------------
# Band 0 reaches 3.0 to 4.1 GHz and band 1 3.6 to 4.9 GHz at 125 C.
# A die calibrated at -40 C (ff) warms: N = 16 keeps 2.5 %, N = 17 lies
# 0.15 GHz above band 0's top and N = 18 keeps 0.4 GHz in band 1.

def run_table(tmp_path, process, temp, run_temp):
    out = tmp_path / "range_table.json"
    code = drift.main(["table", "--replay", str(CASES / "drift_replay.json"), "--process", process,
                       "--temp", str(temp), "--vdd", str(VDD),
                       f"--run={run_temp}={CASES / 'drift_run.txt'}", "--out", str(out)])
    return code, out


def test_table_known_answer(tmp_path, capsys):
    code, out = run_table(tmp_path, "ff", -40, 125)
    assert code == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[-1] == f"drift_margin_pct = {-100 * 0.15 / 4.25:.3f}"
    assert all(line.startswith("# ") for line in printed[:-1])
    assert "# case ff N = 17 taken to 125 C: band 0 spans 3.000 to 4.100 GHz against 4.250 GHz, " \
           "above the band's top, room -3.53 %" in printed
    table = json.loads(out.read_text())
    rooms = {row["n"]: [entry["room_pct"] for entry in row["temps"]] for row in table["rows"]}
    assert rooms[16] == [pytest.approx(2.5)]
    assert rooms[17] == [pytest.approx(-100 * 0.15 / 4.25)]
    assert rooms[18] == [pytest.approx(100 * 0.4 / 4.5)]
    assert table["drift_margin_pct"] == pytest.approx(-100 * 0.15 / 4.25)


def test_table_cold_side(tmp_path, capsys):
    # the same spans read as a cooled ss die: room to the nearer ends, as
    # for the warmed die
    text = run_text().replace("TEMP = 125", "TEMP = -40")
    log = tmp_path / "cold.log"
    log.write_text(text)
    out = tmp_path / "range_table.json"
    assert drift.main(["table", "--replay", str(CASES / "drift_replay.json"), "--process", "ss",
                       "--temp", "125", "--vdd", str(VDD), f"--run=-40={log}", "--out", str(out)]) == 0
    rooms = {row["n"]: row["temps"][0]["room_pct"] for row in json.loads(out.read_text())["rows"]}
    assert rooms[16] == pytest.approx(2.5)
    assert rooms[18] == pytest.approx(100 * 0.4 / 4.5)
    assert capsys.readouterr().out.splitlines()[-1] == f"drift_margin_pct = {-100 * 0.15 / 4.25:.3f}"


def test_table_refuses_a_missing_temperature(tmp_path, capsys):
    code, _ = run_table(tmp_path, "tt", 25, 125)
    assert code == 1
    assert "expected [-40.0, 125.0]" in capsys.readouterr().err


def test_table_refuses_a_run_at_the_wrong_temperature(tmp_path, capsys):
    code, _ = run_table(tmp_path, "ss", 125, -40)
    assert code == 1
    assert "ran at 125 C, not -40 C" in capsys.readouterr().err


# ----------------------------------------------------------------------
# The bench's temperature decks
# ----------------------------------------------------------------------

def bench_procs():
    text = (ROOT / "scripts" / "loop_common.tcl").read_text()
    procs = []
    for name in ("temperature_header",):
        match = re.search(rf"^proc {name} .*?^}}$", text, re.M | re.S)
        assert match, f"scripts/loop_common.tcl has no proc {name}"
        procs.append(match.group(0))
    return "\n".join(procs)


def tcl(lines):
    script = (f"source {ROOT / 'scripts' / 'deck.tcl'}\nsource {ROOT / 'scripts' / 'osc_sweep.tcl'}\n"
              f"{bench_procs()}\n{lines}\n")
    return subprocess.run(["tclsh", "/dev/stdin"], input=script, capture_output=True, text=True)


def test_every_point_reads_its_codes_back():
    run = tcl("puts [osc_sweep::control 0.7 {3 0.1500 5 0.1500 3 0.5500 5 0.5500} 1]")
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    points = [index for index, line in enumerate(lines) if line.startswith('echo "point ')]
    assert len(points) == 4
    for index in points:
        assert lines[index + 1].startswith('echo "readback band0=$read_band0 ')
    for signal in ("band0", "band1", "band2", "vctrl"):
        assert sum(line.startswith(f"meas tran read_{signal} avg v({signal})") for line in lines) == 4


def test_temperature_header_replaces_its_one_temp(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1 method=trap\n.temp 25\n.param vdd=0.7\n")
    run = tcl(f"puts [temperature_header {{header {header}}} {tmp_path} at_125c 125]")
    assert run.returncode == 0, run.stderr
    text = Path(run.stdout.strip()).read_text()
    assert re.findall(r"^\.temp.*$", text, re.M) == [".temp 125"]
    header.write_text("* tt\n.temp 25\n.temp 27\n")
    run = tcl(f"puts [temperature_header {{header {header}}} {tmp_path} at_125c 125]")
    assert run.returncode != 0 and "no single .temp line" in run.stderr


# ----------------------------------------------------------------------
# Points about every drifted lock point
# ----------------------------------------------------------------------

def side_case(other_high=4.9e9):
    """Band 1 spans 3.9 to 5.0 GHz at -40 C, where it was calibrated, and
    3.6 GHz to other_high at 125 C; its own curve bends, with 4.6 GHz at
    0.35 V.  N = 18 and 20 aim at 4.5 and 4.6 GHz."""
    table = {"window_v": [0.15, 0.55], "rows": [
        {"n": n, "band": 1, "target_hz": target, "own": {"temp": -40.0, "low_hz": 3.9e9, "high_hz": 5.0e9},
         "temps": [{"temp": 125.0, "low_hz": 3.6e9, "high_hz": other_high, "room_pct": 1.0}]}
        for n, target in ((18, 4.5e9), (20, 4.6e9))]}
    curve = Curve([{"band": 1, "vctrl": v, "f_hz": f} for v, f in
                   ((0.2, 4.1e9), (0.25, 4.3e9), (0.35, 4.6e9), (0.45, 4.8e9), (0.5, 4.9e9))], VDD, "ff")
    return table, curve


def write_side_case(tmp_path, other_high=4.9e9):
    table, curve = side_case(other_high)
    path = tmp_path / "table.json"
    path.write_text(json.dumps(table))
    curve_path = tmp_path / "curve.json"
    curve.write(curve_path)
    return path, curve_path


def test_sides_lie_about_the_mapped_guess(tmp_path, capsys):
    # own 3.9 to 5.0 GHz mapped onto 3.6 to 4.9 GHz: 4.6 GHz at 125 C is
    # 1.0 / 1.3 of the way up, 3.9 + 1.1 x 1.0 / 1.3 = 4.746 GHz on the
    # own curve, which lies between 0.35 V (4.6) and 0.45 V (4.8) at
    # 0.35 + 0.1 x 0.146 / 0.2 = 0.4231 V; 4.5 GHz maps to 4.6615 GHz,
    # 0.3808 V
    table, curve = write_side_case(tmp_path)
    assert drift.main(["sides", "--table", str(table), "--curve", str(curve)]) == 0
    lines = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert [line[:3] for line in lines] == [["18", "1", "125"], ["20", "1", "125"]]
    for line, target in zip(lines, (4.5e9, 4.6e9)):
        guess = 0.35 + 0.1 * (3.9e9 + 1.1e9 * (target - 3.6e9) / 1.3e9 - 4.6e9) / 0.2e9
        assert [float(point) for point in line[3:]] == [round(guess - 0.01, 4), round(guess + 0.01, 4)]


def test_an_n_outside_the_window_gets_no_points():
    # with the top at 4.55 GHz, N = 20 (4.6 GHz) lies above it and gets
    # none, while N = 18 (4.5 GHz) still gets two, held inside the window
    table, curve = side_case(other_high=4.55e9)
    sides = drift.side_points(table, curve)
    assert sides == {125.0: [(18, 1, sides[125.0][0][2]), (20, 1, [])]}
    assert len(sides[125.0][0][2]) == 2
    assert all(0.155 <= point <= 0.545 for point in sides[125.0][0][2])


def test_sides_need_the_own_window_ends():
    table, curve = side_case()
    del table["rows"][1]["own"]
    with pytest.raises(DriftError, match="N = 20: no window ends"):
        drift.side_points(table, curve)


def test_curve_takes_every_band(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(run_text())
    out = tmp_path / "curve.json"
    assert drift.main(["curve", "--temp", "125", "--vdd", str(VDD), "--process", "ff",
                       "--log", str(log), "--out", str(out)]) == 0
    curve = Curve.read(out)
    assert curve.bands() == [0, 1]
    assert curve.frequency(1, 0.55) == pytest.approx(4.9e9)


# ----------------------------------------------------------------------
# Pump points
# ----------------------------------------------------------------------

def pump_text():
    return (CASES / "drift_pump.txt").read_text()


def check_pump_temperature(module):
    text = pump_text().replace("TEMP = -40.000000", "TEMP = 25.000000", 1)
    with pytest.raises(module.DriftError, match="N = 28 ran at 25 C, not -40 C"):
        module.read_pump(text, -40, VDD)


def check_pump_dead(module):
    text = pump_text().replace("i_up=5.96514E-05", "i_up=3.1E-09", 1)
    with pytest.raises(module.DriftError, match="the pump does not start at -40 C: i_up = 3.1e-09 A"):
        module.read_pump(text, -40, VDD)


def check_pump_code(module):
    text = pump_text().replace("icp0=0.7 icp1=0.7", "icp0=0 icp1=0.7", 1)
    with pytest.raises(module.DriftError, match="pump code 3 was asked and code 2 ran at N = 28"):
        module.read_pump(text, -40, VDD)


CHECKS += [
    (check_pump_temperature, "drift_pump_temperature_unchecked"),
    (check_pump_dead,        "drift_pump_dead"),
    (check_pump_code,        "drift_pump_code_unchecked"),
]


def test_pump_points_known_answer():
    points = drift.read_pump(pump_text(), -40, VDD)
    assert list(points) == [16, 28]
    assert points[28] == {"code": 3, "vctrl": 0.3134, "i_up_a": 5.96514e-05, "i_dn_a": 5.902e-05}
    assert points[16]["code"] == 0 and points[16]["i_dn_a"] == pytest.approx(4.3251e-05)


def test_pump_point_with_one_temperature_line_fails():
    lines = pump_text().splitlines()
    lines.remove(next(line for line in lines if line.startswith("Doing analysis")))
    with pytest.raises(DriftError, match="N = 28 reported 1 temperatures"):
        drift.read_pump("\n".join(lines), -40, VDD)


def test_pump_point_at_another_vctrl_fails():
    text = pump_text().replace("read_vctrl=0.3134", "read_vctrl=0.3034", 1)
    with pytest.raises(DriftError, match="vctrl 0.3134 V was asked and 0.3034 V ran at N = 28"):
        drift.read_pump(text, -40, VDD)


def test_garbled_or_missing_pump_points_fail(tmp_path):
    with pytest.raises(DriftError, match="cannot read"):
        drift.read_pump(pump_text().replace(" i_dn=5.902E-05", "", 1), -40, VDD)
    with pytest.raises(DriftError, match="garbled"):
        drift.read_pump(pump_text().replace("i_dn=5.902E-05", "i_dn=five", 1), -40, VDD)
    with pytest.raises(DriftError, match="no pump point"):
        drift.read_pump("Circuit: * pump\n", -40, VDD)
    log = tmp_path / "pump.log"
    log.write_text(pump_text())
    out = tmp_path / "pump.json"
    assert drift.main(["pump", "--log", str(log), "--temp", "-40", "--vdd", str(VDD),
                       "--n", "16", "--n", "28", "--n", "20", "--out", str(out)]) == 1
    assert drift.main(["pump", "--log", str(log), "--temp", "-40", "--vdd", str(VDD),
                       "--n", "16", "--n", "28", "--out", str(out)]) == 0
    assert json.loads(out.read_text())["points"]["28"]["i_up_a"] == pytest.approx(5.96514e-05)


# ----------------------------------------------------------------------
# Every check, also run on the copy that breaks it
# ----------------------------------------------------------------------

@pytest.mark.parametrize("check", [check for check, _ in CHECKS], ids=lambda check: check.__name__)
def test_check_holds(check):
    check(drift)


@pytest.mark.parametrize("check, fault", CHECKS, ids=[fault for _, fault in CHECKS])
def test_check_fails_on_its_fault(tmp_path, check, fault):
    module = patched(tmp_path, fault)
    with pytest.raises((AssertionError, pytest.fail.Exception)):
        check(module)


# ----------------------------------------------------------------------
# Corners the benches do not serve
# ----------------------------------------------------------------------

def bench_run(tmp_path, script, corner, temp):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(f"* {corner}\n.temp {temp}\n")
    netlist.write_text("* cells\n")
    environment = {"SIGNOFF_CORNER": corner, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": str(temp),
                   "SIGNOFF_RES_SCALE": "1.0", "SIGNOFF_CAP_SCALE": "1.0", "SIGNOFF_WIRE_SCALE": "1.0",
                   "SIGNOFF_PROCESS": "tt"}
    return subprocess.run(["tclsh", str(ROOT / "scripts" / script)], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, **environment}, timeout=60)


def test_drift_settle_refuses_tt_in_one_line(tmp_path):
    run = bench_run(tmp_path, "drift_settle.tcl", "tt", 25)
    assert run.returncode != 0
    assert run.stdout == "" and run.stderr.splitlines() == ["drift_settle runs at ff and ss only, not at tt"]


def test_range_bench_refuses_a_corner_outside_the_range_in_one_line(tmp_path):
    run = bench_run(tmp_path, "range_bench.tcl", "hot", 150)
    assert run.returncode != 0
    assert run.stderr.splitlines() == ["corner hot runs at 150 C, outside the rated -40 to 125 C, so no drifted"
                                       " loop is judged there"]
    assert not (tmp_path / "hold_steps").exists()


REFUSALS = [("drift_settle_any_corner", "test_drift_settle_refuses_tt_in_one_line"),
            ("drift_ends_any_temperature", "test_range_bench_refuses_a_corner_outside_the_range_in_one_line")]


@pytest.mark.parametrize("fault, name", REFUSALS, ids=[fault for fault, _ in REFUSALS])
def test_refusal_fails_on_its_fault(tmp_path, fault, name):
    folders = ("measure", "model", "scripts", "bench", "spice")
    assert failing_tests(tmp_path / "clean", "test_drift.py", [name], folders) == set()
    assert failing_tests(tmp_path / "broken", "test_drift.py", [name], folders, fault) == {name}
