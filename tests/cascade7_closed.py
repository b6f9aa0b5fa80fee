#!/usr/bin/env python3
"""Closed-form figures of the seventh-order prototype as the cascade7 ac bench defines them."""
import argparse
import math
import os
import sys

# One BLAS thread, as in study/prototype.py
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "study"))
import prototype  # noqa: E402

REFERENCE = 100e3
GRID = 400001


def response(poles, frequency):
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    total = numpy.ones(s.shape, dtype=complex)
    for pole in poles:
        total = total * (-pole) / (s - pole)
    return total


# Each pole p contributes -Re(p) / (Re(p)^2 + (w - Im(p))^2) to the group delay
def delay(poles, frequency):
    omega = 2 * math.pi * numpy.asarray(frequency, dtype=float)
    total = numpy.zeros(omega.shape)
    for pole in poles:
        total = total - pole.real / (pole.real ** 2 + (omega - pole.imag) ** 2)
    return total


# -3 dB frequency against DC, by bisection between 0 and the band edge
def minus_3db(poles, top):
    low, high = 0.0, top
    if abs(response(poles, high)) >= 1 / math.sqrt(2):
        raise prototype.SolveError("no -3 dB point below the band edge")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if abs(response(poles, middle)) > 1 / math.sqrt(2):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def figures(fc):
    x, edge = prototype.solve()
    corner = prototype.corner(x, edge)
    poles = prototype.poles(x) / corner * 2 * math.pi * fc
    lines = [("fc_mhz", minus_3db(poles, edge / corner * fc) / 1e6),
             ("dc_gain_db", 20 * math.log10(abs(response(poles, REFERENCE)))),
             ("gd_dc_ns", delay(poles, REFERENCE) * 1e9)]

    # Largest deviation from the 100 kHz delay up to 2 fc, as the bench takes it
    grid = numpy.linspace(REFERENCE, 2 * fc, GRID)
    start = delay(poles, REFERENCE)
    deviation = numpy.abs(delay(poles, grid) - start) / start
    worst = int(numpy.argmax(deviation))
    lines += [("gd_error_pct", 100 * deviation[worst]), ("gd_error_mhz", grid[worst] / 1e6)]

    for name, order, _, normalised, quality in prototype.sections(x, corner):
        name = "pole" if name == "real" else name
        lines.append((f"{name}_f0_mhz", normalised * fc / 1e6))
        if order == 2:
            lines.append((f"{name}_q", quality))
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fc", type=float, default=10.0, help="-3 dB frequency in MHz")
    arguments = parser.parse_args()
    if not math.isfinite(arguments.fc) or arguments.fc <= 0:
        parser.error(f"--fc must be a positive number of MHz, got {arguments.fc}")
    try:
        lines = figures(arguments.fc * 1e6)
    except prototype.SolveError as problem:
        sys.exit(f"cascade7_closed: the prototype solve failed: {problem}")
    for name, value in lines:
        print(f"{name} = {value:.7g}")


if __name__ == "__main__":
    main()
