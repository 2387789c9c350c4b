# ======================================================================
# test_pumpfit.py : pump and hold fit parsing on known inputs
# ======================================================================

import json

import numpy as np
import pytest

from measure import pumpfit

VDD = 0.70
WAIT = 256e-9
SEQUENCE = [3, 4, 5, 6, 7, 3, 2, 1, 0]

LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
fit_vdd_v = 0.7
fit_vctrl_v = 0.35
fit_i_up_a = 6.012e-05
fit_i_dn_a = 5.987e-05
"""


# ----------------------------------------------------------------------
# Run log
# ----------------------------------------------------------------------

def test_reads_figures():
    figures = pumpfit.read_figures(LOG)
    assert figures["fit_i_up_a"] == 6.012e-05
    assert figures["fit_vctrl_v"] == 0.35


@pytest.mark.parametrize("text", [
    LOG.replace("fit_i_dn_a = 5.987e-05\n", ""),
    LOG.replace("5.987e-05", "nonsense"),
    LOG.replace("5.987e-05", "nan"),
    LOG + "fit_i_up_a = 6.0e-05\n",
    "",
])
def test_bad_log_is_refused(text):
    with pytest.raises(pumpfit.PumpFitError):
        pumpfit.read_figures(text)


def pulses(widths, start=6e-9, step=1e-12, stop=7.5e-9):
    time = np.arange(0, stop, step)
    vectors = []
    for width in widths:
        ramp = np.clip((time - start) / 10e-12, 0, 1) - np.clip((time - start - width) / 10e-12, 0, 1)
        early = np.clip((time - 2e-9) / 10e-12, 0, 1) - np.clip((time - 2.2e-9) / 10e-12, 0, 1)
        vectors.append(VDD * (ramp + early))
    return time, vectors


def test_on_time_known_answer():
    time, (up, dn) = pulses([62e-12, 58e-12])
    assert pumpfit.on_time(time, up, dn, VDD) == pytest.approx(60e-12, abs=0.1e-12)


@pytest.mark.parametrize("peaks", [(0.9, 1.0), (1.0, 0.9)])
def test_runt_pulse_is_refused(peaks):
    time, vectors = pulses([62e-12, 58e-12])
    up, dn = (peak * vector for peak, vector in zip(peaks, vectors))
    with pytest.raises(pumpfit.PumpFitError, match="up" if peaks[0] < 1 else "dn"):
        pumpfit.on_time(time, up, dn, VDD)


def test_pulse_near_the_rail_is_whole():
    time, (up, dn) = pulses([62e-12, 58e-12])
    # the 10 ps edges of the lower pulse cross half vdd 0.2 ps further in
    assert pumpfit.on_time(time, 0.96 * up, dn, VDD) == pytest.approx(59.79e-12, abs=0.05e-12)


def test_complements_reaching_ground_pass():
    time, vectors = pulses([62e-12, 58e-12])
    upb, dnb = (VDD - vector for vector in vectors)
    pumpfit.complement_swing(time, upb, dnb, VDD)
    pumpfit.complement_swing(time, upb + 0.04 * VDD, dnb, VDD)


@pytest.mark.parametrize("floors", [(0.1, 0.0), (0.0, 0.1)])
def test_runt_complement_is_refused(floors):
    time, vectors = pulses([62e-12, 58e-12])
    upb, dnb = (VDD - vector + floor * VDD for vector, floor in zip(vectors, floors))
    with pytest.raises(pumpfit.PumpFitError, match="upb" if floors[0] else "dnb"):
        pumpfit.complement_swing(time, upb, dnb, VDD)


def test_missing_complement_is_refused():
    time, (up, _) = pulses([62e-12, 58e-12])
    with pytest.raises(pumpfit.PumpFitError, match="dnb"):
        pumpfit.complement_swing(time, VDD - up, np.full_like(time, VDD), VDD)


def test_cycle_charge_known_answer():
    time = np.linspace(0, 8.5e-9, 8501)
    # 10 uA into the pump for 100 ps at 6 ns: 1 fC out of the filter
    current = np.where((time >= 6e-9) & (time < 6.1e-9), 10e-6, 0.0)
    assert pumpfit.cycle_charge(time, current) == pytest.approx(-1e-15, rel=2e-2)
    assert pumpfit.static_error(-1e-15, 50e-6, 60e-6) == pytest.approx(20e-12)
    assert pumpfit.static_error(1e-15, 50e-6, 60e-6) == pytest.approx(-1e-15 / 60e-6)


def test_a_run_short_of_the_charge_window_is_refused():
    time = np.linspace(0, 7.5e-9, 751)
    with pytest.raises(pumpfit.PumpFitError, match="charge window"):
        pumpfit.cycle_charge(time, np.zeros_like(time))


def test_missing_pulse_is_refused():
    time, (up, _) = pulses([62e-12, 58e-12])
    with pytest.raises(pumpfit.PumpFitError):
        pumpfit.on_time(time, up, np.zeros_like(time), VDD)


# ----------------------------------------------------------------------
# Noise fit
# ----------------------------------------------------------------------

def test_noise_fit_known_answer():
    frequency = np.logspace(3, 9, 61)
    density = np.sqrt(1.5e-23 * (1 + 2e6 / frequency))
    white, corner, worst = pumpfit.fit_noise(frequency, density)
    assert white == pytest.approx(1.5e-23, rel=1e-6)
    assert corner == pytest.approx(2e6, rel=1e-6)
    assert worst < 1e-6


def test_white_noise_has_no_corner():
    frequency = np.logspace(3, 9, 61)
    white, corner, _ = pumpfit.fit_noise(frequency, np.full(61, 4e-12))
    assert white == pytest.approx(1.6e-23, rel=1e-9)
    assert corner == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("density", [np.zeros(10), -np.ones(10), np.full(10, np.nan)])
def test_bad_noise_is_refused(density):
    with pytest.raises(pumpfit.PumpFitError):
        pumpfit.fit_noise(np.logspace(3, 9, 10), density)


# ----------------------------------------------------------------------
# Hold steps
# ----------------------------------------------------------------------

def hold_wave(sequence=SEQUENCE, wait=WAIT, offset=lambda code: -0.5e-3 * code, hold=VDD):
    time = np.arange(0, len(sequence) * wait + 0.25e-9, 0.5e-9)
    segment = np.minimum((time // wait).astype(int), len(sequence) - 1)
    codes = np.array(sequence)[segment]
    vpreset = VDD * (codes + 4) / 14
    start = segment * wait
    previous = np.array([sequence[max(index - 1, 0)] for index in segment])
    settling = np.exp(-(time - start) / 20e-9)
    vctrl = vpreset + np.array([offset(code) for code in codes]) \
        + (VDD * (previous + 4) / 14 - vpreset) * settling
    bits = [((codes >> bit) & 1) * VDD for bit in range(3)]
    return time, [vctrl, vpreset, *bits, np.full_like(time, hold)]


def test_hold_steps_known_answer():
    steps = pumpfit.hold_steps(*hold_wave(), VDD)
    assert [step["code"] for step in steps] == SEQUENCE
    assert [step["from"] for step in steps] == [None] + SEQUENCE[:-1]
    for step in steps:
        assert step["vctrl"] == pytest.approx(VDD * (step["code"] + 4) / 14 - 0.5e-3 * step["code"], abs=2e-6)


def test_reached_takes_neighbour_steps():
    values = pumpfit.reached(pumpfit.hold_steps(*hold_wave(offset=lambda code: 0.0), VDD))
    assert sorted(values) == [str(code) for code in range(8)]
    for code, value in values.items():
        assert value == pytest.approx(VDD * (int(code) + 4) / 14, abs=5.01e-5)
        assert value == round(value, 4)


def test_jump_back_does_not_replace_the_cold_start():
    time, vectors = hold_wave()
    vectors[0] = vectors[0] + np.where((time >= 5 * WAIT) & (time < 6 * WAIT), 5e-3, 0)
    values = pumpfit.reached(pumpfit.hold_steps(time, vectors, VDD))
    assert values["3"] == pytest.approx(VDD * 7 / 14 - 1.5e-3, abs=5.01e-5)


def test_short_wait_is_refused():
    with pytest.raises(pumpfit.PumpFitError):
        pumpfit.hold_steps(*hold_wave(wait=200e-9), VDD)


def test_missing_code_is_refused():
    with pytest.raises(pumpfit.PumpFitError):
        pumpfit.reached(pumpfit.hold_steps(*hold_wave(sequence=[3, 4, 5, 6, 7]), VDD))


def test_hold_low_is_refused():
    with pytest.raises(pumpfit.PumpFitError):
        pumpfit.hold_steps(*hold_wave(hold=0.0), VDD)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def write_wave(path, time, vectors):
    rows = [" ".join(f"{time[i]:.6e} {vector[i]:.9e}" for vector in vectors) for i in range(len(time))]
    path.write_text("\n".join(rows) + "\n")


def write_parts(path, frequency, devices):
    """ASCII raw file of a noise run's contributions: each device's total
    and, for a transistor, partial generators that must not count twice."""
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    columns = [frequency, np.ones_like(frequency), np.sqrt(sum(d ** 2 for d in devices.values()))]
    for name, density in devices.items():
        kind = "r" if name.split(".")[-1].startswith("r") else "n"
        names.append(f"onoise_{kind}.{name}")
        columns.append(density)
        if kind == "n":
            for part in ("_id", "_1overf"):
                names.append(f"onoise_n.{name}{part}")
                columns.append(density / 2)
    lines = ["Title: noise contributions", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(frequency)):
        lines.append(f" {point}\t{columns[0][point]:.9e}")
        lines += [f"\t{column[point]:.9e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")


def noise_inputs(tmp_path, bias_share=0.1):
    frequency = np.logspace(3, 10, 71)
    density = np.sqrt(1.2e-23 * (1 + 3e6 / frequency))
    write_wave(tmp_path / "pump_noise.txt", frequency, [density])
    devices = {"xbias.nptat_a": np.sqrt(bias_share * 0.7) * density,
               "xbias.rptat": np.sqrt(bias_share * 0.3) * density,
               "xstatic.nsw_out": np.sqrt(1 - bias_share) * density}
    write_parts(tmp_path / "pump_noise_parts.raw", frequency, devices)


def currents_arguments(tmp_path, out):
    return ["currents", "--log", str(tmp_path / "pump_fit.log"),
            "--noise", str(tmp_path / "pump_noise.txt"),
            "--parts", str(tmp_path / "pump_noise_parts.raw"),
            "--pfd", str(tmp_path / "pfd_wave.txt"), "--code", "4", "--out", str(out)]


def test_pump_json(tmp_path):
    (tmp_path / "pump_fit.log").write_text(LOG)
    noise_inputs(tmp_path)
    time, vectors = pulses([62e-12, 58e-12], stop=8.5e-9)
    # i(vpin), positive into the pump: a leak of 0.1 uA out of the
    # filter over the whole run, so aligned edges leave -0.4 fC a cycle
    write_wave(tmp_path / "pfd_wave.txt", time,
               vectors + [np.full(len(time), 0.1e-6)] + [VDD - vector for vector in vectors])
    out = tmp_path / "fits" / "pump.json"
    assert pumpfit.main(currents_arguments(tmp_path, out)) == 0
    data = json.loads(out.read_text())
    assert set(data) == {"code", "vctrl", "i_up_a", "i_dn_a", "noise_a2_hz", "bias_noise_a2_hz",
                         "flicker_corner_hz", "on_time_s", "charge_c", "static_error_s"}
    assert data["charge_c"] == pytest.approx(-0.4e-15, rel=1e-6)
    # the loop must add 0.4 fC of up charge: fb late by 0.4 fC / 60.12 uA
    assert data["static_error_s"] == pytest.approx(0.4e-15 / 6.012e-05, rel=1e-6)
    assert data["code"] == 4
    # a tenth of the power is the bias block's, the partial generators
    # beside each transistor's total not counted again
    assert data["noise_a2_hz"] == pytest.approx(0.9 * 1.2e-23, rel=1e-4)
    assert data["bias_noise_a2_hz"] == pytest.approx(0.1 * 1.2e-23, rel=1e-4)
    assert data["flicker_corner_hz"] == pytest.approx(3e6, rel=1e-3)
    assert data["on_time_s"] == pytest.approx(6.0e-11, abs=0.1e-12)


def test_pump_json_refuses_a_runt_complement(tmp_path):
    (tmp_path / "pump_fit.log").write_text(LOG)
    noise_inputs(tmp_path)
    time, (up, dn) = pulses([62e-12, 58e-12], stop=8.5e-9)
    write_wave(tmp_path / "pfd_wave.txt", time,
               [up, dn, np.zeros(len(time)), VDD - up, 1.1 * VDD - dn])
    out = tmp_path / "pump.json"
    assert pumpfit.main(currents_arguments(tmp_path, out)) == 1
    assert not out.exists()


@pytest.mark.parametrize("share", [0.02, 0.3])
def test_bias_share_is_read_whichever_its_size(tmp_path, share):
    frequency = np.logspace(3, 10, 71)
    density = np.sqrt(1.2e-23 * (1 + 3e6 / frequency))
    write_parts(tmp_path / "parts.raw", frequency,
                {"xbias.nref": np.sqrt(share) * density, "xstatic.nsrc1": np.sqrt(1 - share) * density})
    assert pumpfit.bias_share(*pumpfit.read_noise_parts(tmp_path / "parts.raw"), None, 1e7) == \
        pytest.approx(share, rel=1e-6)


def test_noise_parts_without_the_bias_block_fail(tmp_path):
    frequency = np.logspace(3, 10, 71)
    write_parts(tmp_path / "parts.raw", frequency, {"xstatic.nsrc1": np.full(71, 1e-11)})
    with pytest.raises(pumpfit.PumpFitError, match="no contribution of the xbias block"):
        pumpfit.bias_share(*pumpfit.read_noise_parts(tmp_path / "parts.raw"))


def test_garbled_noise_parts_fail(tmp_path):
    frequency = np.logspace(3, 10, 71)
    write_parts(tmp_path / "parts.raw", frequency, {"xbias.nref": np.full(71, 1e-11)})
    text = (tmp_path / "parts.raw").read_text().splitlines()
    (tmp_path / "cut.raw").write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(pumpfit.PumpFitError, match="values for"):
        pumpfit.read_noise_parts(tmp_path / "cut.raw")
    with pytest.raises(pumpfit.PumpFitError, match="no such"):
        pumpfit.read_noise_parts(tmp_path / "absent.raw")


def test_hold_json(tmp_path):
    time, vectors = hold_wave()
    write_wave(tmp_path / "hold_wave.txt", time, vectors)
    out = tmp_path / "fits" / "hold.json"
    assert pumpfit.main(["hold", "--wave", str(tmp_path / "hold_wave.txt"), "--vdd", str(VDD),
                         "--corner", "tt", "--out", str(out)]) == 0
    data = json.loads(out.read_text())
    assert data["vdd"] == VDD
    assert data["reached"]["4"] == pytest.approx(0.4 - 2e-3, abs=5e-6)


def test_missing_inputs_fail(tmp_path, capsys):
    assert pumpfit.main(["currents", "--log", str(tmp_path / "absent.log"),
                         "--noise", str(tmp_path / "absent.txt"), "--parts", str(tmp_path / "absent.raw"),
                         "--pfd", str(tmp_path / "absent.txt"), "--code", "4",
                         "--out", str(tmp_path / "pump.json")]) == 1
    assert pumpfit.main(["hold", "--wave", str(tmp_path / "absent.txt"), "--vdd", "0.7",
                         "--corner", "tt", "--out", str(tmp_path / "hold.json")]) == 1
    assert not (tmp_path / "pump.json").exists()
    assert not (tmp_path / "hold.json").exists()
