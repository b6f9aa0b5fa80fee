"""Case cells for the guard, centroid and instance checks: kit PCell devices, p+ rings and port labels, one GDS each."""
import os
import sys

import pya

DEVICES = globals().get("devices", "build/devices")
OUT = globals().get("out", "build/tests/checks/cases")

LAYER = {"Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0)}
PORT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal5": (67, 25), "TopMetal1": (126, 25)}
PITCH = 5800

# Strip centres of the Nx = 1 npn13G2 about its first emitter
COLLECTOR = (0, 1130)
BASE = (0, -1140)
NPN_BOX = (-3350, -3330, 3350, 3780)


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.npn_cells = {}
        self.pcells = {}

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*LAYER[layer]))

    def box(self, layer, x1, y1, x2, y2):
        self.shapes(layer).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, text, layer, x, y):
        self.top.shapes(self.layout.layer(*PORT[layer])).insert(pya.Text(text, pya.Trans(x, y)))

    def npn_cell(self, nx=1):
        if nx not in self.npn_cells:
            name = f"npn13G2_nx{nx}"
            path = os.path.join(DEVICES, f"{name}.gds")
            if not os.path.isfile(path):
                raise RuntimeError(f"{path} is missing; run the device step first")
            self.layout.read(path)
            self.npn_cells[nx] = self.layout.cell(name)
        return self.npn_cells[nx]

    def npn(self, x, y, nx=1):
        self.top.insert(pya.CellInstArray(self.npn_cell(nx).cell_index(), pya.Trans(x, y)))

    def pcell(self, name, parameters, x, y):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", parameters)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell SG13_dev/{name}")
            self.pcells[key] = cell
        self.top.insert(pya.CellInstArray(self.pcells[key].cell_index(), pya.Trans(x, y)))

    def write(self, flat=False):
        if flat:
            self.top.flatten(-1, True)
        self.layout.write(os.path.join(OUT, f"{self.name}.gds"))


# p+ ring around a hole like tl::guard's: Activ 700 nm wide, pSD 30 nm over it, contacts and Metal1.
# gap cuts a slot across the ring's right side on one layer; a label gives the ring its net.
def ring(case, x1, y1, x2, y2, net="VSS", gap=None):
    width = 700
    for layer, inset, band in [("pSD", -30, 760), ("Activ", 0, 700), ("Metal1", 150, 400)]:
        a, b = x1 - width + inset, y1 - width + inset
        c, d = x2 + width - inset, y2 + width - inset
        case.box(layer, a, b, c, b + band)
        case.box(layer, a, d - band, c, d)
        case.box(layer, a, b, a + band, d)
        if gap and gap[0] == layer:
            middle = (b + d) // 2
            case.box(layer, c - band, b, c, middle - gap[1] // 2)
            case.box(layer, c - band, middle + gap[1] - gap[1] // 2, c, d)
        else:
            case.box(layer, c - band, b, c, d)

    # Contacts on a 340 nm pitch along the ring's centre line, none in a slot
    centre = width // 2
    left, bottom, right, top = x1 - centre, y1 - centre, x2 + centre, y2 + centre
    slot = None
    if gap:
        middle = (y1 - width + y2 + width) // 2
        slot = (middle - gap[1] // 2 - 200, middle + gap[1] + 200)
    points = []
    for x in range(left, right + 1, 340):
        points += [(x, bottom), (x, top)]
    for y in range(bottom + 340, top, 340):
        points.append((left, y))
        if not slot or not slot[0] <= y <= slot[1]:
            points.append((right, y))
    for x, y in points:
        case.box("Cont", x - 80, y - 80, x + 80, y + 80)
    if net:
        case.label(net, "Metal1", left, bottom)


def around(box, margin=1000):
    x1, y1, x2, y2 = box
    return x1 - margin, y1 - margin, x2 + margin, y2 + margin


def npn_box(x, y):
    return x + NPN_BOX[0], y + NPN_BOX[1], x + NPN_BOX[2], y + NPN_BOX[3]


def guard_npn(name, **options):
    case = Case(name)
    case.npn(0, 0)
    ring(case, *around(NPN_BOX), **options)
    return case


# Guard cases

def guard_cases():
    guard_npn("guard_complete").write()
    guard_npn("guard_flat").write(flat=True)
    guard_npn("guard_gap", gap=("Activ", 150)).write()
    guard_npn("guard_gap_psd", gap=("pSD", 150)).write()
    guard_npn("guard_other_net", net="GND").write()
    guard_npn("guard_unlabelled", net=None).write()
    case = guard_npn("guard_two_labels")
    case.label("SUB", "Metal1", NPN_BOX[2] + 1000 + 350, 0)
    case.write()

    # VSS on Metal2 above the ring, reached through Via1, and VSS on Metal1 beside it
    case = guard_npn("guard_label_above", net=None)
    x, y = NPN_BOX[0] - 1000 - 350, NPN_BOX[1] - 1000 - 350
    case.box("Via1", x - 95, y - 95, x + 95, y + 95)
    case.box("Metal2", x - 200, y - 2000, x + 200, y + 200)
    case.label("VSS", "Metal2", x, y - 1500)
    case.write()
    case = guard_npn("guard_label_apart", net=None)
    case.box("Metal1", -8000, -8000, -7000, -7000)
    case.label("VSS", "Metal1", -7500, -7500)
    case.write()

    # Two devices, only one inside the ring, the enclosed one placed first or last
    for name, order in [("guard_two_first", [(0, True), (20000, False)]), ("guard_two_last", [(0, False), (20000, True)])]:
        case = Case(name)
        for x, _ in order:
            case.npn(x, 0)
        inside = next(x for x, enclosed in order if enclosed)
        ring(case, *around(npn_box(inside, 0)))
        case.write()

    # A ring inside the device, around the emitter only
    case = Case("guard_through")
    case.npn(0, 0)
    ring(case, -1500, -2000, 1500, 500)
    case.write()

    # sg13_hv MOS devices, both inside, and the PMOS outside
    nmos = {"w": "2u", "l": "1u", "ng": 2}
    case = Case("guard_mos")
    case.pcell("nmosHV", nmos, 0, 0)
    case.pcell("pmosHV", nmos, 6000, 0)
    ring(case, -1620, -1620, 10680, 2620)
    case.write()
    case = Case("guard_mos_outside")
    case.pcell("nmosHV", nmos, 0, 0)
    case.pcell("pmosHV", nmos, 12000, 0)
    ring(case, -1620, -1620, 4330, 2520)
    case.write()

    # Capacitors only, and no device at all
    case = Case("guard_caps")
    case.pcell("cmim", {"w": "5u", "l": "5u"}, 0, 0)
    case.write()
    case = Case("guard_nothing")
    ring(case, 0, 0, 5000, 5000)
    case.write()

    # Two top cells
    case = guard_npn("guard_two_tops")
    case.layout.create_cell("stray").shapes(case.layout.layer(8, 0)).insert(pya.Box(0, 0, 500, 500))
    case.write()


# Centroid cases: npn13G2 units with port labels on their own strips, so no wiring is needed

def npn_units(name, units, flat=False):
    case = Case(name)
    for device, x in units:
        case.npn(x, 0)
        if device == "shorted":
            for point in [COLLECTOR, BASE, (0, 0)]:
                case.label("VSS", "Metal1", x + point[0], point[1])
        elif device:
            case.label(f"C{device}", "Metal1", x + COLLECTOR[0], COLLECTOR[1])
            case.label(f"B{device}", "Metal1", x + BASE[0], BASE[1])
            case.label(f"E{device}", "Metal1", x, 0)
    case.write(flat)


def row(text, step=PITCH, start=0):
    return [(None if name == "-" else name, start + index * step) for index, name in enumerate(text.split())]


def mirrored(units):
    return [(device, -x) for device, x in reversed(units)]


def centroid_cases():
    # B A A B with the last B moved out by 2P -/+ 4 nm: both centroids 1 nm inside or past half a pitch
    for name, shift in [("centroid_inside", 2 * PITCH - 4), ("centroid_past", 2 * PITCH + 4)]:
        last = 3 * PITCH + shift
        npn_units(name, [(None, -PITCH), ("B", 0), ("A", PITCH), ("A", 2 * PITCH), ("B", last), (None, last + PITCH)])

    # Offsets of 2P, P and P; the worst device, C, is leftmost or rightmost
    far = row("- C C B A A B -")
    npn_units("centroid_worst_first", far)
    npn_units("centroid_worst_last", mirrored(far))

    # Offsets of 1.000 um for C and 0.500 um for A and B, inside the limit
    near = [(None, -PITCH), ("C", 0), ("B", PITCH), ("A", 2 * PITCH), ("A", 3 * PITCH), ("B", 4 * PITCH),
            ("C", 5 * PITCH + 3000), (None, 6 * PITCH + 3000)]
    npn_units("centroid_near_first", near)
    npn_units("centroid_near_last", mirrored(near))

    # Dummies shorted to one net and left unlabelled, and a flattened copy
    npn_units("centroid_dummies", [("shorted", 0)] + row("A B B A", start=PITCH) + [(None, 5 * PITCH)])
    npn_units("centroid_flat", row("- A B B A -"), flat=True)

    # No array to judge
    npn_units("centroid_only_dummies", row("- shorted - -"))
    npn_units("centroid_single", [("A", 0)])
    case = Case("centroid_nothing")
    case.box("Metal1", 0, 0, 500, 500)
    case.write()

    # sg13_hv MOS units named by their source and drain strips
    for name, kind, order in [("centroid_nmos", "nmosHV", "- A B B A -"), ("centroid_pmos_swapped", "pmosHV", "- A A B B -")]:
        case = Case(name)
        for device, x in row(order, step=3000):
            case.pcell(kind, {"w": "2u", "l": "1u", "ng": 1}, x, 0)
            if device:
                case.label(f"D{device}", "Metal1", x + 150, 1000)
                case.label("S", "Metal1", x + 1530, 1000)
        case.write()

    # A B B A abutted on shared source and drain strips, 1380 nm apart
    case = Case("centroid_mos_shared")
    for x in range(0, 4 * 1380, 1380):
        case.pcell("nmosHV", {"w": "2u", "l": "1u", "ng": 1}, x, 0)
    for index, net in enumerate(["DA", "S", "DB", "S", "DA"]):
        case.label(net, "Metal1", index * 1380 + 150, 1000)
    case.write()

    # cap_cmim units named by their plates
    for name, order in [("centroid_caps", "- A B B A -"), ("centroid_caps_swapped", "- A A B B -")]:
        case = Case(name)
        for device, x in row(order, step=7000):
            case.pcell("cmim", {"w": "5u", "l": "5u"}, x, 0)
            if device:
                case.label(f"T{device}", "TopMetal1", x + 2500, 2500)
                case.label("BOTTOM", "Metal5", x + 2500, 2500)
        case.write()


# Instance cases: npn13G2 placements of two variants, in an array and in a subcell placed twice

def instance_cases():
    case = Case("instances_two")
    for index in range(2):
        case.npn(index * PITCH, 0)
    for index in range(3):
        case.npn(index * 2 * PITCH, 3 * PITCH, nx=2)
    case.write()

    case = Case("instances_array")
    unit = case.npn_cell(1).cell_index()
    case.top.insert(pya.CellInstArray(unit, pya.Trans(0, 0), pya.Vector(PITCH, 0), pya.Vector(0, 2 * PITCH), 3, 1))
    case.npn(0, 2 * PITCH)
    case.write()

    case = Case("instances_nested")
    pair = case.layout.create_cell("unit_pair")
    for index in range(2):
        pair.insert(pya.CellInstArray(case.npn_cell(1).cell_index(), pya.Trans(index * PITCH, 0)))
    for index in range(2):
        case.top.insert(pya.CellInstArray(pair.cell_index(), pya.Trans(0, index * 2 * PITCH)))
    case.write()


try:
    os.makedirs(OUT, exist_ok=True)
    guard_cases()
    centroid_cases()
    instance_cases()
except (OSError, RuntimeError) as error:
    print(f"check_cells: {error}", file=sys.stderr)
    sys.exit(1)
print(f"check_cells: {len(os.listdir(OUT))} cells in {OUT}")
