# ======================================================================
# test_fits.py : fit files for the bench scripts
# ======================================================================

import json

from measure import fits


def curve_file(path, bands=range(8), vctrl=(0.25, 0.35, 0.45), scale=1.0):
    points = [{"band": band, "vctrl": v, "f_hz": scale * (3.0 + band) * 1e9 * (1 + v)}
              for band in bands for v in vctrl]
    path.write_text(json.dumps({"corner": "tt", "vdd": 0.70, "points": points}))
    return path


def test_get_reads_nested_keys_and_flags(tmp_path, capsys):
    path = tmp_path / "replay.json"
    path.write_text(json.dumps({"n": {"28": {"band": 5, "failed": False}}}))
    assert fits.main(["get", str(path), "n.28.band", "n.28.failed"]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["n.28.band 5", "n.28.failed 0"]


def test_get_refuses_a_missing_key(tmp_path, capsys):
    path = tmp_path / "replay.json"
    path.write_text(json.dumps({"n": {"28": {"band": 5}}}))
    assert fits.main(["get", str(path), "n.27.band"]) == 1
    assert "no n.27.band" in capsys.readouterr().err


def test_missing_and_garbled_files(tmp_path, capsys):
    assert fits.main(["get", str(tmp_path / "absent.json"), "x"]) == 1
    assert "no such fit file" in capsys.readouterr().err
    path = tmp_path / "garbled.json"
    path.write_text("{\"n\": [")
    assert fits.main(["get", str(path), "n"]) == 1
    assert "not readable JSON" in capsys.readouterr().err


def test_merge_joins_the_points_of_both_sweeps(tmp_path, capsys):
    first = curve_file(tmp_path / "a.json", bands=[4], vctrl=(0.25, 0.35))
    second = curve_file(tmp_path / "b.json", bands=[4], vctrl=(0.30, 0.45))
    out = tmp_path / "curve.json"
    assert fits.main(["merge", "--out", str(out), str(first), str(second)]) == 0
    assert [point["vctrl"] for point in json.loads(out.read_text())["points"]] == [0.25, 0.30, 0.35, 0.45]


def test_merge_refuses_another_supply(tmp_path, capsys):
    first = curve_file(tmp_path / "a.json")
    data = json.loads(first.read_text())
    data["vdd"] = 0.665
    second = tmp_path / "b.json"
    second.write_text(json.dumps(data))
    assert fits.main(["merge", "--out", str(tmp_path / "c.json"), str(first), str(second)]) == 1
    assert "supply" in capsys.readouterr().err


def test_bands_nearest_to_each_target(tmp_path, capsys):
    # Band b runs at (3 + b) x 1.35 GHz at the mid tap (0.35 V), so 4.0 to
    # 7.0 GHz falls nearest bands 0 to 2, and twice the frequency moves
    # every target down the bands
    assert fits.main(["bands", "--curve", str(curve_file(tmp_path / "a.json"))]) == 0
    assert capsys.readouterr().out.strip() == "bands 0,1,2"
    assert fits.main(["bands", "--curve", str(curve_file(tmp_path / "b.json", scale=0.5))]) == 0
    assert capsys.readouterr().out.strip() == "bands 3,4,5,6,7"
