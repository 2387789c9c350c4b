# ======================================================================
# test_sweep_doc.py : cross-corner results to the document
# ======================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "tools"))

import sweep  # noqa: E402

LIMITS = {
    "spec": [
        {"name": "band_low", "figure": "osc.fmin_ghz", "max": 4.0, "unit": "GHz"},
        {"name": "band_high", "figure": "osc.fmax_ghz", "min": 7.0, "unit": "GHz"},
        {"name": "band_high_wire2", "figure": "osc.fmax_ghz", "min": 7.0, "stretch": True,
         "at": {"wire_scale": 2.0}},
        {"name": "loop_bandwidth", "figure": "pll.bw_mhz", "min": 3, "max": 8},
        {"name": "lock_typical", "figure": "loop.locked", "min": 1, "corners": ["tt"]},
        {"name": "lock_every_corner", "figure": "loop.locked", "min": 1},
        {"name": "model_agreement", "figure": "loop.step_err_pct", "max": 20},
        {"name": "loop_count", "figure": "loop.count_ok", "min": 1},
    ]
}

CORNER = "process ss\ntemp -40\nvdd 0.665\nres_scale 1.2\ncap_scale 1.2\nwire_scale 1.0\n"


def write_results(folder, results):
    for corner, _ in sweep.CORNERS:
        (folder / corner).mkdir(parents=True)
        (folder / corner / "corner.txt").write_text(CORNER)
        for bench, text in results.get(corner, {}).items():
            (folder / corner / f"{bench}.result").write_text(text)


def lines_of(entry, bench):
    return next(item for item in entry["benches"] if item["bench"] == bench)


def test_rows_at_cross_corners_leave_out_tt_and_wire_rows():
    rows = sweep.cross_rows(LIMITS)
    assert [row["name"] for row in rows["osc.fmax_ghz"]] == ["band_high"]
    assert [row["name"] for row in rows["loop.locked"]] == ["lock_every_corner"]


@pytest.mark.parametrize("value, verdict", [(3.9, "pass"), (4.1, "miss"), (float("nan"), "miss")])
def test_max_limit(value, verdict):
    row = {"name": "band_low", "figure": "osc.fmin_ghz", "max": 4.0}
    assert sweep.meets(row, value) == (verdict == "pass")


@pytest.mark.parametrize("value, verdict", [(2.9, "miss"), (3.0, "pass"), (8.0, "pass"), (8.1, "miss")])
def test_range_limit(value, verdict):
    row = {"name": "loop_bandwidth", "figure": "pll.bw_mhz", "min": 3, "max": 8}
    assert sweep.meets(row, value) == (verdict == "pass")


def test_misses_come_first_and_unprinted_row_misses(tmp_path):
    write_results(tmp_path, {"ss_cold": {
        "osc": "status ran\nseconds 80\nfigure fmin_ghz 3.5\nfigure ring_power_mw 0.2\n",
        "settle": "status ran\nseconds 700\nfigure locked 1\n",
    }})
    corners = sweep.collect(tmp_path, LIMITS)
    osc = lines_of(corners[0], "osc")
    assert [(line[0], line[4]) for line in osc["lines"]] == [
        ("fmax_ghz", "miss"), ("fmin_ghz", "pass"), ("ring_power_mw", "")]
    assert osc["lines"][0][1] == "not printed"
    settle = lines_of(corners[0], "settle")
    assert [(line[0], line[4]) for line in settle["lines"]] == [("step_err_pct", "miss"), ("locked", "pass")]


def test_settling_run_leaves_transistor_run_rows_out(tmp_path):
    write_results(tmp_path, {"ss_cold": {"settle": "status ran\nseconds 700\nfigure locked 1\nfigure step_err_pct 5\n"}})
    settle = lines_of(sweep.collect(tmp_path, LIMITS)[0], "settle")
    assert "count_ok" not in [line[0] for line in settle["lines"]]
    assert settle["misses"] == 0


def test_lock_flag_zero_misses(tmp_path):
    write_results(tmp_path, {"ff_hot_low": {
        "settle": "status ran\nseconds 700\nfigure locked 0\nfigure step_err_pct 5.0\n"}})
    settle = lines_of(sweep.collect(tmp_path, LIMITS)[1], "settle")
    assert ("locked", "miss") in [(line[0], line[4]) for line in settle["lines"]]
    assert settle["misses"] == 1


def test_missing_result_is_a_failed_run(tmp_path):
    write_results(tmp_path, {})
    corners = sweep.collect(tmp_path, LIMITS)
    osc = lines_of(corners[0], "osc")
    assert osc["result"]["status"] == "failed"
    assert "did not end" in osc["result"]["reason"]
    text = sweep.document(corners, "a test run")
    assert "ss_cold, osc: no result file" in text


def test_failed_run_keeps_its_reason(tmp_path):
    write_results(tmp_path, {"ss_cold": {
        "div": "status failed\nseconds 12\nreason Timestep too small\nfigure n_ok 13\n"}})
    corners = sweep.collect(tmp_path, LIMITS)
    text = sweep.document(corners, "a test run")
    assert "ss_cold, div: Timestep too small" in text
    assert lines_of(corners[0], "div")["lines"] == []


def test_non_number_figure_misses_its_row(tmp_path):
    write_results(tmp_path, {"ss_cold": {"osc": "status ran\nseconds 80\nfigure fmin_ghz nan\nfigure fmax_ghz 7.5\n"}})
    osc = lines_of(sweep.collect(tmp_path, LIMITS)[0], "osc")
    assert ("fmin_ghz", "miss") in [(line[0], line[4]) for line in osc["lines"]]


@pytest.mark.parametrize("text", [
    "status ran\nfigure fmin_ghz 3.5\n",
    "status done\nseconds 3\n",
    "status ran\nseconds 3\nfigure fmin_ghz\n",
    "status ran\nseconds 3\ngarbage\n",
])
def test_garbled_result_fails(tmp_path, text):
    write_results(tmp_path, {"ss_cold": {"osc": text}})
    with pytest.raises(sweep.SweepError):
        sweep.collect(tmp_path, LIMITS)


def test_missing_corner_fails(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.collect(tmp_path, LIMITS)


def test_main_writes_document_and_fails_on_failed_run(tmp_path):
    results = tmp_path / "results"
    write_results(results, {})
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "band_low"\nfigure = "osc.fmin_ghz"\nmax = 4.0\n')
    out = tmp_path / "cross.rst"
    code = sweep.main(["--results", str(results), "--limits", str(limits), "--run", "a test run",
                       "--out", str(out)])
    assert code == 1
    assert "a test run" in out.read_text()


def test_bench_without_rows_is_not_called_a_pass(tmp_path):
    write_results(tmp_path, {"ss_cold": {"pump": "status ran\nseconds 100\nfigure step_up_max_pct 12.0\n"}})
    text = sweep.document(sweep.collect(tmp_path, LIMITS), "a test run")
    assert "ss_cold        pump    ran, no row" in text
