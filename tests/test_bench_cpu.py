# ======================================================================
# test_bench_cpu.py : processor time by run folder
# ======================================================================

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import bench_cpu  # noqa: E402


def test_benches_and_fault_copies_are_told_apart(tmp_path):
    samples = tmp_path / "samples.json"
    samples.write_text(json.dumps({
        "/ci/tree/build/signoff/pll/spec/loop/tt": 1700.0,
        "/ci/tree/build/signoff/pll/spec/loop/tt_wire_scale_2.0": 1100.0,
        "/tmp/copy1/build/signoff/pll/spec/pll/ss": 250.0,
        "/tmp/sweep/ss_cold/settle": 400.0,
        "/ci/tree/build/signoff/pll/faults/filter_swap/run/spec/pll/tt": 300.0,
    }))
    text = bench_cpu.table(samples, Path("/ci/tree"), 3600.0)
    assert "| loop tt | 1700 |" in text and "| loop tt_wire_scale_2.0 | 1100 |" in text
    assert "| pll tt (in fault filter_swap) | 300 |" in text
    assert "| benches, summed | 2800 |" in text and "| fault copies, summed | 300 |" in text
    assert "missed | 500 |" in text
    ours, others = text.split("Runs of other trees")
    assert "/tmp/copy1" not in ours and "/tmp/sweep" not in ours
    assert "| pll ss (/tmp/copy1/build/signoff/pll) | 250 |" in others
    assert "| other /tmp/sweep/ss_cold/settle | 400 |" in others


def test_a_missing_sample_file_exits_non_zero(tmp_path, capsys):
    assert bench_cpu.main(["table", str(tmp_path / "absent.json"), "--root", str(tmp_path)]) == 1
    assert "bench_cpu.py:" in capsys.readouterr().err
