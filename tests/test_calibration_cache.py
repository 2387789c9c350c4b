# ======================================================================
# test_calibration_cache.py : one calibration shared by a corner's benches
# ======================================================================

import json
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = Path(__file__).parent / "faults"
FILES = ("hold", "osc_curve", "osc_curve_taps", "replay", "search_curve", "taps_curve", "lock_curve")

DRIVER = r"""
source [file join $root scripts deck.tcl]
source [file join $root scripts loop_common.tcl]
set corner [dict create name tt vdd 0.7 temp 25 res_scale 1.0 cap_scale 1.0 wire_scale 1.0 \
    header [file join $root run header.spice] netlist [file join $root run cells.spice]]
set key [calibration::key $corner]
switch -- $action {
    key     { puts $key }
    publish {
        set calibration::said {{hold steps, 10 s} {  N = 28: band 5}}
        calibration::publish $key $dir
        puts $key
    }
    fetch   { puts [calibration::fetch $key $dir] }
}
"""


def tree(path):
    for folder in ("scripts",):
        shutil.copytree(ROOT / folder, path / folder)
    for folder, name in (("bench", "osc_sweep.sp"), ("spice", "ring_vco.sp"), ("measure", "fits.py"),
                         ("model", "calibration.py"), ("rtl", "sequencer.sv")):
        (path / folder).mkdir()
        shutil.copy(ROOT / folder / name, path / folder / name)
    (path / "run").mkdir()
    (path / "run" / "header.spice").write_text("* tt\n.temp 25\n")
    (path / "run" / "cells.spice").write_text("* cells\n.subckt ring_vco a b\n.ends\n")
    return path


def tcl(root, action, folder=""):
    script = root / "driver.tcl"
    script.write_text(f"set root {{{root}}}\nset action {action}\nset dir {{{folder}}}\n{DRIVER}")
    run = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, cwd=root)
    assert run.returncode == 0, run.stderr
    return run.stdout.strip().splitlines()


def built(folder):
    (folder / "fits").mkdir(parents=True)
    for name in FILES:
        (folder / "fits" / f"{name}.json").write_text(json.dumps({"name": name}))
    return folder


@pytest.fixture
def root(tmp_path):
    return tree(tmp_path / "tree")


def test_a_published_calibration_is_copied_with_its_log_lines(root):
    key = tcl(root, "publish", built(root / "build" / "loop_tt"))[-1]
    lines = tcl(root, "fetch", root / "build" / "pll_tt")
    assert lines[-1] == "1"
    assert lines[0].startswith("# calibration copied from the run in ") and "loop_tt" in lines[0]
    assert lines[1:3] == ["# hold steps, 10 s", "#   N = 28: band 5"]
    for name in FILES:
        assert json.loads((root / "build" / "pll_tt" / "fits" / f"{name}.json").read_text()) == {"name": name}
    assert (root / "build" / "calibration" / key / "said.txt").exists()


def test_no_entry_means_the_bench_builds_its_own(root):
    assert tcl(root, "fetch", root / "build" / "pll_tt") == ["0"]
    assert not (root / "build" / "pll_tt" / "fits").exists()


def test_a_second_publisher_leaves_the_first_entry(root):
    tcl(root, "publish", built(root / "build" / "loop_tt"))
    tcl(root, "publish", built(root / "build" / "range_tt"))
    entries = list((root / "build" / "calibration").iterdir())
    assert len(entries) == 1
    assert "loop_tt" in (entries[0] / "source.txt").read_text()


def test_the_bench_and_corner_labels_leave_the_key(root):
    before = tcl(root, "key")
    for name in ("header.spice", "cells.spice"):
        path = root / "run" / name
        path.write_text("* The cells of bench range\n" + path.read_text())
    assert tcl(root, "key") == before


@pytest.mark.parametrize("changed", ["spice/ring_vco.sp", "bench/osc_sweep.sp", "measure/fits.py",
                                     "model/calibration.py", "run/cells.spice", "run/header.spice",
                                     "scripts/osc_sweep.tcl"])
def test_any_file_that_the_calibration_reads_changes_the_key(root, changed):
    before = tcl(root, "key")
    with open(root / changed, "a") as file:
        file.write("\nchanged line\n")
    assert tcl(root, "key") != before


def test_a_key_blind_to_the_cells_is_caught(root):
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULTS / "calibration_key_without_cells.patch")],
                   cwd=root, check=True)
    before = tcl(root, "key")
    with open(root / "spice" / "ring_vco.sp", "a") as file:
        file.write("\nchanged line\n")
    assert tcl(root, "key") == before
