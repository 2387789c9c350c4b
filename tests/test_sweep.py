# ======================================================================
# test_sweep.py : oscillator sweep logs to a curve file
# ======================================================================

import json

import pytest

from measure import sweep

LOG = """Circuit: oscillator sweep
point band=4 vctrl=0.3500 f_hz=5.88284E+09 ring_ua=1447.9
point band=3 vctrl=0.3500 f_hz=4.80161E+09 ring_ua=1446.5
"""


def test_points_are_read_and_sorted(tmp_path):
    log = tmp_path / "a.log"
    log.write_text(LOG)
    out = tmp_path / "curve.json"
    sweep.main(["--vdd", "0.7", "--corner", "tt", "--expect", "2", "--out", str(out), str(log)])
    data = json.loads(out.read_text())
    assert data["vdd"] == 0.7 and [point["band"] for point in data["points"]] == [3, 4]
    assert data["points"][1]["f_hz"] == pytest.approx(5.88284e9)


def test_a_lost_point_fails(tmp_path):
    log = tmp_path / "a.log"
    log.write_text(LOG)
    with pytest.raises(SystemExit, match="2 points read, 3 expected"):
        sweep.main(["--vdd", "0.7", "--corner", "tt", "--expect", "3", "--out", str(tmp_path / "c.json"), str(log)])


@pytest.mark.parametrize("line, message", [
    ("point band=4 vctrl=0.35 f_hz=nan ring_ua=1.0", "no oscillation"),
    ("point band=4 vctrl=0.35 f_hz=x ring_ua=1.0", "garbled"),
    ("point band=4 vctrl=0.35 f_hz=5e9", "cannot read"),
])
def test_bad_lines_fail(tmp_path, line, message):
    log = tmp_path / "a.log"
    log.write_text(line + "\n")
    with pytest.raises(SystemExit, match=message):
        sweep.main(["--vdd", "0.7", "--corner", "tt", "--expect", "1", "--out", str(tmp_path / "c.json"), str(log)])


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="sweep:"):
        sweep.main(["--vdd", "0.7", "--corner", "tt", "--expect", "1", "--out", str(tmp_path / "c.json"),
                    str(tmp_path / "absent.log")])


# ----------------------------------------------------------------------
# One oscillator and one edge window for the sweep and the osc bench
# ----------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def elements(path):
    """Element lines of a deck up to its .control block, continuation
    lines joined, blanks and comments dropped, spacing normalised."""
    lines = []
    for line in Path(path).read_text().splitlines()[1:]:
        text = line.split("$")[0].strip()
        if text.lower().startswith(".control"):
            break
        if not text or text.startswith("*") or text.startswith("."):
            continue
        if text.startswith("+"):
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return sorted(" ".join(line.split()) for line in lines)


def osc_window(path):
    text = Path(path).read_text()
    window = {}
    for name in ("skip", "last", "after"):
        match = re.search(rf"^set {name}\s*=\s*(\S+)", text, re.M)
        assert match, f"{path} sets no {name}"
        window[name] = match.group(1)
    return window


def sweep_control(points="4 0.35 5 0.40", root=ROOT):
    script = (f"source {root / 'scripts' / 'osc_sweep.tcl'}\n"
              f"puts [osc_sweep::control 0.7 {{{points}}}]\n")
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True)
    return run.stdout


def patched(tmp_path, folder, patch):
    """A copy of one folder of the tree with a fault patch applied."""
    import shutil
    shutil.copytree(ROOT / folder, tmp_path / folder)
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=tmp_path, check=True)
    return tmp_path


def sweep_window(control):
    window = set()
    for line in control.splitlines():
        match = re.match(r"meas tran (\w+) when v\(clkout\)=\S+ rise=(\d+) td=(\S+)$", line)
        if match:
            window.add((match.group(1), match.group(2), match.group(3)))
    return window


def test_the_sweep_reads_the_osc_bench_window():
    osc = osc_window(ROOT / "bench" / "osc.sp")
    control = sweep_control()
    assert sweep_window(control) == {("tfirst", osc["skip"], osc["after"]), ("tlast", osc["last"], osc["after"])}
    cycles = int(osc["last"]) - int(osc["skip"])
    assert len(re.findall(rf"^let fnow = {cycles}/\(tlast - tfirst\)$", control, re.M)) == 2


def test_the_sweep_runs_the_osc_bench_circuit():
    assert elements(ROOT / "bench" / "osc_sweep.sp") == elements(ROOT / "bench" / "osc.sp")


def test_a_window_from_zero_is_caught(tmp_path):
    """The sweep's window as it stood before it took the osc bench's."""
    control = sweep_control(root=patched(tmp_path, "scripts", "sweep_window_from_zero.patch"))
    osc = osc_window(ROOT / "bench" / "osc.sp")
    assert sweep_window(control) != {("tfirst", osc["skip"], osc["after"]), ("tlast", osc["last"], osc["after"])}


def test_a_different_load_is_caught(tmp_path):
    deck = patched(tmp_path, "bench", "sweep_load.patch") / "bench" / "osc_sweep.sp"
    assert elements(deck) != elements(ROOT / "bench" / "osc.sp")
