#!/usr/bin/env python3
"""Section order and group-delay budget of the seventh-order cascade."""

import argparse
import itertools
import math
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import prototype  # noqa: E402

FC_MHZ = 10.0
PROTOTYPE_NAMES = {"real": "pole"}
SCHEMATIC_ORDER = ("pole", "low", "middle", "high")
MAX_SECTIONS = 6

# Frequency grids, relative to fc
PEAK_GRID = np.concatenate(([0.0], np.logspace(-3, 1, 4001)))
BAND = 2.0
DELAY_POINTS = 2001
REFINE_POINTS = 401

# Perturbations of the sensitivity table, in %
F0_STEPS = (-2, -1, 1, 2)
Q_STEPS = (-9, -5, -2, 2, 5, 9)
ADDED_DELAYS_NS = (1, 2, 5)
INPUT_LAGS_NS = (1, 2, 5)
COMMON_F0_STEP = 5
COMMON_Q_STEPS = (-2, 2)

# Shares of the 5% group-delay row, in points of %
ROW = 5.0
SHARES = (("prototype", 0.6), ("corners", 1.5), ("mismatch", 2.0), ("boost", 0.9))

# Spread of the schematic section under mismatch at 16 instances per Q-setting junction
# (Q sigma 0.0341 on 1.0226, fc sigma 0.526 MHz on 31.38 MHz at tt)
SECTION_Q_SIGMA = 0.0341 / 1.0226
SECTION_F0_SIGMA = 0.526 / 31.38
SECTION_INSTANCES = 16
SAMPLES = 20
SEEDS = (1, 2, 3, 4)


# One error type with the prototype's table reader, whose positive-number parse is shared
InputError = prototype.InputError


# Sections
#
# A section is (name, f0 relative to fc, Q), Q None for the real pole.

def prototype_sections():
    x, edge = prototype.solve()
    rows = prototype.sections(x, prototype.corner(x, edge))
    return [(PROTOTYPE_NAMES.get(name, name), float(normalised), None if quality is None else float(quality))
            for name, _, _, normalised, quality in rows]


def read_sections(path):
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as problem:
        raise InputError(f"cannot read {path}: {problem}") from None

    header = False
    sections = []
    for line, text in enumerate(lines, 1):
        text = text.strip()
        if not text or text.startswith("#"):
            continue
        fields = [field.strip() for field in text.split(",")]
        if not header:
            if fields != ["section", "f0", "q"]:
                raise InputError(f"{path} line {line}: header must be 'section,f0,q', got '{text}'")
            header = True
            continue
        if len(fields) != 3:
            raise InputError(f"{path} line {line}: expected 3 fields, got {len(fields)} in '{text}'")
        name, f0, quality = fields
        if not name:
            raise InputError(f"{path} line {line}: no section name")
        if name in [section[0] for section in sections]:
            raise InputError(f"{path} line {line}: section '{name}' given twice")
        quality = prototype.number(quality, path, line, "Q") if quality else None
        sections.append((name, prototype.number(f0, path, line, "f0"), quality))

    if not header:
        raise InputError(f"{path}: no header line 'section,f0,q'")
    if not 1 <= len(sections) <= MAX_SECTIONS:
        raise InputError(f"{path}: expected 1 to {MAX_SECTIONS} sections, got {len(sections)}")
    return sections


# State responses
#
# Linearised, with equal gains per integrator: s x1 = g1 (u - x2), s x2 = g2 (x1 - x2),
# so g1 = w0 Q and g2 = w0/Q. The real pole is s x = p (u - x).

def states(section, s):
    name, f0, quality = section
    if quality is None:
        out = f0 / (s + f0)
        return [("X", out)], out
    g1, g2 = f0 * quality, f0 / quality
    denominator = s * s + g2 * s + g1 * g2
    out = g1 * g2 / denominator
    return [("X1", g1 * (s + g2) / denominator), ("X2", out)], out


def cascade(order, s):
    """Every state over the filter input, in order, and the filter's output."""
    ahead = np.ones_like(s)
    rows = []
    for section in order:
        nodes, out = states(section, s)
        for node, response in nodes:
            rows.append((section[0], node, ahead * response))
        ahead = ahead * out
    return rows, ahead


def peaks(order):
    rows, _ = cascade(order, 1j * PEAK_GRID)
    found = []
    for name, node, response in rows:
        size = np.abs(response)
        index = int(np.argmax(size))
        found.append((name, node, float(size[index]), float(PEAK_GRID[index])))
    return found


def largest(found):
    return max(found, key=lambda row: row[2])


# Least largest peak over every order; on a tie the first enumerated stays
def choose(sections):
    table = []
    for order in itertools.permutations(sections):
        table.append((order, largest(peaks(order))))
    best = min(table, key=lambda row: row[1][2])
    return table, best


def names(order):
    return ", ".join(section[0] for section in order)


def print_peaks(order):
    found = peaks(order)
    print(f"order {names(order)}")
    print(f"{'section':8} {'node':4} {'peak':>7} {'at f/fc':>8}")
    for name, node, size, where in found:
        print(f"{name:8} {node:4} {size:7.4f} {where:8.3f}")
    name, node, size, _ = largest(found)
    print(f"largest {size:.4f} ({name} {node})")
    print()


def report_order(sections, listed):
    print(f"State peaks over the filter input, 0 to {PEAK_GRID[-1]:g} fc")
    print()
    print_peaks(listed)
    print_peaks(tuple(reversed(listed)))

    table, best = choose(sections)
    print("largest peak of every order")
    width = max(len(names(order)) for order, _ in table)
    for order, (name, node, size, where) in table:
        print(f"{names(order):{width}} {size:7.4f} {name} {node} at {where:.3f} fc")
    order, (name, node, size, _) = best
    print()
    print(f"least largest peak: {names(order)}, {size:.4f} ({name} {node})")


# Group delay
#
# Poles in rad/s at the given fc. Each pole -a + jb adds a/(a^2 + (w - b)^2) to the delay.

def poles(sections, fc_hz):
    scale = 2 * math.pi * fc_hz
    found = []
    for _, f0, quality in sections:
        if quality is None:
            found.append(complex(-f0 * scale))
        else:
            found.extend(np.roots([1.0, f0 * scale / quality, (f0 * scale) ** 2]).astype(complex))
    return np.array(found)


def delay(roots, omega):
    omega = np.asarray(omega, dtype=float)
    total = np.zeros_like(omega)
    for root in roots:
        total = total - root.real / (root.real ** 2 + (omega - root.imag) ** 2)
    return total


def magnitude(roots, omega):
    omega = np.asarray(omega, dtype=float)
    return np.abs(np.prod(roots) / np.prod(1j * omega[..., None] - roots, axis=-1))


def corner(roots, fc_hz):
    scale = 2 * math.pi * fc_hz
    omega = scale * np.logspace(-2, 1, 3001)
    below = np.nonzero(magnitude(roots, omega) < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise InputError("no -3 dB point between 0.01 fc and 10 fc")
    low, high = omega[below[0] - 1], omega[below[0]]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if magnitude(roots, middle) >= 1 / math.sqrt(2):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def deviation(roots, fc_hz, added=0.0):
    """DC delay, largest deviation up to 2 fc in % of it (signed) and its frequency in Hz.

    The band edge is twice the filter's own -3 dB frequency, as the group-delay row reads it.
    """
    top = BAND * corner(roots, fc_hz)
    omega = np.linspace(0.0, top, DELAY_POINTS)
    dc = float(delay(roots, 0.0)) + added
    share = (delay(roots, omega) + added - dc) / dc
    index = int(np.argmax(np.abs(share)))
    step = omega[1]
    fine = np.linspace(max(omega[index] - step, 0.0), min(omega[index] + step, top), REFINE_POINTS)
    share = (delay(roots, fine) + added - dc) / dc
    index = int(np.argmax(np.abs(share)))
    return dc, 100 * float(share[index]), fine[index] / (2 * math.pi)


# Name None moves every section
def moved(sections, name, f0_step=0.0, q_step=0.0):
    result = []
    for section, f0, quality in sections:
        if name is None or section == name:
            f0 = f0 * (1 + f0_step / 100)
            if quality is not None:
                quality = quality * (1 + q_step / 100)
        result.append((section, f0, quality))
    return result


def figure(sections, fc_hz, added=0.0):
    return abs(deviation(poles(sections, fc_hz), fc_hz, added)[1])


def sensitivities(sections, fc_hz):
    """Label, poles and added delay of every row of the sensitivity table."""
    rows = []
    for name, _, quality in sections:
        for step in F0_STEPS:
            rows.append((f"{name} f0 {step:+d}%", moved(sections, name, f0_step=step), 0.0))
        if quality is not None:
            for step in Q_STEPS:
                rows.append((f"{name} Q {step:+d}%", moved(sections, name, q_step=step), 0.0))
    rows.append((f"every f0 {COMMON_F0_STEP:+d}%", moved(sections, None, f0_step=COMMON_F0_STEP), 0.0))
    for step in COMMON_Q_STEPS:
        rows.append((f"every Q {step:+d}%", moved(sections, None, q_step=step), 0.0))
    rows = [(label, poles(changed, fc_hz), added) for label, changed, added in rows]

    roots = poles(sections, fc_hz)
    for extra in ADDED_DELAYS_NS:
        rows.append((f"added delay {extra} ns", roots, extra * 1e-9))
    for lag in INPUT_LAGS_NS:
        rows.append((f"input lag {lag} ns", np.append(roots, -1e9 / lag), 0.0))
    return rows


def report_delay(sections, fc_hz):
    roots = poles(sections, fc_hz)
    dc, share, where = deviation(roots, fc_hz)
    print(f"Group delay at fc = {fc_hz / 1e6:g} MHz, closed form")
    print(f"DC delay {dc * 1e9:.3f} ns, largest deviation up to 2 fc {share:+.3f}% at {where / 1e6:.2f} MHz")
    print()
    print(f"{'change':22} {'deviation':>9} {'change':>8} {'at MHz':>7} {'fc/fc0':>7}")
    fc_base = corner(roots, fc_hz)
    for label, changed, added in sensitivities(sections, fc_hz):
        _, signed, at = deviation(changed, fc_hz, added)
        print(f"{label:22} {signed:+8.3f}% {abs(signed) - abs(share):+8.3f} {at / 1e6:7.2f} "
              f"{corner(changed, fc_hz) / fc_base:7.4f}")


# Budget
#
# A share is the rise of the figure above the prototype's own. Each allowance is the
# largest move of one figure alone, in each direction, that stays inside its share.

def allowance(sections, fc_hz, limit, name, kind, sign):
    def inside(step):
        if kind == "f0":
            changed = moved(sections, name, f0_step=sign * step)
        else:
            changed = moved(sections, name, q_step=sign * step)
        return figure(changed, fc_hz) <= limit

    low, high = 0.0, 1.0
    while inside(high):
        high *= 2
        if high > 64:
            return math.inf
    for _ in range(40):
        middle = 0.5 * (low + high)
        if inside(middle):
            low = middle
        else:
            high = middle
    return low


def draws(sections, generator):
    return [(generator.standard_normal(), generator.standard_normal() if quality is not None else 0.0)
            for _, _, quality in sections]


def sample(sections, draw, scale):
    result = []
    for (name, f0, quality), (f0_draw, q_draw) in zip(sections, draw):
        f0 = f0 * (1 + scale * SECTION_F0_SIGMA * f0_draw)
        if quality is not None:
            quality = quality * (1 + scale * SECTION_Q_SIGMA * q_draw)
        result.append((name, f0, quality))
    return result


def worst(sections, fc_hz, samples, scale):
    return max(figure(sample(sections, draw, scale), fc_hz) for draw in samples)


def report_budget(sections, fc_hz):
    base = figure(sections, fc_hz)
    print(f"Split of the {ROW:g}% group-delay row, prototype at {base:.3f}%")
    print()
    print(f"{'share':10} {'points':>6}")
    for name, points in SHARES:
        print(f"{name:10} {points:6.2f}")
    total = sum(points for _, points in SHARES)
    print(f"{'total':10} {total:6.2f}")
    shares = dict(SHARES)
    if total > ROW + 1e-9:
        raise InputError(f"the shares add up to {total:g}, above the {ROW:g}% row")
    if base > shares["prototype"]:
        raise InputError(f"the prototype's {base:.3f}% is above its share of {shares['prototype']:g}")

    print()
    print("allowance of one figure alone, in %, for each share above the prototype's figure")
    header = f"{'figure':12}"
    for name, _ in SHARES[1:]:
        header += f" {name + ' low':>13} {name + ' high':>13}"
    print(header)
    rows = [(name, kind) for name, _, quality in sections
            for kind in (("f0", "Q") if quality is not None else ("f0",))]
    for name, kind in rows + [(None, "Q")]:
        line = f"{(name or 'every') + ' ' + kind:12}"
        for share, points in SHARES[1:]:
            for sign in (-1, 1):
                step = allowance(sections, fc_hz, base + points, name, kind, sign)
                line += f" {sign * step:+13.2f}"
        print(line)

    # Mismatch spread that fits a share, the kit's area spread falling as 1/sqrt(instances)
    ceiling = ROW - shares["prototype"]
    print()
    print(f"every section at a scale of the proof section's spread (f0 sigma {100 * SECTION_F0_SIGMA:.2f}%, "
          f"Q sigma {100 * SECTION_Q_SIGMA:.2f}%), {SAMPLES} samples a seed")
    print(f"{'seed':>4} {'worst at 1':>10} {'scale for ' + format(shares['mismatch'], 'g'):>14} "
          f"{'junction':>9} {'scale for ' + format(ceiling, 'g'):>14} {'junction':>9}")
    for seed in SEEDS:
        generator = np.random.default_rng(seed)
        samples = [draws(sections, generator) for _ in range(SAMPLES)]
        line = f"{seed:4d} {worst(sections, fc_hz, samples, 1.0):9.3f}%"
        for points in (shares["mismatch"], ceiling):
            scale = fitting(sections, fc_hz, samples, base + points)
            line += f" {scale:14.3f} {SECTION_INSTANCES / scale ** 2:9.0f}"
        print(line)


def fitting(sections, fc_hz, samples, limit):
    low, high = 0.0, 1.0
    if worst(sections, fc_hz, samples, high) <= limit:
        return high
    for _ in range(30):
        middle = 0.5 * (low + high)
        if worst(sections, fc_hz, samples, middle) <= limit:
            low = middle
        else:
            high = middle
    return low


# Command line
def frequency(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"fc '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"fc '{text}' must be a positive number of MHz")
    return value


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise InputError(f"{message}\n{self.format_usage().strip()}")


def parse(arguments):
    parser = Parser(prog="cascade.py", description="Section order and group-delay budget of the cascade")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)
    order = commands.add_parser("order", help="state peaks of every section order")
    order.add_argument("--sections", metavar="FILE", help="section,f0,q table instead of the prototype")
    for name, text in (("delay", "closed-form group delay and its sensitivities"),
                       ("budget", "split of the group-delay row and its allowances")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--fc", type=frequency, default=FC_MHZ, metavar="MHZ", help="-3 dB frequency")
    return parser.parse_args(arguments)


def main(arguments):
    options = parse(arguments)
    if options.command == "order":
        if options.sections:
            sections = read_sections(options.sections)
            listed = tuple(sections)
        else:
            sections = prototype_sections()
            listed = tuple(sorted(sections, key=lambda section: SCHEMATIC_ORDER.index(section[0])))
        report_order(sections, listed)
    elif options.command == "delay":
        report_delay(prototype_sections(), options.fc * 1e6)
    else:
        report_budget(prototype_sections(), options.fc * 1e6)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except InputError as problem:
        print(f"cascade: {problem}", file=sys.stderr)
        sys.exit(2)
    except prototype.SolveError as problem:
        print(f"cascade: the prototype solve failed: {problem}", file=sys.stderr)
        sys.exit(3)
