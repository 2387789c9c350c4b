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
# where a loop of about 5 MHz does most of its settling, and against the mean
# error of the 20 edges before it, which takes out the static offset.
CYCLES    = 40
BASELINE  = 20
NEAR      = 3
TOLERANCE = 0.1


# ----------------------------------------------------------------------
# Step error
# ----------------------------------------------------------------------

def step_edge(reference_edges, tstep, step):
    """Index of the first reference edge that the step moved.

    The edge is found from the one reference period within NEAR periods of
    tstep that is short by the step, because an edge at tstep itself may
    or may not have moved, depending on the source and driver delay.  The
    step read from the edges must match the one given.
    """
    edges = np.asarray(reference_edges, float)
    if len(edges) < 3:
        raise WaveformError(f"only {len(edges)} reference edges")
    periods = np.diff(edges)
    period = float(np.median(periods))
    near = np.nonzero(np.abs(edges[1:] - tstep) <= NEAR * period)[0]
    if len(near) == 0:
        raise WaveformError(f"no reference edge within {NEAR} periods of the step at {tstep:.4g} s")
    deviation = period - periods[near]
    largest = int(np.argmax(np.abs(deviation)))
    moved = float(deviation[largest])
    rest = np.delete(deviation, largest)
    if np.any(np.abs(rest) > TOLERANCE * abs(step)):
        raise WaveformError("the step is spread over more than one reference period near"
                            f" {tstep:.4g} s, so it must be placed between edges")
    if abs(moved - step) > TOLERANCE * abs(step):
        raise WaveformError(f"the reference moved by {moved * 1e12:+.1f} ps near {tstep:.4g} s,"
                            f" not the {step * 1e12:+.1f} ps given")
    return int(near[largest]) + 1


def response(reference_edges, feedback_edges, first, cycles=CYCLES, baseline=BASELINE):
    """fb-minus-ref error of cycles reference edges from the edge first on,
    less the mean error of the baseline edges before it, and the spread of
    those baseline errors."""
    reference_edges = np.asarray(reference_edges, float)
    if first < baseline:
        raise WaveformError(f"{first} reference edges before the step, fewer than {baseline}")
    if len(reference_edges) - first < cycles:
        raise WaveformError(f"{len(reference_edges) - first} reference edges after the step, fewer than {cycles}")
    errors = waveform.phase_errors(reference_edges, feedback_edges)
    settled = errors[first - baseline:first]
    return errors[first:first + cycles] - np.mean(settled), float(np.ptp(settled))


def predicted(loop, step, cycles=CYCLES):
    """Model error at each edge after the reference advances by step."""
    return step * loop.step_response(cycles)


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
    parser.add_argument("--tstep", type=float, required=True, help="s, time of the reference step")
    parser.add_argument("--step-ps", type=float, required=True, help="ps by which the reference edges come earlier")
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
        first = step_edge(reference_edges, arguments.tstep, step)
        measured, spread = response(reference_edges, feedback_edges, first)
        loop = Loop(arguments.icp, arguments.kvco, arguments.n, arguments.r, arguments.c1, arguments.c2, arguments.fref)
        model = predicted(loop, step)
        error = step_error(measured, model)
    except (OSError, WaveformError, ValueError) as error:
        print(f"measure.agreement: {error}", file=sys.stderr)
        return 1

    print(f"# reference advanced {arguments.step_ps:+.1f} ps at the edge of {reference_edges[first] * 1e9:.3f} ns,"
          f" {CYCLES} edges against the model, baseline spread {spread * 1e12:.2f} ps")
    print(f"# {'edge':>4} {'settling_ps':>11} {'model_ps':>9}")
    for index in range(0, CYCLES, 4):
        print(f"# {index:>4} {measured[index] * 1e12:>11.2f} {model[index] * 1e12:>9.2f}")
    print(f"step_err_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
