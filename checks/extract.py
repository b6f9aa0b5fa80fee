"""Devices and port-labelled nets of a built GDS, shared by the project's layout checks."""
import os
import sys
from fractions import Fraction

import pya

# GDS layer and datatype, as in the kit's layer table
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "TRANS": (26, 0),
    "NWell": (31, 0),
    "EmWind": (33, 0),
    "MIM": (36, 0),
    "ThickGateOx": (44, 0),
    "Vmim": (129, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
METALS = [name for name in STACK if "Metal" in name]
PORT_DATATYPE = 25


class CheckError(Exception):
    """The check cannot judge this input."""


class Unit:
    """One device instance: kind, centre in database units, footprint region and terminal probes."""

    def __init__(self, kind, centre, footprint):
        self.kind = kind
        self.centre = centre
        self.footprint = footprint
        self.terminals = []

    def where(self, dbu):
        return f"({self.centre.x * dbu:.3f}, {self.centre.y * dbu:.3f}) um"


class Net:
    """A traced net: identity for comparing, name from its port labels ('' when unlabelled)."""

    def __init__(self, identity, name):
        self.identity = identity
        self.name = name

    def label(self):
        return self.name or "unlabelled"


def read_gds(path):
    """The layout of a GDS and its single top cell."""
    if not path:
        raise CheckError("no GDS given, use -rd gds=PATH")
    if not os.path.isfile(path):
        raise CheckError(f"{path} is missing")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path} is not a readable GDS: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"{path} must hold exactly one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


class Cell:
    """The single top cell of a GDS, flattened, with its layers as merged regions."""

    def __init__(self, path):
        self.layout, self.top = read_gds(path)
        self.name = self.top.name
        self.dbu = self.layout.dbu
        if self.top.bbox().empty():
            raise CheckError(f"cell {self.name} in {path} is empty")
        self.top.flatten(-1, True)

        self.index = {}
        self.regions = {}
        for name, (layer, datatype) in LAYERS.items():
            self.index[name] = self.layout.layer(layer, datatype)
            self.regions[name] = pya.Region(self.top.begin_shapes_rec(self.index[name])).merged()
        self.ptap = (self.regions["Activ"] & self.regions["pSD"]).not_(self.regions["NWell"]).merged()
        self._trace()

    # Connectivity from p+ taps and gate poly through Cont and the metal stack, named by port labels
    def _trace(self):
        self.netlist = pya.LayoutToNetlist(pya.RecursiveShapeIterator(self.layout, self.top, []))
        self.probes = {}
        for name in ["Cont", "GatPoly", "Activ", "pSD", "NWell"] + STACK:
            self.probes[name] = self.netlist.make_layer(self.index[name], name)
        tap = (self.probes["Activ"] & self.probes["pSD"]) - self.probes["NWell"]
        self.netlist.register(tap, "ptap")
        self.probes["ptap"] = tap
        for name in ["ptap", "GatPoly"] + STACK:
            self.netlist.connect(self.probes[name])
        self.netlist.connect(self.probes["ptap"], self.probes["Cont"])
        self.netlist.connect(self.probes["GatPoly"], self.probes["Cont"])
        self.netlist.connect(self.probes["Cont"], self.probes["Metal1"])
        for lower, upper in zip(STACK, STACK[1:]):
            self.netlist.connect(self.probes[lower], self.probes[upper])
        for metal in METALS:
            layer, _ = LAYERS[metal]
            texts = self.netlist.make_text_layer(self.layout.layer(layer, PORT_DATATYPE), f"{metal}.text")
            self.netlist.connect(self.probes[metal], texts)
        self.netlist.extract_netlist()

    def net(self, layer, point):
        """The net on layer at point, or an unlabelled net of its own when nothing is there."""
        found = self.netlist.probe_net(self.probes[layer], point)
        if found is None:
            return Net(f"{layer}@{point}", "")
        return Net(found.expanded_name(), found.name or "")

    def label_names(self, net):
        return set(net.name.split(",")) if net.name else set()

    def um(self, value):
        return f"{float(value) * self.dbu:.3f}"

    # Devices

    def npn_units(self):
        """npn13G2 units: emitter windows, grouped by the TRANS marker that holds them."""
        emitters = self.regions["EmWind"]
        units = []
        seen = pya.Region()
        for marker in self.regions["TRANS"].each():
            group = emitters.interacting(pya.Region(marker))
            if group.is_empty():
                continue
            seen += group
            footprint = (group + pya.Region(marker)).merged()
            unit = Unit("npn13G2", group.bbox().center(), footprint)
            inside = self.regions["Cont"].inside(pya.Region(marker))
            collector = inside.overlapping(self.regions["Activ"])
            base = inside.not_overlapping(self.regions["Activ"]).not_overlapping(emitters)
            unit.terminals = [
                ("C", [("Cont", polygon.bbox().center()) for polygon in collector.each()]),
                ("B", [("Cont", polygon.bbox().center()) for polygon in base.each()]),
                ("E", [("Metal1", polygon.bbox().center()) for polygon in group.each()]),
            ]
            units.append(unit)
        for emitter in emitters.not_interacting(seen).each():
            unit = Unit("npn13G2", emitter.bbox().center(), pya.Region(emitter))
            unit.terminals = [("E", [("Metal1", emitter.bbox().center())])]
            units.append(unit)
        return units

    def mos_units(self):
        """sg13_hv MOS units: GatPoly over Activ inside ThickGateOx, one unit per Activ island."""
        gates = (self.regions["GatPoly"] & self.regions["Activ"]).overlapping(self.regions["ThickGateOx"])
        active = self.regions["Activ"].not_(self.ptap).merged()
        units = []
        for island in active.each():
            own = gates.interacting(pya.Region(island))
            if own.is_empty():
                continue
            poly = self.regions["GatPoly"].interacting(own)
            footprint = (pya.Region(island) + poly).merged()
            kind = "pmosHV" if not own.inside(self.regions["NWell"]).is_empty() else "nmosHV"
            unit = Unit(kind, own.bbox().center(), footprint)
            strips = []
            for piece in (pya.Region(island) - self.regions["GatPoly"]).each():
                contacts = self.regions["Cont"].inside(pya.Region(piece))
                strips.append(("S/D", [("Cont", polygon.bbox().center()) for polygon in contacts.each()]))
            unit.terminals = strips + [("G", [("GatPoly", polygon.bbox().center()) for polygon in own.each()])]
            units.append(unit)
        return units

    def cap_units(self):
        """cap_cmim units: MIM plates, top plate on TopMetal1 over Vmim, bottom plate on Metal5."""
        units = []
        for plate in self.regions["MIM"].each():
            region = pya.Region(plate)
            unit = Unit("cap_cmim", plate.bbox().center(), region)
            vias = self.regions["Vmim"].inside(region)
            top = [("TopMetal1", polygon.bbox().center()) for polygon in vias.each()]
            unit.terminals = [("top", top or [("TopMetal1", plate.bbox().center())]),
                              ("bottom", [("Metal5", plate.bbox().center())])]
            units.append(unit)
        return units

    def terminal_nets(self, unit):
        """Terminal name -> list of distinct nets, in the order of unit.terminals."""
        result = []
        for terminal, probes in unit.terminals:
            if not probes:
                result.append((terminal, [Net(f"{terminal} at {unit.centre}", "")]))
                continue
            nets = {}
            for layer, point in probes:
                net = self.net(layer, point)
                nets.setdefault(net.identity, net)
            result.append((terminal, list(nets.values())))
        return result


def centroid(points):
    count = len(points)
    return (Fraction(sum(point.x for point in points), count), Fraction(sum(point.y for point in points), count))


def run(name, main, *arguments):
    """Exits with main's status, or 2 when the input cannot be judged or the check crashes."""
    try:
        status = main(*arguments)
    except CheckError as error:
        print(f"{name}: {error}", file=sys.stderr)
        status = 2
    except Exception as error:  # a crash must never read as a pass
        print(f"{name}: stopped: {type(error).__name__}: {error}", file=sys.stderr)
        status = 2
    sys.exit(status)
