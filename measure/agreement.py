# ======================================================================
# agreement.py : model against the settling run on a phase step
# ======================================================================

import argparse
import math
import sys

import numpy as np

from measure import waveform
from measure.waveform import WaveformError
from model.loop import F_REF, Loop

# The error is judged over the first 40 reference edges after the step,
# where a 4.5 MHz loop does most of its settling, and against the mean
# error of the 20 edges before it, which takes out the static offset.
CYCLES   = 40
BASELINE = 20


# ----------------------------------------------------------------------
# Step error
# ----------------------------------------------------------------------

def response(reference_edges, feedback_edges, tstep, cycles=CYCLES, baseline=BASELINE):
    """fb-minus-ref error of the first cycles reference edges at or after
    tstep, less the mean error of the baseline edges before it, and the
    spread of those baseline errors."""
    reference_edges = np.asarray(reference_edges, float)
    errors = waveform.phase_errors(reference_edges, feedback_edges)
    before = np.nonzero(reference_edges < tstep)[0]
    after = np.nonzero(reference_edges >= tstep)[0]
    if len(before) < baseline:
        raise WaveformError(f"{len(before)} reference edges before the step at {tstep:.4g} s, fewer than {baseline}")
    if len(after) < cycles:
        raise WaveformError(f"{len(after)} reference edges after the step at {tstep:.4g} s, fewer than {cycles}")
    settled = errors[before[-baseline:]]
    return errors[after[:cycles]] - np.mean(settled), float(np.ptp(settled))


def predicted(loop, step, cycles=CYCLES):
    """Model error at each edge after the reference edges move later by step."""
    return -step * loop.step_response(cycles)


def step_error(measured, model):
    """Rms of measured less model over the rms of the model, in percent."""
    measured, model = np.asarray(measured, float), np.asarray(model, float)
    if len(measured) != len(model) or len(model) == 0:
        raise WaveformError(f"{len(measured)} measured errors against {len(model)} from the model")
    scale = math.sqrt(np.mean(model ** 2))
    if scale == 0:
        raise WaveformError("the model's response is zero, so there is nothing to compare")
    return 100 * math.sqrt(np.mean((measured - model) ** 2)) / scale


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.agreement")
    parser.add_argument("--wave", required=True, help="wrdata of v(refd) v(fbd) [v(vctrl)]")
    parser.add_argument("--vectors", type=int, choices=(2, 3), default=3)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--tstep", type=float, required=True, help="s, at least |step| clear of any reference edge")
    parser.add_argument("--step-ps", type=float, required=True, help="ps by which the reference edges move later")
    parser.add_argument("--icp", type=float, required=True, help="A, mean of up and down")
    parser.add_argument("--kvco", type=float, required=True, help="Hz/V at the lock point")
    parser.add_argument("--n", type=int, required=True)
    parser.add_argument("--r", type=float, required=True)
    parser.add_argument("--c1", type=float, required=True)
    parser.add_argument("--c2", type=float, required=True)
    parser.add_argument("--fref", type=float, default=F_REF)
    arguments = parser.parse_args(argv)

    try:
        for name in ("vdd", "icp", "kvco", "n", "r", "c1", "c2", "fref"):
            value = getattr(arguments, name)
            if not (math.isfinite(value) and value > 0):
                raise WaveformError(f"--{name} must be a positive number, not {value}")
        step = arguments.step_ps * 1e-12
        if not math.isfinite(step) or step == 0:
            raise WaveformError(f"--step-ps must be a non-zero number, not {arguments.step_ps}")
        time, vectors = waveform.read_wrdata(arguments.wave, arguments.vectors)
        level = arguments.vdd / 2
        reference_edges = waveform.crossings(time, vectors[0], level, "rise")
        feedback_edges = waveform.crossings(time, vectors[1], level, "rise")
        measured, spread = response(reference_edges, feedback_edges, arguments.tstep)
        loop = Loop(arguments.icp, arguments.kvco, arguments.n, arguments.r, arguments.c1, arguments.c2, arguments.fref)
        model = predicted(loop, step)
        error = step_error(measured, model)
    except (OSError, WaveformError, ValueError) as error:
        print(f"measure.agreement: {error}", file=sys.stderr)
        return 1

    print(f"# reference step {arguments.step_ps:+.1f} ps at {arguments.tstep * 1e9:.3f} ns,"
          f" {CYCLES} edges against the model, baseline spread {spread * 1e12:.2f} ps")
    print(f"# {'edge':>4} {'settling_ps':>11} {'model_ps':>9}")
    for index in range(0, CYCLES, 4):
        print(f"# {index:>4} {measured[index] * 1e12:>11.2f} {model[index] * 1e12:>9.2f}")
    print(f"step_err_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
