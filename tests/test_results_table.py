# ======================================================================
# test_results_table.py : worst figure of a row in the results table
# ======================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "tools"))
import results_table  # noqa: E402

WINDOW = {"min": 3, "max": 8}


@pytest.mark.parametrize("values", [[5.532, 8.082], [8.082, 5.532]])
def test_window_row_shows_the_value_past_its_top(values):
    assert results_table.worst(values, WINDOW) == 8.082


@pytest.mark.parametrize("values", [[4.279, 6.266], [6.266, 4.279]])
def test_window_row_shows_the_value_nearer_an_end(values):
    assert results_table.worst(values, WINDOW) == 4.279


@pytest.mark.parametrize("values", [[-39.8, 181.9], [181.9, -39.8]])
def test_one_sided_rows(values):
    assert results_table.worst(values, {"max": 20}) == 181.9
    assert results_table.worst(values, {"min": 0}) == -39.8


def test_rows_of_both_files_and_a_row_at_other_passives(tmp_path):
    # the locked file's row first, then the configuration's, whose at
    # table names res_scale before cap_scale as the run's folder does not
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "power"\nfigure = "loop.power_mw"\nmax = 20\nunit = "mW"\n')
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "crossing"\nfigure = "range.drift_bw_own_mhz"\nmin = 3\nmax = 8\nunit = "MHz"\n'
                      'at = { res_scale = 1.2, cap_scale = 1.2 }\ncorners = ["ff"]\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\npower,tt,1.47,mW,schematic\npower,ss,1.09,mW,schematic\n"
                      "power,ff,2.23,mW,schematic\ncrossing,ff cap_scale=1.2 res_scale=1.2,3.627,MHz,schematic\n"
                      "crossing,ff,5.336,MHz,schematic\n")
    rows = results_table.entries(values, limits, config)
    assert [row[0] for row in rows] == ["power", "crossing"]
    assert rows[1][1:5] == ["3 to 8 MHz", "", "", "3.627"]
    assert rows[1][5] == "model"
    assert rows[1][6].endswith("at the die's own passives, with cap_scale 1.2 res_scale 1.2")
