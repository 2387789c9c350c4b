# ======================================================================
# test_mismatch.py : fixed-seed delvtrand on named cells
# ======================================================================

import math

import numpy as np
import pytest

from measure import mismatch

NETLIST = """* cells
.subckt inv vdd vss a y
Nn y a vss vss nmos_rvt nfin=1 l=20n $ minimum
Np y a vdd vdd pmos_rvt nfin=4 l=40n
.ends inv
.subckt other vdd vss a y
Nn y a vss vss nmos_rvt nfin=2 l=20n
R1 a y 1k
.ends other
"""


def test_sigma_scales_with_fins_and_length():
    assert mismatch.sigma_v(1, 20e-9) == pytest.approx(0.010)
    assert mismatch.sigma_v(4, 40e-9) == pytest.approx(0.010 / math.sqrt(8))
    assert mismatch.sigma_v(6, 20e-9, sigma_mv=20) == pytest.approx(0.020 / math.sqrt(6))


def test_only_named_cells_change_and_draws_are_seeded():
    text, draws = mismatch.apply(NETLIST, ["inv"], seed=7)
    generator = np.random.default_rng(7)
    expected = [generator.normal(0, 0.010), generator.normal(0, 0.010 / math.sqrt(8))]
    assert [draw[5] for draw in draws] == pytest.approx(expected)
    lines = text.split("\n")
    assert "delvtrand=" in lines[2] and lines[2].endswith("$ minimum")
    assert "delvtrand=" in lines[3]
    assert "delvtrand" not in "\n".join(lines[5:])


def test_same_seed_repeats_and_another_differs():
    first, _ = mismatch.apply(NETLIST, ["inv", "other"], seed=1)
    again, _ = mismatch.apply(NETLIST, ["inv", "other"], seed=1)
    other, _ = mismatch.apply(NETLIST, ["inv", "other"], seed=2)
    assert first == again
    assert first != other


@pytest.mark.parametrize("netlist, cells, message", [
    (NETLIST, ["nosuch"], "no subcircuit"),
    (NETLIST.replace("nfin=1 ", ""), ["inv"], "no nfin"),
    (NETLIST.replace("l=40n", "w=40n"), ["inv"], "no nfin or l"),
    (NETLIST.replace("l=20n $", "l=20n delvtrand=0.01 $"), ["inv"], "already sets"),
    (".subckt empty a\nR1 a 0 1k\n.ends\n", ["empty"], "no FinFET"),
])
def test_bad_netlists_are_refused(netlist, cells, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.apply(netlist, cells, seed=0)


def test_command_line(tmp_path, capsys):
    source = tmp_path / "cells.spice"
    source.write_text(NETLIST)
    out = tmp_path / "mc.spice"
    assert mismatch.main(["--netlist", str(source), "--cells", "inv", "--seed", "3", "--out", str(out)]) == 0
    assert out.read_text().count("delvtrand=") == 2
    assert "seed 3: 2 devices" in capsys.readouterr().out
    assert mismatch.main(["--netlist", str(tmp_path / "missing"), "--cells", "inv", "--seed", "3",
                          "--out", str(out)]) == 1
