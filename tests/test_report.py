# ======================================================================
# test_report.py : pll bench figures from fit files
# ======================================================================

import json
import math
import shutil
from pathlib import Path

import pytest

from model import report
from model.loop import Loop

CASES = Path(__file__).parent / "cases"
FITS = ("replay", "pump", "ring_noise", "osc_curve")
R, C1, C2 = 2.0e3, 88e-12, 2.9e-12
NAMES = ["bw_mhz", "bw_mhz", "pm_deg", "bw_all_mhz", "bw_all_mhz", "jitter_ps", "lock_time_us"]


def fits(folder, replay=None):
    for name in FITS:
        shutil.copy(CASES / f"model_{name}.json", folder / f"{name}.json")
    if replay is not None:
        (folder / "replay.json").write_text(json.dumps(replay))
    return folder


def replay_data():
    return json.loads((CASES / "model_replay.json").read_text())


def run(capsys, folder, *extra, r=R, c1=C1, c2=C2):
    status = report.main(["--fits", str(folder), "--r", str(r), "--c1", str(c1), "--c2", str(c2),
                          "--temp", "25", *extra])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(output):
    pairs = []
    for line in output.splitlines():
        if line.startswith("# "):
            continue
        name, value = line.split(" = ")
        pairs.append((name, float(value)))
    return pairs


def calibrated(n, entry, r=R, c1=C1, c2=C2):
    # the pump case ran at code 4; the DAC is 25 fins and 3 fins a code
    icp = (6.0e-5 + 6.1e-5) / 2 * (3 * entry["pump_code"] + 25) / (3 * 4 + 25)
    return Loop(icp, entry["gain_hz_v"], n, r, c1, c2)


# ----------------------------------------------------------------------
# Figures on the nominal case
# ----------------------------------------------------------------------

def test_figures_and_their_order(tmp_path, capsys):
    status, output, error = run(capsys, fits(tmp_path))
    assert status == 0, error
    result = figures(output)
    assert [name for name, _ in result] == NAMES
    values = [value for _, value in result]

    entries = replay_data()["n"]
    top = calibrated(28, entries["28"])
    box = [Loop(top.icp, top.kvco, 28, R * x, C1 * y, C2 * y).unity_gain_frequency() / 1e6
           for x in report.BOX for y in report.BOX]
    assert values[0] == pytest.approx(min(box), abs=1e-4)
    assert values[1] == pytest.approx(max(box), abs=1e-4)
    assert values[0] < values[1]

    margins = [Loop(loop.icp, loop.kvco, loop.n, R * x, C1 * y, C2 * y).phase_margin()
               for loop in (calibrated(int(n), entry) for n, entry in entries.items())
               for x in report.BOX for y in report.BOX]
    assert values[2] == pytest.approx(min(margins), abs=1e-4)

    bandwidths = [calibrated(int(n), entry).unity_gain_frequency() / 1e6 for n, entry in entries.items()]
    assert values[3] == pytest.approx(min(bandwidths), abs=1e-4)
    assert values[4] == pytest.approx(max(bandwidths), abs=1e-4)

    assert 0.5 < values[5] < 4
    assert values[6] == pytest.approx((4200 + 788) / 250, abs=1e-4)
    assert "# jitter estimate" in output


def pump_data():
    return json.loads((CASES / "model_pump.json").read_text())


def test_log_gives_gain_against_target(tmp_path, capsys):
    status, output, _ = run(capsys, fits(tmp_path))
    assert status == 0
    target = report.loop_gain_target(replay_data()["target"], 250e6, 0.05, report.code_step(pump_data()))
    assert f"gain target {target:.4g} A Hz/V with a 50.00 mV tap step" in output
    row = next(line for line in output.splitlines() if line.startswith("#  28 "))
    gain = 60.5e-6 * 6.3e9 / 28
    assert f"{100 * (gain / target - 1):+.1f}" in row


@pytest.mark.parametrize("tap_step", [0.04, 0.06])
def test_the_target_follows_the_tap_step(tmp_path, capsys, tap_step):
    # the taps stand one reference current apart, so a wider tap step
    # gives a larger count step, and the count target stands for a gain
    # smaller in the ratio of the steps
    replay = replay_data()
    replay["tap_step_v"] = tap_step
    _, nominal, _ = run(capsys, fits(tmp_path))
    (tmp_path / "wider").mkdir()
    _, wider, _ = run(capsys, fits(tmp_path / "wider", replay))
    nominal_target = report.loop_gain_target(replay_data()["target"], 250e6, 0.05, report.code_step(pump_data()))
    target = nominal_target * 0.05 / tap_step
    assert f"gain target {target:.4g} A Hz/V with a {1e3 * tap_step:.2f} mV tap step" in wider
    assert f"gain target {nominal_target:.4g} A Hz/V with a 50.00 mV tap step" in nominal
    spread = [line for line in (nominal, wider) for line in line.splitlines() if line.startswith("#  28 ")]
    gain = 60.5e-6 * 6.3e9 / 28
    assert f"{100 * (gain / target - 1):+.1f}" in spread[1]


def test_the_target_follows_the_code_step(tmp_path, capsys):
    pump = pump_data()
    pump.update(i_up_a=1.1 * pump["i_up_a"], i_dn_a=1.1 * pump["i_dn_a"])
    folder = fits(tmp_path)
    (folder / "pump.json").write_text(json.dumps(pump))
    _, output, _ = run(capsys, folder)
    target = report.loop_gain_target(replay_data()["target"], 250e6, 0.05, report.code_step(pump_data())) * 1.1
    assert f"gain target {target:.4g} A Hz/V" in output


def test_points_name_the_worst_margin_and_lowest_bandwidth_n(tmp_path, capsys):
    replay = replay_data()
    replay["n"]["19"]["gain_hz_v"] = 3.0e9
    folder = fits(tmp_path, replay)
    status = report.main(["--fits", str(folder), "--r", str(R), "--c1", str(C1), "--c2", str(C2), "--points"])
    output = capsys.readouterr().out
    assert status == 0
    values = dict(line.split() for line in output.splitlines())
    # the lowest gain gives the lowest bandwidth, and with it the least margin
    assert values == {"worst_margin_n": "19", "lowest_bandwidth_n": "19"}


@pytest.mark.parametrize("fast", [16, 28])
def test_worst_is_found_whichever_end_it_sits(tmp_path, capsys, fast):
    # One N with twice the gain sets the highest bandwidth over N and the
    # lowest margin, placed at either end of the range
    replay = replay_data()
    replay["n"][str(fast)]["gain_hz_v"] = 12.6e9
    status, output, error = run(capsys, fits(tmp_path, replay))
    assert status == 0, error
    values = dict(zip(range(7), (value for _, value in figures(output))))
    expected = calibrated(fast, replay["n"][str(fast)]).unity_gain_frequency() / 1e6
    assert values[4] == pytest.approx(expected, abs=1e-4)
    assert f"at N = {fast}," in output


def test_exchanged_filter_capacitors_fail_the_margin(tmp_path, capsys):
    status, output, _ = run(capsys, fits(tmp_path), c1=C2, c2=C1)
    assert status == 0
    assert dict(figures(output))["pm_deg"] < 55
    status, output, _ = run(capsys, fits(tmp_path))
    assert dict(figures(output))["pm_deg"] > 55


def test_weak_pump_that_never_locks_prints_nan(tmp_path, capsys):
    replay = replay_data()
    replay["n"]["20"]["vpreset"] = 0.05
    for entry in replay["n"].values():
        entry["pump_code"] = 0
    pump = json.loads((CASES / "model_pump.json").read_text())
    pump.update(i_up_a=2e-6, i_dn_a=2e-6, code=15)
    folder = fits(tmp_path, replay)
    (folder / "pump.json").write_text(json.dumps(pump))
    status, output, _ = run(capsys, folder)
    assert status == 0
    assert math.isnan(dict(figures(output))["lock_time_us"])
    assert "N = 20: no lock within the detector's 8 windows" in output


# ----------------------------------------------------------------------
# Missing and garbled fit files
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", FITS)
def test_missing_file_fails(tmp_path, capsys, name):
    (fits(tmp_path) / f"{name}.json").unlink()
    status, output, error = run(capsys, tmp_path)
    assert status == 1 and output == ""
    assert f"{name}.json" in error


@pytest.mark.parametrize("name", FITS)
def test_garbled_file_fails(tmp_path, capsys, name):
    path = fits(tmp_path) / f"{name}.json"
    path.write_text(path.read_text()[:-20])
    status, _, error = run(capsys, tmp_path)
    assert status == 1
    assert f"{name}.json" in error


@pytest.mark.parametrize("change, message", [
    (lambda data: data["n"].pop("22"), "no calibration for N = 22"),
    (lambda data: data["n"]["17"].update(failed=True), "calibration failed"),
    (lambda data: data["n"]["18"].pop("gain_hz_v"), "no 'gain_hz_v'"),
    (lambda data: data["n"]["19"].update(vlock="0.33"), "not a number"),
    (lambda data: data["n"]["20"].update(pump_code=16), "outside"),
    (lambda data: data["n"]["21"].update(band=2.5), "not a whole number"),
    (lambda data: data.pop("target"), "no 'target'"),
])
def test_bad_replay_fails(tmp_path, capsys, change, message):
    replay = replay_data()
    change(replay)
    status, _, error = run(capsys, fits(tmp_path, replay))
    assert status == 1
    assert message in error


@pytest.mark.parametrize("key, value", [("i_up_a", -6e-5), ("on_time_s", None), ("noise_a2_hz", "x")])
def test_bad_pump_fails(tmp_path, capsys, key, value):
    folder = fits(tmp_path)
    pump = json.loads((folder / "pump.json").read_text())
    pump[key] = value
    (folder / "pump.json").write_text(json.dumps(pump))
    status, _, error = run(capsys, folder)
    assert status == 1
    assert "pump.json" in error and key in error


def test_band_missing_from_the_curve_fails(tmp_path, capsys):
    folder = fits(tmp_path)
    curve = json.loads((folder / "osc_curve.json").read_text())
    curve["points"] = [point for point in curve["points"] if point["band"] != 2]
    (folder / "osc_curve.json").write_text(json.dumps(curve))
    status, _, error = run(capsys, folder)
    assert status == 1
    assert "no band 2" in error


def test_bad_filter_value_fails(tmp_path, capsys):
    status, _, error = run(capsys, fits(tmp_path), r=0)
    assert status == 1
    assert "--r" in error


def test_box_is_about_the_nominal_passives(tmp_path, capsys):
    # A corner whose passives sit at 0.8 of nominal is one point of the
    # box, so it reads the same box as the nominal corner
    _, nominal, _ = run(capsys, fits(tmp_path))
    _, low, _ = run(capsys, fits(tmp_path), "--r-scale", "0.8", "--c-scale", "0.8",
                    r=0.8 * R, c1=0.8 * C1, c2=0.8 * C2)
    figures = lambda text: [line for line in text.splitlines() if line.startswith(("bw_mhz", "pm_deg"))]
    assert figures(low) == figures(nominal)


def test_jitter_is_the_worst_of_the_passive_box(tmp_path, capsys):
    from model.jitter import Pump as PumpNoise, budget
    status, output, _ = run(capsys, fits(tmp_path))
    assert status == 0
    value = dict(figures(output))["jitter_ps"]
    pump = json.loads((CASES / "model_pump.json").read_text())
    ring = report.read_ring(tmp_path / "ring_noise.json")
    noise = PumpNoise(white=pump["noise_a2_hz"], flicker_corner=pump["flicker_corner_hz"], on_time=pump["on_time_s"])
    bias = PumpNoise(white=pump["bias_noise_a2_hz"], flicker_corner=pump["flicker_corner_hz"],
                     on_time=pump["on_time_s"])
    top = calibrated(28, replay_data()["n"]["28"])
    box = {(x, y): budget(Loop(top.icp, top.kvco, 28, R * x, C1 * y, C2 * y), ring, noise, bias, 25)["total"] * 1e12
           for x in report.BOX for y in report.BOX}
    worst = max(box, key=box.get)
    assert value == pytest.approx(box[worst], abs=1e-4)
    assert value > box[(1.0, 1.0)]
    assert f"at R x {worst[0]}, C x {worst[1]} of nominal" in output


def test_without_the_ring_no_jitter_is_printed(tmp_path, capsys):
    folder = fits(tmp_path)
    (folder / "ring_noise.json").unlink()
    status, output, error = run(capsys, folder, "--no-ring")
    assert status == 0, error
    names = [name for name, _ in figures(output)]
    assert names == [name for name in NAMES if name != "jitter_ps"]
    status, _, error = run(capsys, folder)
    assert status == 1 and "ring_noise.json" in error
