# ======================================================================
# test_calibration_cache.py : one calibration shared by a corner's benches
# ======================================================================

import json
import re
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
                         ("model", "calibration.py"), ("rtl", "sequencer.sv"), ("rtl", "band_search.sv"),
                         ("rtl", "pump_calibration.sv")):
        (path / folder).mkdir(exist_ok=True)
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


def test_the_controllers_logic_alone_keeps_the_key(root):
    before = tcl(root, "key")
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULTS / "search_direction.patch")], cwd=root, check=True)
    for name in ("band_search.sv", "pump_calibration.sv", "sequencer.sv"):
        with open(root / "rtl" / name, "a") as file:
            file.write("\n// changed line\n")
    assert tcl(root, "key") == before


def retarget(root):
    path = root / "rtl" / "band_search.sv"
    text, count = re.subn(r"(localparam\s+logic\s*\[11:0\]\s*TARGET\s*=\s*12'd)(\d+)",
                          lambda match: match.group(1) + str(int(match.group(2)) + 1), path.read_text())
    assert count == 1
    path.write_text(text)


def test_a_target_that_the_replay_reads_changes_the_key(root):
    before = tcl(root, "key")
    retarget(root)
    assert tcl(root, "key") != before


def test_a_key_blind_to_the_rtl_targets_is_caught(root):
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULTS / "calibration_key_without_targets.patch")],
                   cwd=root, check=True)
    before = tcl(root, "key")
    retarget(root)
    assert tcl(root, "key") == before


# ----------------------------------------------------------------------
# The N = 28 pump fit, kept beside the calibration
# ----------------------------------------------------------------------
# read_currents is replaced by one that writes a pump.json and prints as
# the real one does, so the keeping and copying are run without ngspice.
PUMP_DRIVER = r"""
source [file join $root scripts deck.tcl]
source [file join $root scripts pump_fit.tcl]
source [file join $root scripts loop_common.tcl]
proc pump_fit::prepare_currents {corner dir code vctrl} {
    return pump_fit
}
proc pump_fit::read_currents {dir code} {
    file mkdir [file join $dir fits]
    set file [open [file join $dir fits pump.json] w]
    puts $file "{\"code\": $code}"
    close $file
    report "i_up_a = 2.5e-05\n# on-time 53.6 ps"
    return [file join $dir fits pump.json]
}
set corner [dict create name tt vdd 0.7 temp 25 res_scale 1.0 cap_scale 1.0 wire_scale 1.0 \
    header [file join $root run header.spice] netlist [file join $root run cells.spice]]
set run [calibration::prepare_pump $corner $dir $code $vctrl]
puts "run {$run}"
calibration::read_pump $corner $dir $code $vctrl $run
"""


def pump(root, folder, code=0, vctrl="0.2895"):
    script = root / "pump_driver.tcl"
    script.write_text(f"set root {{{root}}}\nset dir {{{folder}}}\nset code {code}\nset vctrl {vctrl}\n"
                      f"{PUMP_DRIVER}")
    run = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, cwd=root)
    assert run.returncode == 0, run.stderr
    return run.stdout.strip().splitlines()


def test_the_first_pump_fit_is_kept_and_the_next_bench_copies_it(root):
    first = pump(root, root / "build" / "pll_tt")
    assert "run {pump_fit}" in first and "# i_up_a 2.5e-05" in first
    second = pump(root, root / "build" / "loop_tt")
    assert "run {}" in second
    assert second[0].startswith("# pump fit copied from the run in ") and "pll_tt" in second[0]
    assert second[1:3] == ["# i_up_a 2.5e-05", "# on-time 53.6 ps"]
    assert json.loads((root / "build" / "loop_tt" / "fits" / "pump.json").read_text()) == {"code": 0}


@pytest.mark.parametrize("code, vctrl", [(1, "0.2895"), (0, "0.2896")])
def test_another_code_or_lock_point_runs_its_own_fit(root, code, vctrl):
    pump(root, root / "build" / "pll_tt")
    assert "run {pump_fit}" in pump(root, root / "build" / "loop_tt", code, vctrl)


def test_a_changed_cell_runs_its_own_fit(root):
    pump(root, root / "build" / "pll_tt")
    with open(root / "spice" / "ring_vco.sp", "a") as file:
        file.write("\nchanged line\n")
    assert "run {pump_fit}" in pump(root, root / "build" / "loop_tt")


def test_a_pump_fit_kept_without_the_calibrations_key_is_caught(root):
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULTS / "pump_fit_without_key.patch")], cwd=root, check=True)
    pump(root, root / "build" / "pll_tt")
    with open(root / "spice" / "ring_vco.sp", "a") as file:
        file.write("\nchanged line\n")
    assert "run {}" in pump(root, root / "build" / "loop_tt")
