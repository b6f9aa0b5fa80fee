#!/usr/bin/env python3
"""Writes the states_*.txt cases of bench/cascade7_fit.py from the prototype at 10 MHz."""
import math
import os
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(HERE))), "study"))
import prototype  # noqa: E402

FC = 10e6
ROWS = 41


def sweep():
    frequency = numpy.logspace(5, 9, ROWS)
    s = 2j * math.pi * frequency
    x, edge = prototype.solve()
    corner = prototype.corner(x, edge)
    state = numpy.full(ROWS, 1e3, dtype=complex)
    states = []
    for _, order, _, normalised, quality in prototype.sections(x, corner):
        w0 = 2 * math.pi * FC * normalised
        if order == 1:
            state = state / (1 + s / w0)
        else:
            state = state / (1 + s / (quality * w0) + (s / w0) ** 2)
        states.append(state)
    return frequency, [states[-1] / 1e3] + states


def rows(frequency, vectors):
    table = []
    for k, f in enumerate(frequency):
        fields = []
        for vector in vectors:
            fields += [f"{f:.8e}", f"{vector[k].real:.8e}", f"{vector[k].imag:.8e}"]
        table.append(fields)
    return table


def write(name, about, table):
    with open(os.path.join(HERE, name), "w", encoding="utf-8") as handle:
        handle.write(f"# Written by tests/cases/cascade7/states.py: {about}\n")
        for fields in table:
            handle.write(" ".join(fields) + "\n")


def main():
    frequency, vectors = sweep()
    good = rows(frequency, vectors)
    write("states_good.txt", "the prototype at 10 MHz, 10 points a decade", good)

    garbled = [list(fields) for fields in good]
    garbled[5][4] = garbled[5][4].replace("e", "x")
    write("states_garbled.txt", "one number of row 6 garbled", garbled)

    write("states_columns.txt", "the last column left off every row", [fields[:-1] for fields in good])

    swapped = [list(fields) for fields in good]
    swapped[10], swapped[11] = swapped[11], swapped[10]
    write("states_not_rising.txt", "rows 11 and 12 in reverse order", swapped)

    flat = rows(frequency, [numpy.ones(ROWS, dtype=complex)] + vectors[1:])
    write("states_flat.txt", "an output that stays at 1", flat)


if __name__ == "__main__":
    main()
