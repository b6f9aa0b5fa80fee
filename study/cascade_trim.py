#!/usr/bin/env python3
"""Trim of the cascade's capacitors on its own group delay, and their units.

    cascade_trim.py trim BASE SIZES OUT [--corners tt,slow_cold,fast_hot] [--iterations 4]
    cascade_trim.py units SIZES

BASE is the folder of `signoff sim signoff/cascade7.toml ac --schematic --samples 0` at those
corners. SIZES is JSON, {"pole": {"C": [count, unit_um]}, "low": {"C1": [...], "C2": [...]}, ...}.
trim reruns each corner's deck with the seven node capacitances changed (each node's unit size)
and fits them, Gauss-Newton, to a flat delay up to twice fc at every corner with fc at 10 MHz at
the first. units gives each section one unit size on the 10 nm grid, the one nearest 8 um whose unit counts
come within 0.2% of every trimmed capacitance.
"""
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy  # noqa: E402

# the ac bench's reader and -3 dB frequency
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
import cascade7_fit  # noqa: E402

NODES = (("pole", "C", "CP"), ("low", "C1", "CL1"), ("low", "C2", "CL2"), ("middle", "C1", "CM1"),
         ("middle", "C2", "CM2"), ("high", "C1", "CH1"), ("high", "C2", "CH2"))
TARGET_HZ = 10e6
FC_WEIGHT = 3.0
GRID = 60
STEP = 0.01
REACH = 0.05
PARALLEL = 3

# Units near the section's 8.2 um, within 0.2% of every trimmed capacitance
PREFERRED_UM = 8.0
TOLERANCE = 0.002

# cap_cmim of the kit at typical: 1.5 fF/um2 and 0.04 fF/um of edge
AREA_FF = 1.5
EDGE_FF = 0.04


class TrimError(Exception):
    pass


def unit_ff(size):
    return AREA_FF * size * size + 4 * EDGE_FF * size


def size_for(capacitance_ff):
    return (-4 * EDGE_FF + math.sqrt(16 * EDGE_FF ** 2 + 4 * AREA_FF * capacitance_ff)) / (2 * AREA_FF)


def read_sizes(path):
    try:
        sizes = json.load(open(path))
        return numpy.array([float(sizes[section][node][1]) for section, node, _ in NODES]), sizes
    except (OSError, ValueError, KeyError, IndexError, TypeError) as error:
        raise TrimError(f"{path}: no sizes of the seven capacitor nodes ({error})") from None


def read_counts(layout, path):
    try:
        return [int(layout[section][node][0]) for section, node, _ in NODES]
    except (OSError, ValueError, KeyError, IndexError, TypeError) as error:
        raise TrimError(f"{path}: no sizes of the seven capacitor nodes ({error})") from None


def run(base, out, tag, corner, sizes, counts):
    source = os.path.join(base, "spec", "ac", corner)
    init = os.path.join(base, "spice", ".spiceinit")
    for needed in (os.path.join(source, "cells.spice"), os.path.join(source, "run.sp"), init):
        if not os.path.isfile(needed):
            raise TrimError(f"no {needed}")
    folder = os.path.join(out, f"{tag}_{corner}")
    os.makedirs(folder, exist_ok=True)
    cells = open(os.path.join(source, "cells.spice")).read()
    for (_, _, prefix), size, count in zip(NODES, sizes, counts):
        # the same capacitance on however many units the base netlist draws
        drawn = {side: len(re.findall(rf"^X{prefix}{side}\[\d+\] .* cap_cmim", cells, flags=re.M))
                 for side in "PN"}
        if drawn["P"] != drawn["N"]:
            raise TrimError(f"{source}/cells.spice has {drawn['P']} units X{prefix}P and {drawn['N']} X{prefix}N")
        size = size_for(count * unit_ff(size) / drawn["P"]) if drawn["P"] else size
        cells, found = re.subn(rf"^(X{prefix}[PN]\[\d+\] .* cap_cmim) w=\S+ l=\S+",
                               rf"\g<1> w={size:.5f}e-6 l={size:.5f}e-6", cells, flags=re.M)
        if not found:
            raise TrimError(f"{source}/cells.spice has no cap_cmim units X{prefix}P or X{prefix}N")
    open(os.path.join(folder, "cells.spice"), "w").write(cells)
    shutil.copy(os.path.join(source, "run.sp"), folder)
    shutil.copy(init, os.path.join(folder, ".spiceinit"))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True)
    states = os.path.join(folder, "cascade7_states.txt")
    if done.returncode or not os.path.isfile(states):
        raise TrimError(f"ngspice failed in {folder}")
    try:
        frequency, response, _ = cascade7_fit.read(states)
        fc = cascade7_fit.minus_3db(frequency, numpy.abs(response))
    except cascade7_fit.FitError as error:
        raise TrimError(f"{folder}: {error}") from None
    delay = -numpy.gradient(numpy.unwrap(numpy.angle(response)), 2 * math.pi * frequency)
    grid = numpy.linspace(0.5e6, 2 * fc, GRID)
    return fc, 100 * (numpy.interp(grid, frequency, delay) - delay[0]) / delay[0]


def evaluate(base, out, tag, corners, sizes, counts):
    with ThreadPoolExecutor(PARALLEL) as pool:
        return list(pool.map(lambda corner: run(base, out, tag, corner, sizes, counts), corners))


def residual(results):
    deviations = [deviation for _, deviation in results]
    return numpy.concatenate(deviations + [[FC_WEIGHT * 100 * (results[0][0] / TARGET_HZ - 1)]])


def report(tag, corners, results, sizes):
    parts = [f"{corner} fc {fc / 1e6:.3f} gd {numpy.max(numpy.abs(dev)):.2f}"
             for corner, (fc, dev) in zip(corners, results)]
    print(f"{tag}: " + " ".join(parts) + f" sizes {numpy.round(sizes, 4).tolist()}", flush=True)


def trim(base, path, out, corners, iterations):
    sizes, layout = read_sizes(path)
    counts = read_counts(layout, path)
    for iteration in range(iterations):
        results = evaluate(base, out, f"i{iteration}", corners, sizes, counts)
        start = residual(results)
        report(f"iteration {iteration}", corners, results, sizes)
        columns = []
        for k in range(len(sizes)):
            moved = sizes.copy()
            moved[k] += STEP * sizes[k]
            columns.append((residual(evaluate(base, out, f"i{iteration}_d{k}", corners, moved, counts)) - start)
                           / (STEP * sizes[k]))
        jacobian = numpy.array(columns).T
        damping = 1e-2 * numpy.trace(jacobian.T @ jacobian) / len(sizes)
        step = numpy.linalg.solve(jacobian.T @ jacobian + damping * numpy.eye(len(sizes)), -jacobian.T @ start)
        sizes = sizes + numpy.clip(step, -REACH * sizes, REACH * sizes)
    report("trimmed", corners, evaluate(base, out, "trimmed", corners, sizes, counts), sizes)
    for (section, node, _), size in zip(NODES, sizes):
        layout[section][node][1] = round(float(size), 4)
    print(json.dumps(layout))


def units(path):
    sizes, layout = read_sizes(path)
    targets = {}
    for (section, node, _), size in zip(NODES, sizes):
        targets.setdefault(section, {})[node] = layout[section][node][0] * unit_ff(size)
    for section, nodes in targets.items():
        best = None
        for count in range(4, 65):
            first = next(iter(nodes))
            size = round(size_for(nodes[first] / count), 2)
            if not 5.0 <= size <= 10.5:
                continue
            counts = {node: max(1, round(value / unit_ff(size))) for node, value in nodes.items()}
            error = max(abs(counts[node] * unit_ff(size) / value - 1) for node, value in nodes.items())
            key = (error > TOLERANCE, abs(size - PREFERRED_UM), error)
            if best is None or key < best[0]:
                best = (key, size, counts, error)
        if best is None:
            raise TrimError(f"no unit size from 5 to 10.5 um fits the {section} section")
        _, size, counts, error = best
        print(f"{section}: {size:.2f} um, " + ", ".join(f"{node} {n}" for node, n in counts.items())
              + f", largest error {100 * error:.2f}%")


def main(argv):
    try:
        if len(argv) >= 4 and argv[0] == "trim":
            corners, iterations = ["tt", "slow_cold", "fast_hot"], 4
            rest = argv[4:]
            while rest:
                if rest[0] == "--corners" and len(rest) > 1:
                    corners = rest[1].split(",")
                elif rest[0] == "--iterations" and len(rest) > 1 and rest[1].isdigit():
                    iterations = int(rest[1])
                else:
                    raise TrimError(f"unknown option {rest[0]}")
                rest = rest[2:]
            trim(argv[1], argv[2], argv[3], corners, iterations)
        elif len(argv) == 2 and argv[0] == "units":
            units(argv[1])
        else:
            raise TrimError("usage: cascade_trim.py trim BASE SIZES OUT [--corners LIST] [--iterations N]"
                            " | units SIZES")
    except TrimError as error:
        sys.exit(f"cascade_trim: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
