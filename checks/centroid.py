"""Centroid check: every device of an array cell has its unit centroid within half a unit pitch of the array centre."""
import math
import os
import sys
from fractions import Fraction
from itertools import combinations

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from extract import Cell, CheckError, run, centroid  # noqa: E402


def squared(a, b):
    return (a[0] - b[0]) ** 2 + (a[1] - b[1]) ** 2


def key(net):
    return net.name or net.identity


# Labelled nets of one terminal, joined when a terminal reaches several
def names(nets):
    return "+".join(sorted(net.label() for net in nets))


def device_name(kind, terminals):
    found = dict((terminal, nets) for terminal, nets in terminals if terminal != "S/D")
    if kind == "npn13G2":
        return f"{kind} C={names(found['C'])} B={names(found['B'])}"
    if kind == "cap_cmim":
        return f"{kind} top={names(found['top'])} bottom={names(found['bottom'])}"
    strips = sorted({names(nets) for terminal, nets in terminals if terminal == "S/D"})
    return f"{kind} S/D={','.join(strips)}"


# A dummy has every terminal on one net, or every terminal unlabelled
def dummy(terminals):
    nets = [net for _, found in terminals for net in found]
    return len({key(net) for net in nets}) == 1 or not any(net.name for net in nets)


def check_array(cell, kind, units):
    if len(units) < 2:
        raise CheckError(f"cell {cell.name} holds a single {kind} unit, which is no array")
    points = [(unit.centre.x, unit.centre.y) for unit in units]
    pitch = min(squared(a, b) for a, b in combinations(points, 2))
    if pitch == 0:
        raise CheckError(f"two {kind} units of {cell.name} share the centre {units[0].where(cell.dbu)}")

    groups = {}
    dummies = 0
    for unit in units:
        terminals = cell.terminal_nets(unit)
        if dummy(terminals):
            dummies += 1
        else:
            groups.setdefault(device_name(kind, terminals), []).append(unit.centre)
    if not groups:
        raise CheckError(f"every {kind} unit of {cell.name} is a dummy")

    centre = centroid([point for members in groups.values() for point in members])
    offsets = sorted(((squared(centroid(members), centre), name) for name, members in groups.items()),
                     key=lambda item: (-item[0], item[1]))
    limit = Fraction(pitch, 4)
    half = cell.um(math.sqrt(limit))

    # Exactly half a pitch is off: a swap of two neighbouring units moves a small array's centroids that far
    off = [(offset, name) for offset, name in offsets if offset >= limit]
    for offset, name in off:
        print(f"centroid off: {name} {cell.um(math.sqrt(offset))} um off the array centre, limit {half} um")
    real = sum(len(members) for members in groups.values())
    if off:
        print(f"{cell.name}: {len(off)} of {len(groups)} {kind} devices off the array centre")
        return 1
    found = ", ".join(f"{name.split(' ', 1)[1]} {len(members)}" for name, members in sorted(groups.items()))
    worst, name = offsets[0]
    print(f"{cell.name}: {kind} array of {real} units and {dummies} dummies, pitch {cell.um(math.sqrt(pitch))} um, "
          f"units per device {found}; worst {name.split(' ', 1)[1]} {cell.um(math.sqrt(worst))} um off, limit {half} um")
    return 0


def main(path):
    cell = Cell(path)
    units = cell.npn_units() + cell.mos_units() + cell.cap_units()
    if not units:
        raise CheckError(f"cell {cell.name} holds no npn13G2, sg13_hv MOS or cap_cmim device")
    status = 0
    for kind in sorted({unit.kind for unit in units}):
        status |= check_array(cell, kind, [unit for unit in units if unit.kind == kind])
    return status


run("centroid", main, globals().get("gds"))
