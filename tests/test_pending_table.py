# ======================================================================
# test_pending_table.py : the datasheet's table of rows not yet met
# ======================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "tools"))
import pending_table  # noqa: E402


def test_the_committed_table_is_the_pending_list_as_it_stands():
    rows = pending_table.read_rows((ROOT / "signoff" / "pending").read_text())
    assert (ROOT / "doc" / "pending.rst").read_text() == pending_table.table(rows)


def test_rows_keep_their_order_and_whole_reason():
    rows = pending_table.read_rows("b_row    second  part\n\na:row  first\n")
    assert rows == [("b_row", "second  part"), ("a:row", "first")]
    assert "   * - a:row\n     - first" in pending_table.table(rows)


def test_a_row_without_a_reason_fails():
    with pytest.raises(pending_table.PendingError, match="no reason"):
        pending_table.read_rows("lonely_key\n")
