# ======================================================================
# test_seeds.py : one netlist a seed, as measure.mismatch draws it
# ======================================================================

import pytest

from measure import mismatch, seeds
from measure.mismatch import MismatchError

NETLIST = """* cells
.subckt inv vdd vss a y
Nn y a vss vss nmos_rvt nfin=1 l=20n
Np y a vdd vdd pmos_rvt nfin=2 l=20n
.ends inv
"""


def test_each_seed_matches_mismatch(tmp_path):
    lines = seeds.write(NETLIST, ["inv"], 3, 10.0, tmp_path)
    assert len(lines) == 3 and lines[2].startswith("# seed 2: 2 devices")
    for seed in range(3):
        expected, _ = mismatch.apply(NETLIST, ["inv"], seed, 10.0)
        assert (tmp_path / f"seed{seed:02d}" / "cells.spice").read_text() == expected


def test_no_seeds_and_unknown_cell_fail(tmp_path):
    with pytest.raises(MismatchError):
        seeds.write(NETLIST, ["inv"], 0, 10.0, tmp_path)
    with pytest.raises(MismatchError, match="no subcircuit nokit"):
        seeds.write(NETLIST, ["nokit"], 2, 10.0, tmp_path)


def test_command_line_fails_on_missing_netlist(tmp_path, capsys):
    assert seeds.main(["--netlist", str(tmp_path / "none.sp"), "--cells", "inv",
                       "--seeds", "2", "--out-dir", str(tmp_path)]) == 1
    assert "seeds:" in capsys.readouterr().err
