# ======================================================================
# test_jitter.py : phase noise integration with known answers
# ======================================================================

import math

import numpy as np
import pytest

from model import jitter
from model.jitter import Pump, Ring
from model.loop import Loop

LOW, HIGH = 10e3, 125e6
CARRIER = 7.0e9


def nominal(**change):
    values = dict(icp=60e-6, kvco=6.3e9, n=28, r=2.0e3, c1=88e-12, c2=2.9e-12)
    values.update(change)
    return Loop(**values)


QUIET_RING = Ring(white=0.0, flicker=0.0, frequency=CARRIER)
QUIET_PUMP = Pump(white=0.0, flicker_corner=0.0, on_time=60e-12)


# ----------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------

def test_flat_spectrum_against_closed_form():
    frequency = jitter.grid(LOW, HIGH)
    density = 1e-12
    variance = jitter.integrate(frequency, np.full(len(frequency), density))
    assert variance == pytest.approx(density * (HIGH - LOW), rel=1e-5)
    expected = math.sqrt(density * (HIGH - LOW)) / (2 * math.pi * CARRIER)
    assert jitter.rms_jitter(variance, CARRIER) == pytest.approx(expected, rel=1e-5)


def test_falling_spectrum_against_closed_form():
    frequency = jitter.grid(LOW, HIGH)
    variance = jitter.integrate(frequency, 1e3 / frequency ** 2)
    assert variance == pytest.approx(1e3 * (1 / LOW - 1 / HIGH), rel=1e-5)


def test_doubled_band_doubles_a_flat_variance():
    narrow = jitter.integrate(jitter.grid(1e6, 2e6), np.ones(jitter.grid(1e6, 2e6).size))
    wide = jitter.integrate(jitter.grid(1e6, 3e6), np.ones(jitter.grid(1e6, 3e6).size))
    assert wide == pytest.approx(2 * narrow, rel=1e-5)


# ----------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------

def test_reference_profile():
    assert 10 * math.log10(jitter.reference_noise(10e3)) == pytest.approx(-130, abs=0.01)
    assert 10 * math.log10(jitter.reference_noise(100e3)) == pytest.approx(10 * math.log10(1.99e-15), abs=0.01)
    assert 10 * math.log10(jitter.reference_noise(100e6)) == pytest.approx(-150, abs=0.01)


def test_ring_moves_as_frequency_squared():
    ring = Ring(white=4e3, flicker=4e9, frequency=3.5e9)
    assert ring.noise(1e6, 7.0e9) == pytest.approx(4 * (4e3 / 1e12 + 4e9 / 1e18))
    assert ring.noise(1e6, 3.5e9) == pytest.approx(4e3 / 1e12 + 4e9 / 1e18)


def test_pump_noise_scales_by_duty_and_flicker():
    pump = Pump(white=2e-23, flicker_corner=2e6, on_time=60e-12)
    assert pump.noise(2e6, 250e6) == pytest.approx(2 * 2e-23 * 60e-12 * 250e6)
    assert pump.noise(1e9, 250e6) == pytest.approx(2e-23 * 0.015 * 1.002)


# ----------------------------------------------------------------------
# Budget through the loop
# ----------------------------------------------------------------------

def test_free_ring_far_above_the_loop():
    # Far above the loop bandwidth 1/(1 + G) is 1, so a white ring
    # integrates to 2 a (1/f1 - 1/f2)
    loop = nominal()
    ring = Ring(white=4e3, flicker=0.0, frequency=CARRIER)
    result = jitter.budget(loop, ring, QUIET_PUMP, QUIET_PUMP, 25, low=60e6, high=125e6)
    free = math.sqrt(2 * 4e3 * (1 / 60e6 - 1 / 125e6)) / (2 * math.pi * CARRIER)
    assert result["ring"] == pytest.approx(free, rel=0.01)


def test_reference_far_below_the_loop():
    # Far below the loop bandwidth N G / (1 + G) is N
    loop = nominal()
    result = jitter.budget(loop, QUIET_RING, QUIET_PUMP, QUIET_PUMP, 25, low=1e3, high=2e3)
    variance = 2 * 28 ** 2 * (0.99e-13 * 1e8 * (1 / 1e3 - 1 / 2e3) + 1e-15 * 1e3)
    assert result["reference"] == pytest.approx(math.sqrt(variance) / (2 * math.pi * CARRIER), rel=1e-3)


def test_resistor_noise_grows_with_temperature_and_resistance():
    cold = jitter.budget(nominal(), QUIET_RING, QUIET_PUMP, QUIET_PUMP, -40)["resistor"]
    hot = jitter.budget(nominal(), QUIET_RING, QUIET_PUMP, QUIET_PUMP, 125)["resistor"]
    assert hot / cold == pytest.approx(math.sqrt(398.15 / 233.15), rel=1e-6)
    assert jitter.budget(nominal(r=4e3), QUIET_RING, QUIET_PUMP, QUIET_PUMP, 25)["resistor"] > \
        jitter.budget(nominal(), QUIET_RING, QUIET_PUMP, QUIET_PUMP, 25)["resistor"]


def test_total_is_the_root_sum_of_squares():
    ring = Ring(white=4e3, flicker=4e9, frequency=CARRIER)
    pump = Pump(white=2e-23, flicker_corner=2e6, on_time=60e-12)
    bias = Pump(white=2e-25, flicker_corner=2e6, on_time=60e-12)
    result = jitter.budget(nominal(), ring, pump, bias, 25)
    parts = [result[name] for name in ("ring", "pump", "bias", "resistor", "reference")]
    assert result["total"] == pytest.approx(math.sqrt(sum(part ** 2 for part in parts)), rel=1e-9)
    assert all(part > 0 for part in parts)


def test_doubled_ring_noise_scales_its_share():
    one = jitter.budget(nominal(), Ring(4e3, 4e9, CARRIER), QUIET_PUMP, QUIET_PUMP, 25)["ring"]
    two = jitter.budget(nominal(), Ring(8e3, 8e9, CARRIER), QUIET_PUMP, QUIET_PUMP, 25)["ring"]
    assert two / one == pytest.approx(math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("white, other", [(2e-23, 4e-23), (4e-23, 2e-23)])
def test_bias_and_pump_reach_the_output_alike(white, other):
    # the bias block's noise takes the pump's path, so equal densities
    # give equal jitter and the larger density the larger share
    pump = Pump(white=white, flicker_corner=2e6, on_time=60e-12)
    bias = Pump(white=other, flicker_corner=2e6, on_time=60e-12)
    result = jitter.budget(nominal(), QUIET_RING, pump, bias, 25)
    assert result["bias"] / result["pump"] == pytest.approx(math.sqrt(other / white), rel=1e-9)
    same = jitter.budget(nominal(), QUIET_RING, pump, pump, 25)
    assert same["bias"] == pytest.approx(same["pump"], rel=1e-12)
