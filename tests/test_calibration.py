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


def test_pump_code_is_the_first_nearest():
    assert calibration.pump_code(579 / 17) == 9
    assert calibration.pump_code(50) == 4
    assert calibration.pump_code(400) == 0
    assert calibration.pump_code(10) == 15
    # 24 x 23 = 552 and 25 x 23 = 575 against 579: code 15 is nearest
    assert calibration.pump_code(25) == 15


def test_search_and_gain_at_n_21():
    result = calibration.replay(linear_curve(), 21, VDD)
    search = [entry for entry in result["counts"] if entry[0] == "SEARCH"]
    gain = [entry for entry in result["counts"] if entry[0] == "GAIN"]
    assert [entry[1] for entry in search] == [4, 2, 3, 2, 4]
    assert [entry[4] for entry in search] == [259, 174, 212, 174, 259]
    assert [entry[2] for entry in gain] == [3, 2]
    assert [entry[4] for entry in gain] == [1037, 990]
    assert result["band"] == 4
    assert result["preset"] == 3
    assert result["delta_count"] == 47
    assert result["pump_code"] == 4
    assert not result["failed"]
    # band 4 is measured last, so no settling wait before GAIN
    assert result["cycles"] == 250 + 64 + 275 + 4 * 338 + 1 + 1043 + 1106 + 81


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
    assert data["target"] == 579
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
    differences = []
    for n, controller in reached.items():
        model = calibration.replay(curve, int(n), curve.vdd)
        for key in ("band", "preset", "pump_code", "cycles"):
            if model[key] != controller[key]:
                differences.append(f"N = {n}: {key} {controller[key]} in the controller, {model[key]} in the replay")
        windows = [tuple(entry[:5]) for entry in controller["counts"]]
        if windows != [tuple(entry) for entry in model["counts"]]:
            differences.append(f"N = {n}: windows {windows} in the controller, {model['counts']} in the replay")
    assert not differences, "\n".join(differences)
