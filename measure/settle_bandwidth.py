# ======================================================================
# settle_bandwidth.py : the loop's bandwidth read from a settling run
# ======================================================================
# A drifted settling run starts at the old lock point with the ring at
# the other temperature, so the oscillator starts off frequency and the
# error at each reference edge is the loop's answer to a frequency step.
# In the sampled loop (model/loop.py) that answer is the error filter
# A(u) / (A(u) + B(u)) applied to a ramp, and a phase offset at the
# start adds the same filter applied to a step.  With the loop gain
# Icp Kvco / N scaled by g, the run's errors are fitted as
#
#     e_k = a ramp_g(k) + b step_g(k) + c
#
# a, b and c by least squares at each g (c is the static phase error),
# g by a bounded search on its logarithm.  The run's bandwidth is the
# unity-gain frequency of the model's loop with its gain scaled by g,
# against the model's own at g = 1.  The fit is linear and the run is
# not: the ring's gain changes along the run's swing of vctrl, so the
# figure is an average over that swing.

import argparse
import math
import sys
from dataclasses import replace

import numpy as np
from scipy.optimize import minimize_scalar
from scipy.signal import lfilter

from measure import waveform
from measure.waveform import WaveformError
from model import tracking
from model.loop import F_REF, Loop

CYCLES = 400            # reference edges fitted, several settling times at 3 MHz
GAIN_BOUNDS = (0.2, 5.0)
EDGE = 0.02             # a best g within 2% of a bound is a failed fit


def responses(loop, cycles):
    """Error at each edge for a unit ramp and a unit step of the
    uncorrected error, from the sampled loop."""
    numerator, denominator = loop.sampled_polynomials()
    closed = denominator + numerator
    ramp = lfilter(denominator, closed, np.arange(cycles, dtype=float))
    step = lfilter(denominator, closed, np.ones(cycles))
    return ramp, step


def fit_at(loop, errors, gain):
    scaled = replace(loop, icp=loop.icp * gain)
    ramp, step = responses(scaled, len(errors))
    basis = np.column_stack([ramp, step, np.ones(len(errors))])
    coefficients, *_ = np.linalg.lstsq(basis, errors, rcond=None)
    return coefficients, errors - basis @ coefficients


def fit(loop, errors):
    """Gain factor g, the fitted coefficients and the residual rms over
    the rms of the errors less their offset, in percent."""
    errors = np.asarray(errors, float)
    if len(errors) < 20:
        raise WaveformError(f"only {len(errors)} errors to fit")
    cost = lambda logarithm: float(np.sum(fit_at(loop, errors, math.exp(logarithm))[1] ** 2))
    low, high = (math.log(bound) for bound in GAIN_BOUNDS)
    best = minimize_scalar(cost, bounds=(low, high), method="bounded", options={"xatol": 1e-4})
    gain = math.exp(best.x)
    if gain < GAIN_BOUNDS[0] * (1 + EDGE) or gain > GAIN_BOUNDS[1] * (1 - EDGE):
        raise WaveformError(f"the fitted gain factor {gain:.3f} lies at the search's bound {GAIN_BOUNDS},"
                            " so the run does not settle as this loop does")
    coefficients, residual = fit_at(loop, errors, gain)
    signal = errors - coefficients[2]
    scale = math.sqrt(np.mean(signal ** 2))
    if scale == 0:
        raise WaveformError("the run's errors do not move, so there is nothing to fit")
    return gain, coefficients, 100 * math.sqrt(np.mean(residual ** 2)) / scale


def drifted_row(path, n, temp):
    for row in tracking.read_rows(path):
        if row["n"] == n and float(row["other_temp"]) == temp:
            if not row["locked"]:
                raise WaveformError(f"N = {n} at {temp:g} C has no drifted lock point in {path}")
            return row
    raise WaveformError(f"{path}: no row for N = {n} at {temp:g} C")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.settle_bandwidth")
    parser.add_argument("--wave", required=True, help="wrdata of v(refd) v(fbd) v(vctrl), the settling run")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--loop", required=True, help="drift_loop.json of the range bench's build")
    parser.add_argument("--n", type=int, required=True)
    parser.add_argument("--temp", type=float, required=True, help="C, the run's temperature")
    parser.add_argument("--r", type=float, required=True)
    parser.add_argument("--c1", type=float, required=True)
    parser.add_argument("--c2", type=float, required=True)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--fref", type=float, default=F_REF)
    arguments = parser.parse_args(argv)

    try:
        row = drifted_row(arguments.loop, arguments.n, arguments.temp)
        loop = Loop(icp=row["icp_other"], kvco=row["kvco_drifted"], n=arguments.n,
                    r=arguments.r, c1=arguments.c1, c2=arguments.c2, fref=arguments.fref)
        time, vectors = waveform.read_wrdata(arguments.wave, 3)
        level = arguments.vdd / 2
        reference_edges = waveform.crossings(time, vectors[0], level, "rise")
        feedback_edges = waveform.crossings(time, vectors[1], level, "rise")
        errors = waveform.phase_errors(reference_edges[1:-1], feedback_edges)
        if len(errors) < arguments.cycles:
            raise WaveformError(f"only {len(errors)} reference edges, fewer than the {arguments.cycles} fitted")
        errors = errors[:arguments.cycles]
        gain, coefficients, residual = fit(loop, errors)
        model_bw = loop.unity_gain_frequency()
        run_bw = replace(loop, icp=loop.icp * gain).unity_gain_frequency()
    except (OSError, WaveformError, ValueError) as error:
        print(f"measure.settle_bandwidth: {error}", file=sys.stderr)
        return 1

    print(f"# model at the drifted lock point: Icp {loop.icp * 1e6:.2f} uA, Kvco {loop.kvco / 1e9:.3f} GHz/V,"
          f" N = {loop.n}, R {loop.r:.4g} Ohm, C1 {loop.c1:.4g} F, C2 {loop.c2:.4g} F")
    print(f"# {len(errors)} edges fitted: ramp {coefficients[0] * 1e12:+.3f} ps/edge,"
          f" step {coefficients[1] * 1e12:+.2f} ps, offset {coefficients[2] * 1e12:+.3f} ps")
    print(f"settle_gain_ratio {gain:.4f}")
    print(f"settle_bw_mhz {run_bw / 1e6:.3f}")
    print(f"model_bw_mhz {model_bw / 1e6:.3f}")
    print(f"settle_fit_residual_pct {residual:.2f}")
    print(f"settle_fit_cycles {len(errors)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
