# ======================================================================
# test_pump_mc.py : pump_mc charge and phase error on known currents
# ======================================================================

import numpy as np
import pytest

from measure import pump_mc
from measure.waveform import WaveformError

ICP_UP = 42e-6
ICP_DN = 40e-6
LOG = "window charge from=5e-11 to=5e-10\nwindow dn from=9e-10 to=1.1e-09\n"


def pulses(up_on=(100e-12, 180e-12), dn_on=(100e-12, 170e-12), lone=750e-12):
    """Sense current of an up and a dn pulse, then dn left on from lone."""
    time = np.arange(0, 1.1e-9 + 0.5e-12, 1e-12)
    current = np.zeros_like(time)
    current[(time >= up_on[0]) & (time < up_on[1])] += ICP_UP
    current[(time >= dn_on[0]) & (time < dn_on[1])] -= ICP_DN
    current[time >= lone] -= ICP_DN
    return time, current


def write_seed(folder, time, current, log=LOG):
    folder.mkdir()
    (folder / "seed00.log").write_text("Circuit: pump_mc\n" + log)
    rows = "\n".join(f" {t:.6e}  {i:.6e}" for t, i in zip(time, current))
    (folder / "pump_mc_wave.txt").write_text(rows + "\n")
    return folder


def test_known_charge_and_error():
    time, current = pulses()
    windows = pump_mc.read_windows(LOG)
    charge, icp, error = pump_mc.seed_figures(time, current, windows)
    expected = ICP_UP * 80e-12 - ICP_DN * 70e-12
    assert charge == pytest.approx(expected, rel=2e-2)
    assert icp == pytest.approx(ICP_DN)
    assert error == pytest.approx(-expected / ICP_DN, rel=2e-2)
    assert error < 0


def test_late_up_reads_positive_error():
    time, current = pulses(up_on=(100e-12, 160e-12))
    _, _, error = pump_mc.seed_figures(time, current, pump_mc.read_windows(LOG))
    assert error == pytest.approx(-(ICP_UP * 60e-12 - ICP_DN * 70e-12) / ICP_DN, rel=2e-2)
    assert error > 0


def test_integral_interpolates_window_ends():
    time = np.array([0.0, 1.0, 2.0])
    assert pump_mc.integral(time, np.array([0.0, 2.0, 4.0]), 0.5, 1.5) == pytest.approx(2.0)


def test_swapped_sign_is_refused():
    time, current = pulses()
    with pytest.raises(WaveformError, match="not negative"):
        pump_mc.seed_figures(time, -current, pump_mc.read_windows(LOG))


def test_pump_still_on_is_refused():
    time, current = pulses(up_on=(100e-12, 600e-12))
    with pytest.raises(WaveformError, match="still drives"):
        pump_mc.seed_figures(time, current, pump_mc.read_windows(LOG))


def test_unsteady_dn_is_refused():
    time, current = pulses(lone=1.0e-9)
    with pytest.raises(WaveformError, match="not steady"):
        pump_mc.seed_figures(time, current, pump_mc.read_windows(LOG))


def test_window_outside_run_is_refused():
    time, current = pulses()
    keep = time < 0.8e-9
    with pytest.raises(WaveformError, match="outside the run"):
        pump_mc.seed_figures(time[keep], current[keep], pump_mc.read_windows(LOG))


@pytest.mark.parametrize("text, message", [
    ("window charge from=5e-11 to=5e-10\n", "no dn window"),
    ("", "no charge or dn window"),
    (LOG + "window dn from=1e-9 to=1.1e-9\n", "two dn windows"),
    ("window charge from=5e-11 to=abc\nwindow dn from=9e-10 to=1.1e-09\n", "garbled"),
    ("window phase from=1 to=2\n" + LOG, "garbled"),
    ("window charge from=5e-10 to=5e-11\nwindow dn from=9e-10 to=1.1e-09\n", "ends before"),
])
def test_bad_window_lines(text, message):
    with pytest.raises(WaveformError, match=message):
        pump_mc.read_windows(text)


def test_summary_keeps_sign_of_worst():
    mean, sigma, worst = pump_mc.summary([1.0, -3.0, 2.0])
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(np.std([1.0, -3.0, 2.0], ddof=1))
    assert worst == -3.0
    with pytest.raises(WaveformError):
        pump_mc.summary([1.0])
    with pytest.raises(WaveformError):
        pump_mc.summary([1.0, float("nan")])


def test_command_line_prints_every_seed(tmp_path, capsys):
    time, current = pulses()
    first = write_seed(tmp_path / "seed00", time, current)
    second = write_seed(tmp_path / "seed01", *pulses(up_on=(100e-12, 160e-12)))
    assert pump_mc.main([str(first), str(second)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines if not line.startswith("#")] == ["spe_ps", "spe_ps"]
    assert lines[-1].startswith("# 2 seeds: mean")


def test_command_line_fails_on_missing_and_garbled_files(tmp_path, capsys):
    time, current = pulses()
    folder = write_seed(tmp_path / "seed00", time, current)
    (folder / "pump_mc_wave.txt").unlink()
    assert pump_mc.main([str(folder)]) == 1
    assert "no such waveform file" in capsys.readouterr().err

    (folder / "pump_mc_wave.txt").write_text(" 0.0 1.0\n 1e-12 oops\n")
    assert pump_mc.main([str(folder)]) == 1
    assert "not a number" in capsys.readouterr().err

    (folder / "seed00.log").unlink()
    assert pump_mc.main([str(folder)]) == 1
    assert "0 logs" in capsys.readouterr().err
