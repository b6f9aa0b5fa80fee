#!/usr/bin/env python3
"""Wiring capacitance per net of extracted netlists, side by side."""
import argparse
import math
import re
import sys
from pathlib import Path


class WiringError(Exception):
    pass


VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnu]?)F?$", re.IGNORECASE)
SCALE = {"": 1e15, "u": 1e9, "n": 1e6, "p": 1e3, "f": 1.0}


def farads(text, where):
    """A SPICE capacitance (3.7e-15, 3.7f, 3.7fF) in fF."""
    match = VALUE.match(text)
    if not match:
        raise WiringError(f"{where}: '{text}' is not a capacitance")
    value = float(match.group(1)) * SCALE[match.group(2).lower()]
    if not math.isfinite(value) or value < 0:
        raise WiringError(f"{where}: '{text}' is not a capacitance")
    return value


def read(path):
    """Capacitors of one extracted subcircuit: {(net, net): fF}; a net to itself is refused."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WiringError(f"{path}: {error.strerror}") from None
    couplings = {}
    ends = 0
    for index, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path}:{index}"
        if words[0].lower() == ".ends":
            ends += 1
        if words[0][0] not in "cC":
            continue
        if len(words) != 4:
            raise WiringError(f"{where}: expected 'Cname net net value', got '{line.strip()}'")
        first, second = words[1], words[2]
        if first == second:
            raise WiringError(f"{where}: capacitor {words[0]} has both ends on {first}")
        pair = tuple(sorted((first, second)))
        couplings[pair] = couplings.get(pair, 0.0) + farads(words[3], where)
    if ends != 1:
        raise WiringError(f"{path}: expected one subcircuit, found {ends}")
    if not couplings:
        raise WiringError(f"{path}: no wiring capacitor")
    return couplings


def per_net(couplings):
    """Total capacitance on each net, every coupling counted on both of its nets."""
    nets = {}
    for (first, second), value in couplings.items():
        nets[first] = nets.get(first, 0.0) + value
        nets[second] = nets.get(second, 0.0) + value
    return nets


def largest(couplings):
    """The largest coupling between two nets."""
    return max(couplings.items(), key=lambda item: (item[1], item[0]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlists", nargs="+", metavar="NAME=NETLIST")
    parser.add_argument("--couplings", action="store_true", help="also list every coupling between two nets")
    parser.add_argument("--runs", help="not used; the tests pass it to every study script")
    arguments = parser.parse_args()
    try:
        columns = []
        for item in arguments.netlists:
            name, separator, path = item.partition("=")
            if not separator or not name or not path:
                raise WiringError(f"give NAME=NETLIST, got '{item}'")
            columns.append((name, read(path)))
        totals = [per_net(couplings) for _, couplings in columns]
        nets = sorted(set().union(*totals))
        print("| net | " + " | ".join(f"{name} (fF)" for name, _ in columns) + " |")
        print("|---|" + "---|" * len(columns))
        for net in nets:
            print(f"| {net} | " + " | ".join(f"{total[net]:.2f}" if net in total else "-" for total in totals) + " |")
        if arguments.couplings:
            pairs = sorted(set().union(*(couplings for _, couplings in columns)))
            print()
            print("| coupling | " + " | ".join(f"{name} (fF)" for name, _ in columns) + " |")
            print("|---|" + "---|" * len(columns))
            for pair in pairs:
                print(f"| {pair[0]}-{pair[1]} | " + " | ".join(
                    f"{couplings[pair]:.2f}" if pair in couplings else "-" for _, couplings in columns) + " |")
        for name, couplings in columns:
            pair, value = largest(couplings)
            print(f"{name}: wiring_fF = {sum(couplings.values()):.3f}, largest {pair[0]}-{pair[1]} {value:.2f} fF")
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
