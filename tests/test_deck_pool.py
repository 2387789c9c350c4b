# ======================================================================
# test_deck_pool.py : the pool's second run on the default solver
# ======================================================================

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Stands in for ngspice: the operating point fails on KLU where the deck
# asks for it, fails on both solvers where it says so, and otherwise the
# run ends with its data rows.
FAKE_NGSPICE = r"""#!/bin/sh
log=$3
deck=$4
if grep -q '^\* op fails everywhere' "$deck" || { grep -q '^\* op fails on klu' "$deck" && grep -q '^\.options klu' "$deck"; }; then
    printf 'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "iref"\n' > "$log"
    exit 1
fi
if grep -q '^\* transient fails' "$deck"; then
    printf 'doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-24\n' > "$log"
    exit 1
fi
printf 'No. of Data Rows : 10\n' > "$log"
"""

DRIVER = r"""
source [file join $root scripts deck.tcl]
foreach {name text} $decks {
    deck::prepare $dir $name $text
}
if {[catch {deck::run $dir [dict keys $decks]} message]} {
    puts "failed: $message"
    exit 0
}
puts "ran"
"""


def run_pool(tmp_path, decks):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    fake = bin_dir / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(0o755)
    listed = " ".join(f"{name} {{{text}}}" for name, text in decks.items())
    script = tmp_path / "driver.tcl"
    script.write_text(f"set root {{{ROOT}}}\nset dir {{{tmp_path / 'runs'}}}\nset decks {{{listed}}}\n{DRIVER}")
    env = {**os.environ, "PATH": f"{bin_dir}:{os.environ['PATH']}", "SPICE_USERINIT_DIR": str(tmp_path)}
    run = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, env=env)
    assert run.returncode == 0, run.stderr
    return run.stdout


def deck(*lines):
    return "\n".join(("* title",) + lines + (".end",)) + "\n"


def test_a_klu_operating_point_failure_runs_again_without_klu(tmp_path):
    out = run_pool(tmp_path, {"side": deck("* op fails on klu", ".options klu"), "other": deck(".options klu")})
    assert out.splitlines()[-1] == "ran"
    assert "# side: KLU's operating point failed, run again on the default solver" in out
    assert "other:" not in out
    folder = tmp_path / "runs" / "side"
    assert ".options klu" not in (folder / "side.sp").read_text()
    assert "initial timepoint" in (folder / "side.klu.log").read_text()
    assert ".options klu" in (tmp_path / "runs" / "other" / "other.sp").read_text()


@pytest.mark.parametrize("lines, why", [
    (("* op fails everywhere", ".options klu"), "initial timepoint"),
    (("* op fails everywhere",), "initial timepoint"),
    (("* transient fails", ".options klu"), "time = 1e-10"),
])
def test_other_failures_still_fail(tmp_path, lines, why):
    out = run_pool(tmp_path, {"side": deck(*lines)})
    assert out.splitlines()[-1].startswith("failed: side: ngspice failed") and why in out
    assert out.count("run again on the default solver") == (1 if lines == ("* op fails everywhere", ".options klu")
                                                            else 0)
