# ======================================================================
# test_corner.py : corner settings from the limits file
# ======================================================================

from pathlib import Path

import pytest

from measure import corner
from measure.corner import CornerError

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "pll.limits.toml"


def test_slow_corner_of_the_limits_file():
    values = corner.settings(LIMITS.read_text(), "ss")
    assert values == dict(process="ss", vdd=0.665, temp=125, res_scale=1.2,
                          cap_scale=1.2, wire_scale=1.0)


def test_unknown_corner_fails():
    with pytest.raises(CornerError, match="0 corners named 'nokit'"):
        corner.settings(LIMITS.read_text(), "nokit")


def test_missing_and_garbled_settings_fail():
    row = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 0.7\ntemp = 25\n'
    with pytest.raises(CornerError, match="no res_scale, cap_scale, wire_scale"):
        corner.settings(row, "tt")
    params = 'params = { res_scale = 1.0, cap_scale = "one", wire_scale = 1.0 }\n'
    with pytest.raises(CornerError, match="cap_scale is not a number"):
        corner.settings(row + params, "tt")
    with pytest.raises(CornerError, match="cannot read"):
        corner.settings("[[corner]\nname = ", "tt")


def test_command_line(capsys, tmp_path):
    assert corner.main(["--limits", str(LIMITS), "--corner", "ff"]) == 0
    assert capsys.readouterr().out.split() == ["process", "ff", "vdd", "0.735", "temp", "-40",
                                               "res_scale", "0.8", "cap_scale", "0.8",
                                               "wire_scale", "1.0"]
    assert corner.main(["--limits", str(tmp_path / "none.toml"), "--corner", "ff"]) == 1
