"""Guard check: every npn13G2 and sg13_hv MOS of a built GDS lies inside a closed p+ ring on the guard net."""
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from extract import Cell, CheckError, run  # noqa: E402


def holes(ring):
    for index in range(ring.holes()):
        yield pya.Region(pya.Polygon(list(ring.each_point_hole(index))))


# A ring is tied when one of its contacts reaches a net labelled with the guard net
def tied(cell, ring, net):
    for contact in cell.regions["Cont"].overlapping(pya.Region(ring)).each():
        if net in cell.label_names(cell.net("Cont", contact.bbox().center())):
            return True
    return False


def main(path, net):
    if not net:
        raise CheckError("the guard net name is empty")
    cell = Cell(path)
    devices = sorted(cell.npn_units() + cell.mos_units(), key=lambda unit: (unit.centre.x, unit.centre.y))
    if not devices:
        caps = cell.cap_units()
        if not caps:
            raise CheckError(f"cell {cell.name} holds no npn13G2, sg13_hv MOS or cap_cmim device")
        print(f"{cell.name}: nothing to guard, {len(caps)} cap_cmim and no npn13G2 or sg13_hv MOS")
        return 0

    spaces = [space for ring in cell.ptap.each() if ring.holes() and tied(cell, ring, net) for space in holes(ring)]
    missing = [unit for unit in devices if not any((unit.footprint - space).is_empty() for space in spaces)]
    for unit in missing:
        print(f"guard ring missing: {unit.kind} at {unit.where(cell.dbu)}")

    kinds = {}
    for unit in devices:
        kinds[unit.kind] = kinds.get(unit.kind, 0) + 1
    counts = ", ".join(f"{kind} {count}" for kind, count in kinds.items())
    total = f"{len(devices)} device{'s' if len(devices) > 1 else ''} ({counts})"
    if missing:
        print(f"{cell.name}: {len(missing)} of {total} outside a closed {net} ring")
        return 1
    print(f"{cell.name}: {total} inside a closed {net} ring")
    return 0


run("guard", main, globals().get("gds"), globals().get("net", "VSS"))
