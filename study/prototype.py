#!/usr/bin/env python3
# Seventh-order 0.05 degree equiripple-phase low-pass prototype and its sections

import math
import os
import sys

# One thread, because the BLAS pool costs more than these small solves
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ORDER = 7
RIPPLE = math.radians(0.05)
PAIRS = (ORDER - 1) // 2
POINTS = PAIRS * 2 + 2
GRID = 2000

# Comparison tolerances, relative to the recomputed figure. The table gives
# frequencies to three or four digits (rounding below 0.06%), so 1% only
# trips on a wrong digit. Q is given to two or three digits (rounding up to
# 0.74% for 0.68), hence the wider 2%.
FC_TOLERANCE = 0.01
Q_TOLERANCE = 0.02

SECTION_NAMES = ("low", "middle", "high")


class InputError(Exception):
    pass


class SolveError(Exception):
    pass


# Pole model
#
# The parameters are the real pole -a and the pairs -s_k +- j w_k, so the
# phase lag is a sum of arctangents and needs no unwrapping.

def split(x):
    return x[0], x[1:1 + PAIRS], x[1 + PAIRS:]


def lag(x, omega):
    real, sigma, imag = split(x)
    total = np.arctan(omega / real)
    for s, w in zip(sigma, imag):
        total = total + np.arctan((omega - w) / s) + np.arctan((omega + w) / s)
    return total


def error(x, omega):
    return omega - lag(x, omega)


def error_jacobian(x, omega):
    real, sigma, imag = split(x)
    jacobian = np.empty((len(omega), len(x)))
    jacobian[:, 0] = omega / (real ** 2 + omega ** 2)
    for k, (s, w) in enumerate(zip(sigma, imag)):
        below = omega - w
        above = omega + w
        jacobian[:, 1 + k] = below / (s ** 2 + below ** 2) + above / (s ** 2 + above ** 2)
        jacobian[:, 1 + PAIRS + k] = s / (s ** 2 + below ** 2) - s / (s ** 2 + above ** 2)
    return jacobian


def poles(x):
    real, sigma, imag = split(x)
    pairs = -sigma + 1j * imag
    return np.concatenate(([-real], pairs, np.conj(pairs)))


# Start from the Bessel filter, whose phase is maximally flat at a delay of 1 s
def bessel_start():
    coefficients = [math.factorial(2 * ORDER - k)
                    / (2 ** (ORDER - k) * math.factorial(k) * math.factorial(ORDER - k))
                    for k in range(ORDER, -1, -1)]
    roots = np.roots(coefficients)
    real = [-r.real for r in roots if abs(r.imag) < 1e-9]
    upper = sorted((r for r in roots if r.imag > 1e-9), key=lambda r: r.imag)
    return np.array(real + [-r.real for r in upper] + [r.imag for r in upper])


# Remez exchange
#
# On a fixed band edge, the error alternates with equal size at POINTS
# frequencies, the last of them the band edge itself.

def level(x, reference, size):
    signs = (-1.0) ** np.arange(len(reference))
    for _ in range(60):
        residual = error(x, reference) - signs * size
        if np.max(np.abs(residual)) < 1e-13:
            return x, size
        system = np.hstack((error_jacobian(x, reference), -signs[:, None]))
        try:
            step = np.linalg.solve(system, -residual)
        except np.linalg.LinAlgError:
            raise SolveError("the levelled equations became singular") from None

        # Far from the solution a full Newton step can throw a pole across
        # the axis, so no pole moves by more than a tenth in one step
        reach = np.max(np.abs(step[:-1]) / x)
        if reach > 0.1:
            step = step * 0.1 / reach
        x = x + step[:-1]
        size = size + step[-1]
    raise SolveError("the levelled equations did not converge")


def slope(x, omega):
    real, sigma, imag = split(x)
    delay = real / (real ** 2 + omega ** 2)
    for s, w in zip(sigma, imag):
        delay = delay + s / (s ** 2 + (omega - w) ** 2) + s / (s ** 2 + (omega + w) ** 2)
    return 1 - delay


def curvature(x, omega):
    real, sigma, imag = split(x)
    total = 2 * real * omega / (real ** 2 + omega ** 2) ** 2
    for s, w in zip(sigma, imag):
        for offset in (omega - w, omega + w):
            total = total + 2 * s * offset / (s ** 2 + offset ** 2) ** 2
    return total


# Extrema are bracketed on a coarse grid, then polished by Newton on the slope
def extrema(x, edge):
    omega = np.linspace(0.0, edge, GRID + 1)[1:]
    gradient = slope(x, omega)
    turns = np.nonzero(np.sign(gradient[:-1]) != np.sign(gradient[1:]))[0]
    low, high = omega[turns], omega[turns + 1]
    points = 0.5 * (low + high)
    for _ in range(30):
        moved = np.clip(points - slope(x, points) / curvature(x, points), low, high)
        settled = np.max(np.abs(moved - points), initial=0.0) < 1e-14 * edge
        points = moved
        if settled:
            break
    return np.append(points, edge)


def equiripple(x, edge, reference):
    size = 0.0
    for _ in range(60):
        x, size = level(x, reference, size)
        if np.any(split(x)[0] <= 0) or np.any(split(x)[1] <= 0):
            raise SolveError(f"a pole left the left half plane at band edge {edge:.4f}")
        found = extrema(x, edge)
        if len(found) != POINTS:
            raise SolveError(f"{len(found)} error extrema at band edge {edge:.4f}, expected {POINTS}")
        settled = np.max(np.abs(found - reference)) < 1e-7 * edge
        reference = found
        if settled:
            return level(x, reference, size) + (reference,)
    raise SolveError(f"the exchange did not settle at band edge {edge:.4f}")


def solve():
    x = bessel_start()
    edge = 4.0
    reference = np.sort(edge * np.cos(np.arange(POINTS) * np.pi / (2 * POINTS - 1)))

    # Widen the band until the ripple passes the target
    history = []
    while True:
        x, size, reference = equiripple(x, edge, reference)
        history.append((edge, math.log(abs(size))))
        if abs(size) > RIPPLE:
            break
        if edge > 20:
            raise SolveError("the ripple never reached 0.05 degree")
        edge += 0.5
        reference = reference * edge / reference[-1]

    # Secant on log ripple for the widest band at exactly 0.05 degree
    target = math.log(RIPPLE)
    (edge_a, log_a), (edge_b, log_b) = history[-2], history[-1]
    for _ in range(40):
        edge = edge_b + (target - log_b) * (edge_b - edge_a) / (log_b - log_a)
        reference = reference * edge / reference[-1]
        x, size, reference = equiripple(x, edge, reference)
        edge_a, log_a, edge_b, log_b = edge_b, log_b, edge, math.log(abs(size))
        if abs(log_b - target) < 1e-12:
            break
    else:
        raise SolveError("the band edge for 0.05 degree did not converge")

    check(x, edge)
    return x, edge


# Result checks
def check(x, edge):
    omega = np.linspace(0.0, edge, 100 * GRID + 1)
    worst = np.max(np.abs(error(x, omega)))
    if worst > RIPPLE * (1 + 1e-6):
        raise SolveError(f"phase error reaches {math.degrees(worst):.5f} degree inside the band")
    beyond = abs(error(x, edge * 1.001))
    if beyond <= RIPPLE:
        raise SolveError("the phase error stays inside the ripple beyond the band edge")
    if np.any(poles(x).real >= 0):
        raise SolveError("a pole is not in the left half plane")


def magnitude(x, omega):
    roots = poles(x)
    return float(np.prod(np.abs(roots)) / np.prod(np.abs(1j * omega - roots)))


def corner(x, edge):
    low, high = 0.0, edge
    if magnitude(x, high) >= 1 / math.sqrt(2):
        raise SolveError("no -3 dB point inside the band")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if magnitude(x, middle) > 1 / math.sqrt(2):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# Sections, ordered by Q
def sections(x, corner_frequency):
    real, sigma, imag = split(x)
    rows = [("real", 1, real, real / corner_frequency, None)]
    pairs = []
    for s, w in zip(sigma, imag):
        natural = math.hypot(s, w)
        pairs.append((natural, natural / corner_frequency, natural / (2 * s)))
    pairs.sort(key=lambda pair: pair[2])
    for name, (natural, normalised, quality) in zip(SECTION_NAMES, pairs):
        rows.append((name, 2, natural, normalised, quality))
    return rows


def report(x, edge, corner_frequency, rows):
    print("Seventh-order all-pole low-pass, phase within +-0.05 degree of linear phase")
    print(f"delay normalisation: linear phase of 1 s, band edge {edge:.5f} rad/s, "
          f"-3 dB at {corner_frequency:.5f} rad/s")
    print(f"-3 dB normalisation (as in thesis table 5.1): band edge {edge / corner_frequency:.5f}")
    print()
    print("poles, -3 dB frequency = 1 rad/s")
    for root in sorted(poles(x) / corner_frequency, key=lambda r: (abs(r.imag), r.imag)):
        if abs(root.imag) < 1e-12:
            print(f"  {root.real:9.5f}")
        elif root.imag > 0:
            print(f"  {root.real:9.5f} +- j{root.imag:.5f}")
    print()
    print(f"{'section':8} {'order':>5} {'w0 (delay 1 s)':>15} {'fc (-3 dB = 1)':>15} {'Q':>8}")
    for name, order, natural, normalised, quality in rows:
        q_text = "-" if quality is None else f"{quality:.4f}"
        print(f"{name:8} {order:5d} {natural:15.5f} {normalised:15.5f} {q_text:>8}")


# Table input
def number(text, path, line, what):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{path} line {line}: {what} '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise InputError(f"{path} line {line}: {what} '{text}' must be a positive number")
    return value


def read_table(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as problem:
        raise InputError(f"cannot read {path}: {problem}") from None

    header = None
    rows = []
    for line, text in enumerate(lines, 1):
        text = text.strip()
        if not text or text.startswith("#"):
            continue
        fields = [field.strip() for field in text.split(",")]
        if header is None:
            if fields != ["order", "fc", "q"]:
                raise InputError(f"{path} line {line}: header must be 'order,fc,q', got '{text}'")
            header = line
            continue
        if len(fields) != 3:
            raise InputError(f"{path} line {line}: expected 3 fields, got {len(fields)} in '{text}'")
        order, fc, quality = fields
        if order == "1":
            if quality:
                raise InputError(f"{path} line {line}: a first-order row has no Q, got '{quality}'")
            rows.append((line, 1, number(fc, path, line, "fc"), None))
        elif order == "2":
            if not quality:
                raise InputError(f"{path} line {line}: a second-order row needs a Q")
            rows.append((line, 2, number(fc, path, line, "fc"), number(quality, path, line, "Q")))
        else:
            raise InputError(f"{path} line {line}: order must be 1 or 2, got '{order}'")

    if header is None:
        raise InputError(f"{path}: no header line 'order,fc,q'")
    counts = [sum(1 for row in rows if row[1] == order) for order in (1, 2)]
    if counts != [1, PAIRS]:
        raise InputError(f"{path}: expected 1 first-order and {PAIRS} second-order rows, "
                         f"got {counts[0]} and {counts[1]}")
    return rows


# Comparison
#
# The first-order row goes with the real pole and the second-order rows, in
# file order, with the sections in ascending Q. A table listed in another
# order fails rather than being sorted into agreement.

def compare(path, table, rows):
    real = [row for row in table if row[1] == 1]
    pairs = [row for row in table if row[1] == 2]
    matched = list(zip(real + pairs, rows))

    figures = []
    for (line, _, fc, quality), (name, _, _, normalised, computed_q) in matched:
        figures.append((line, name, "fc", fc, normalised, FC_TOLERANCE))
        if quality is not None:
            figures.append((line, name, "Q", quality, computed_q, Q_TOLERANCE))

    print()
    print(f"comparison with {path}")
    print(f"{'line':>4} {'section':8} {'figure':6} {'table':>8} {'recomputed':>10} "
          f"{'deviation':>9} {'tolerance':>9}")
    offs = []
    worst = None
    for line, name, figure, given, computed, tolerance in figures:
        deviation = given / computed - 1
        off = abs(deviation) > tolerance
        print(f"{line:4d} {name:8} {figure:6} {given:8g} {computed:10.5f} "
              f"{100 * deviation:+8.2f}% {100 * tolerance:8.0f}%{'  off' if off else ''}")
        share = abs(deviation) / tolerance
        if worst is None or share > worst[0]:
            worst = (share, line, name, figure, deviation, tolerance)
        if off:
            offs.append(f"{path} line {line} ({name}): {figure} {given:g} is "
                        f"{100 * deviation:+.2f}% off the recomputed {computed:.5f}, "
                        f"tolerance {100 * tolerance:.0f}%")

    # Worst relative to its own tolerance, since fc and Q have different ones
    _, line, name, figure, deviation, tolerance = worst
    largest = (f"worst {100 * deviation:+.2f}% against {100 * tolerance:.0f}% "
               f"({figure} on line {line}, {name})")
    if offs:
        for text in offs:
            print(text, file=sys.stderr)
        print(f"compare: {len(offs)} of {len(figures)} figures off, {largest}", file=sys.stderr)
        return 1
    print(f"compare: {len(figures)} figures within tolerance, {largest}")
    return 0


def main(arguments):
    if not arguments:
        path = None
    elif len(arguments) == 2 and arguments[0] == "--compare":
        path = arguments[1]
    else:
        raise InputError(f"usage: prototype.py [--compare FILE], got '{' '.join(arguments)}'")

    # Read the table before the solve, so a bad file fails at once
    table = None if path is None else read_table(path)

    x, edge = solve()
    corner_frequency = corner(x, edge)
    rows = sections(x, corner_frequency)
    report(x, edge, corner_frequency, rows)
    if path is None:
        return 0
    return compare(path, table, rows)


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except InputError as problem:
        print(f"prototype: {problem}", file=sys.stderr)
        sys.exit(2)
    except SolveError as problem:
        print(f"prototype: the solve failed: {problem}", file=sys.stderr)
        sys.exit(3)
