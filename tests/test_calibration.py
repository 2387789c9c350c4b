# ======================================================================
# test_calibration.py : calibration replay on known curves
# ======================================================================

import json
import os
from pathlib import Path

import pytest

from model import FitError, calibration
from model.oscillator import Curve

VDD = 0.7
CASES = Path(__file__).parent / "cases"

# Bench record of the codes that the controller reached, which the logic
# bench refreshes through LOGIC_REACHED on every run.
REACHED = Path(os.environ.get("LOGIC_REACHED", CASES / "logic_reached.json"))


def linear_curve(start=2.4e9, ratio=1.22, slope=0.9, taps=range(4, 12)):
    points = []
    for band in range(8):
        for tap in taps:
            vctrl = VDD * tap / 14
            points.append({"band": band, "vctrl": vctrl,
                           "f_hz": start * ratio ** band * (1 + slope * (vctrl - VDD / 2))})
    return Curve(points, VDD, "tt")


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_counts_are_rounded_down_and_held_at_the_top():
    curve = linear_curve()
    exact = 256 * curve.frequency(4, 0.35) / (21 * 250e6)
    assert calibration.count(curve, 4, 0.35, 21, 256) == int(exact)
    assert calibration.count(linear_curve(start=5e9), 7, 0.55, 16, 1024) == 4095


def chord(delta):
    """The local step argument that a straight curve gives: 2 x delta x delta."""
    return 2 * delta * delta


def test_pump_code_is_the_nearest():
    # (code + 25/3) x delta against a target of 551
    assert calibration.pump_code(34, chord(34), 551) == 8      # 16.33 x 34 = 555.3
    assert calibration.pump_code(50, chord(50), 551) == 3      # 11.33 x 50 = 566.7
    assert calibration.pump_code(400, chord(400), 551) == 0
    assert calibration.pump_code(10, chord(10), 551) == 15
    assert calibration.pump_code(25, chord(25), 551) == 14     # 22.33 x 25 = 558.3


def test_pump_code_takes_the_first_of_equal_distances():
    # 6 x 551 x 20 = 66120 lies midway between 46 x 1392 = 64032 and
    # 49 x 1392 = 68208, codes 7 and 8: the first is kept
    assert calibration.pump_code(20, 1392, 551) == 7


def test_pump_code_follows_the_local_step_not_the_chord():
    # a chord of 50 counts a tap where the local step is 40 (local =
    # 2 x 50 x 40): 3 x 551 / 40 = 41.3 fins, so code 5, not the chord's 3
    assert calibration.pump_code(50, 2 * 50 * 40, 551) == 5
    assert calibration.pump_code(50, chord(50), 551) == 3


def bent_curve(n=21, centre=0.40, gain=6e9, bend=-30e9):
    """One band whose frequency is a parabola in vctrl about N x fref at
    centre, so the local gain at the lock point is gain exactly."""
    points = []
    for band in range(8):
        for tap in range(4, 12):
            vctrl = VDD * tap / 14
            offset = vctrl - centre
            f_hz = n * 250e6 * 1.22 ** (band - 4) + gain * offset + bend * offset ** 2 / 2
            points.append({"band": band, "vctrl": vctrl, "f_hz": f_hz})
    return Curve(points, VDD, "tt")


def test_third_tap_reads_the_local_gain_where_the_chord_does_not():
    # The lock point at 0.40 V lies 10 mV below tap 8 (0.40 V is tap 8
    # exactly, so move it): at 0.39 V the chord of taps 7 and 8 is
    # steeper than the local gain by the bend.
    curve = bent_curve(centre=0.39)
    result = calibration.replay(curve, 21, VDD)
    gain = [entry for entry in result["counts"] if entry[0] == "GAIN"]
    assert len(gain) == 3
    window = 1024 / (21 * 250e6)
    local_step = 6e9 * VDD / 14 * window
    exact = min(range(16), key=lambda code: abs((code + 25 / 3) * local_step - calibration.GAIN_TARGET))
    assert abs(result["pump_code"] - exact) <= 1
    chord_code = calibration.pump_code(result["delta_count"], chord(result["delta_count"]))
    assert result["pump_code"] != chord_code


def test_search_and_gain_at_n_21():
    result = calibration.replay(linear_curve(), 21, VDD)
    search = [entry for entry in result["counts"] if entry[0] == "SEARCH"]
    gain = [entry for entry in result["counts"] if entry[0] == "GAIN"]
    # the search aims at 269 (256 x 1.05): 259 is below it, so the walk
    # goes up to band 6 and down to band 5, and of the neighbours band 4
    # misses 269 by 10 against band 5's 47 and band 6's 116
    assert calibration.SEARCH_TARGET == 269
    assert [entry[1] for entry in search] == [4, 6, 5, 4, 6]
    assert [entry[4] for entry in search] == [259, 385, 316, 259, 385]
    # taps 3 and 2 bracket 1024 at once and the lock point lies 0.28 taps
    # below tap 3, so tap 3 is the middle and tap 4, behind the pair, the
    # third
    assert [entry[2] for entry in gain] == [3, 2, 4]
    assert [entry[4] for entry in gain] == [1037, 990, 1083]
    assert result["band"] == 4
    assert result["preset"] == 3
    assert result["delta_count"] == 47
    # (code + 25/3) x 47 nearest the target of 643: code 5 gives 626.7
    # and code 6 gives 673.7
    assert calibration.GAIN_TARGET == 643
    assert result["pump_code"] == 5
    assert not result["failed"]
    # band 6 is measured last, so the return to band 4 waits its 64
    # settling cycles before GAIN; the third tap's window and the slope's
    # cycle follow the pair's
    assert result["cycles"] == 250 + 64 + 275 + 4 * 338 + 64 + 1 + 1043 + 1106 + 1106 + 62 + 81


def test_lock_point_and_gain_come_from_the_curve():
    curve = linear_curve()
    result = calibration.replay(curve, 28, VDD)
    assert curve.frequency(result["band"], result["vlock"]) == pytest.approx(7.0e9, rel=1e-9)
    assert result["gain_hz_v"] == pytest.approx(curve.gain(result["band"], result["vlock"]))


def test_reached_presets_replace_the_taps():
    curve = linear_curve()
    nominal = calibration.replay(curve, 27, VDD)
    shifted = calibration.replay(curve, 27, VDD, reached={code: VDD * (code + 4) / 14 + 0.008 for code in range(8)})
    assert shifted["counts"][0][4] > nominal["counts"][0][4]


# ----------------------------------------------------------------------
# Unreachable targets
# ----------------------------------------------------------------------

def test_a_target_above_every_band_fails():
    result = calibration.replay(linear_curve(start=1.0e9), 28, VDD)
    assert result["failed"]
    assert result["band"] == 7


def test_a_target_below_every_band_fails():
    result = calibration.replay(linear_curve(start=5.0e9), 16, VDD)
    assert result["failed"]
    assert result["band"] == 0


def test_a_target_past_the_last_tap_fails_in_gain():
    # band 7 is within its pull of 7 GHz at mid window but tops out below
    curve = linear_curve(start=6.2e9 / 1.22 ** 7, slope=0.5)
    result = calibration.replay(curve, 28, VDD)
    assert result["failed"]
    assert result["band"] == 7
    assert result["preset"] == 7


# ----------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------

def test_missing_curve_file_fails(tmp_path):
    code = calibration.main(["--curve", str(tmp_path / "none.json"), "--n", "16", "28",
                             "--out", str(tmp_path / "replay.json")])
    assert code != 0
    assert not (tmp_path / "replay.json").exists()


@pytest.mark.parametrize("text", ["{", '{"vdd": 0.7}', '{"vdd": 0.7, "points": [{"band": 1}]}'])
def test_garbled_curve_file_fails(tmp_path, text):
    (tmp_path / "curve.json").write_text(text)
    code = calibration.main(["--curve", str(tmp_path / "curve.json"), "--n", "16", "28",
                             "--out", str(tmp_path / "replay.json")])
    assert code != 0


@pytest.mark.parametrize("text", ["[", '{"vdd": 0.7}', '{"reached": {"3": "high"}}', '{"reached": {"9": 0.3}}'])
def test_garbled_hold_file_fails(tmp_path, text):
    (tmp_path / "hold.json").write_text(text)
    with pytest.raises(FitError):
        calibration.read_hold(tmp_path / "hold.json")


def test_a_tap_without_curve_points_fails():
    curve = linear_curve(taps=[7])
    with pytest.raises(FitError):
        calibration.replay(curve, 28, VDD)


def test_command_line_writes_every_n(tmp_path):
    linear_curve().write(tmp_path / "curve.json")
    (tmp_path / "hold.json").write_text(json.dumps({"vdd": VDD, "reached": {"3": 0.3495}}))
    code = calibration.main(["--curve", str(tmp_path / "curve.json"), "--hold", str(tmp_path / "hold.json"),
                             "--n", "16", "28", "--out", str(tmp_path / "replay.json")])
    assert code == 0
    data = json.loads((tmp_path / "replay.json").read_text())
    assert sorted(map(int, data["n"])) == list(range(16, 29))
    assert data["target"] == calibration.GAIN_TARGET
    assert data["n"]["21"]["vpreset"] == pytest.approx(0.3495)
    for entry in data["n"].values():
        assert set(entry) >= {"band", "preset", "pump_code", "vlock", "gain_hz_v", "delta_count",
                              "failed", "vpreset", "cycles"}


# ----------------------------------------------------------------------
# Agreement with the logic bench
# ----------------------------------------------------------------------

def test_replay_matches_the_controller():
    record = json.loads(REACHED.read_text())
    curve = Curve(record["curve"]["points"], record["curve"]["vdd"])
    reached = record["reached"]
    assert sorted(map(int, reached)) == list(range(16, 29))
    taps = {int(code): float(volts) for code, volts in record["taps"].items()}
    assert sorted(taps) == list(range(8)), "the record holds no reached tap of every preset"
    differences = []
    for n, controller in reached.items():
        model = calibration.replay(curve, int(n), curve.vdd, reached=taps)
        for key in ("band", "preset", "pump_code", "cycles"):
            if model[key] != controller[key]:
                differences.append(f"N = {n}: {key} {controller[key]} in the controller, {model[key]} in the replay")
        windows = [tuple(entry[:5]) for entry in controller["counts"]]
        if windows != [tuple(entry) for entry in model["counts"]]:
            differences.append(f"N = {n}: windows {windows} in the controller, {model['counts']} in the replay")
    assert not differences, "\n".join(differences)


# ----------------------------------------------------------------------
# One gain target for the controller and the replay
# ----------------------------------------------------------------------

# The GAIN step's target and the band search's, each read from its RTL
RTL_CONSTANTS = [
    (calibration.rtl_gain_target, calibration.RTL, "GAIN_TARGET = 17'd", "GAIN_AIM = 17'd", 17,
     calibration.GAIN_TARGET, "GAIN_TARGET"),
    (calibration.rtl_search_target, calibration.SEARCH_RTL, "TARGET    = 12'd", "AIM    = 12'd", 12,
     calibration.SEARCH_TARGET, "TARGET"),
]


@pytest.mark.parametrize("read, rtl, prefix, renamed, width, value, name", RTL_CONSTANTS,
                         ids=["gain_target", "search_target"])
def test_replay_reads_the_controllers_constants(tmp_path, read, rtl, prefix, renamed, width, value, name):
    text = rtl.read_text()
    assert read() == value
    changed = tmp_path / rtl.name
    changed.write_text(text.replace(f"{width}'d{value};", f"{width}'d200;"))
    assert read(changed) == 200
    changed.write_text(text.replace(prefix, renamed))
    with pytest.raises(FitError, match=name):
        read(changed)
    with pytest.raises(FitError, match="cannot read"):
        read(tmp_path / "missing.sv")


# ----------------------------------------------------------------------
# One way of building the replay's inputs for every bench
# ----------------------------------------------------------------------

import re
import shutil
import subprocess

ROOT = Path(__file__).resolve().parent.parent
FAULTS = Path(__file__).parent / "faults"

# Benches that replay the controller, and the steps that only the one
# calibration (calibrated_curve in scripts/loop_common.tcl) may call
REPLAYING = ("loop_bench.tcl", "pll_bench.tcl", "range_bench.tcl", "loop_full.tcl", "logic_bench.tcl", "sweep.tcl")
BUILDERS = re.compile(r"\[\s*(oscillator_curve|replay|lock_points)\b|\bmodel\.calibration\b")
HOLD = re.compile(r"\[\s*pump_fit::hold_steps\b")


def code_lines(path):
    return [line.split("#")[0] if line.lstrip().startswith("#") else line
            for line in path.read_text().splitlines()]


def calibration_faults(scripts):
    """Each bench script that builds a replay input itself, or that
    replays the controller without the one calibration."""
    faults = []
    for path in sorted(Path(scripts).glob("*.tcl")):
        if path.name == "loop_common.tcl":
            continue
        text = "\n".join(code_lines(path))
        for match in BUILDERS.finditer(text):
            faults.append(f"{path.name}: calls {match.group(0).lstrip('[').strip()} itself")
        if path.name in REPLAYING:
            if not re.search(r"\[\s*calibrated_curve \$corner \$dir\s*\]", text):
                faults.append(f"{path.name}: does not take calibrated_curve")
            if HOLD.search(text):
                faults.append(f"{path.name}: runs the hold steps itself")
    return faults


def test_every_bench_takes_the_one_calibration():
    for name in REPLAYING:
        assert (ROOT / "scripts" / name).exists(), name
    assert calibration_faults(ROOT / "scripts") == []


def test_a_bench_with_a_replay_of_its_own_is_caught(tmp_path):
    shutil.copytree(ROOT / "scripts", tmp_path / "scripts")
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULTS / "own_replay.patch")], cwd=tmp_path, check=True)
    assert calibration_faults(tmp_path / "scripts") == ["pll_bench.tcl: calls replay itself"]

