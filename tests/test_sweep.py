# ======================================================================
# test_sweep.py : oscillator sweep logs to a curve file
# ======================================================================

import json

import pytest

from measure import sweep

LOG = """Circuit: oscillator sweep
point band=4 vctrl=0.3500 f_hz=5.88284E+09 ring_ua=1447.9
point band=3 vctrl=0.3500 f_hz=4.80161E+09 ring_ua=1446.5
"""


def test_points_are_read_and_sorted(tmp_path):
    log = tmp_path / "a.log"
    log.write_text(LOG)
    out = tmp_path / "curve.json"
    sweep.main(["--vdd", "0.7", "--corner", "tt", "--expect", "2", "--out", str(out), str(log)])
    data = json.loads(out.read_text())
    assert data["vdd"] == 0.7 and [point["band"] for point in data["points"]] == [3, 4]
    assert data["points"][1]["f_hz"] == pytest.approx(5.88284e9)


def test_a_lost_point_fails(tmp_path):
    log = tmp_path / "a.log"
    log.write_text(LOG)
    with pytest.raises(SystemExit, match="2 points read, 3 expected"):
        sweep.main(["--vdd", "0.7", "--corner", "tt", "--expect", "3", "--out", str(tmp_path / "c.json"), str(log)])


@pytest.mark.parametrize("line, message", [
    ("point band=4 vctrl=0.35 f_hz=nan ring_ua=1.0", "no oscillation"),
    ("point band=4 vctrl=0.35 f_hz=x ring_ua=1.0", "garbled"),
    ("point band=4 vctrl=0.35 f_hz=5e9", "cannot read"),
])
def test_bad_lines_fail(tmp_path, line, message):
    log = tmp_path / "a.log"
    log.write_text(line + "\n")
    with pytest.raises(SystemExit, match=message):
        sweep.main(["--vdd", "0.7", "--corner", "tt", "--expect", "1", "--out", str(tmp_path / "c.json"), str(log)])


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="sweep:"):
        sweep.main(["--vdd", "0.7", "--corner", "tt", "--expect", "1", "--out", str(tmp_path / "c.json"),
                    str(tmp_path / "absent.log")])
