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
