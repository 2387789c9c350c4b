# ======================================================================
# mismatch.py : fixed-seed threshold mismatch for FinFET netlists
# ======================================================================

import argparse
import math
import re
import sys

import numpy as np

SIGMA_MV     = 10.0        # one fin, 20 nm
UNIT_LENGTH  = 20e-9

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
DEVICE = re.compile(r"^(N\w*)\s+(\S+\s+){4}(\w+)\s+(.*)$", re.IGNORECASE)
FINS = re.compile(r"\bnfin\s*=\s*(\d+)", re.IGNORECASE)
LENGTH = re.compile(r"\bl\s*=\s*([0-9.]+(?:e-?\d+)?)([fpnum]?)\b", re.IGNORECASE)


class MismatchError(Exception):
    pass


def sigma_v(fins, length, sigma_mv=SIGMA_MV):
    """Pelgrom scaling: sigma over the square root of fins x length in
    units of 20 nm."""
    return sigma_mv * 1e-3 / math.sqrt(fins * length / UNIT_LENGTH)


def length_m(text):
    match = LENGTH.search(text)
    if not match:
        return None
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


# ----------------------------------------------------------------------
# Netlist rewrite
# ----------------------------------------------------------------------

def apply(text, cells, seed, sigma_mv=SIGMA_MV):
    """Adds delvtrand to every FinFET of the named subcircuits, drawn in
    the order the devices appear; returns the netlist and the draws."""
    generator = np.random.default_rng(seed)
    wanted = {cell.lower() for cell in cells}
    found, draws, lines = set(), [], []
    current = None
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower() if len(words) > 1 else None
            if current in wanted:
                found.add(current)
        elif words and words[0].lower() == ".ends":
            current = None
        elif current in wanted and DEVICE.match(line.strip()):
            body, _, comment = line.partition("$")
            if re.search(r"\bdelvtrand\s*=", body, re.IGNORECASE):
                raise MismatchError(f"{current}: '{line.strip()}' already sets delvtrand")
            fins = FINS.search(body)
            length = length_m(body)
            if not fins or length is None:
                raise MismatchError(f"{current}: '{line.strip()}' gives no nfin or l")
            sigma = sigma_v(int(fins.group(1)), length, sigma_mv)
            value = generator.normal(0.0, sigma)
            name = DEVICE.match(line.strip()).group(1)
            draws.append((current, name, int(fins.group(1)), length, sigma, value))
            line = f"{body.rstrip()} delvtrand={value:.6e}" + (f" ${comment}" if comment else "")
        lines.append(line)
    missing = wanted - found
    if missing:
        raise MismatchError(f"no subcircuit {', '.join(sorted(missing))} in the netlist")
    if not draws:
        raise MismatchError("the named subcircuits hold no FinFET")
    return "\n".join(lines), draws


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.mismatch",
                                     description="netlist with fixed-seed delvtrand on named cells")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--sigma-mv", type=float, default=SIGMA_MV)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.netlist) as file:
            text = file.read()
        result, draws = apply(text, arguments.cells, arguments.seed, arguments.sigma_mv)
    except (OSError, MismatchError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    with open(arguments.out, "w") as file:
        file.write(result)
    worst = max(draws, key=lambda draw: abs(draw[5]))
    print(f"# seed {arguments.seed}: {len(draws)} devices in {', '.join(arguments.cells)},"
          f" sigma {arguments.sigma_mv:g} mV for one fin of 20 nm over sqrt(fins x l / 20 nm),"
          f" largest shift {worst[5] * 1e3:+.2f} mV on {worst[0]}.{worst[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
