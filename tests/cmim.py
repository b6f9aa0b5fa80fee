"""KLayout helper for tests/caparray.test, on the kit's cmim PCell (library SG13_dev).

klayout -zz -r tests/cmim.py -rd mode=outline -rd sizes="8000,8000 8600,8600" -rd out=FILE
    one line per size: w l, then the MIM, Metal5 and TopMetal1 boxes in nm from the MIM corner
klayout -zz -r tests/cmim.py -rd mode=units -rd w=8000 -rd l=8000 -rd px=9200 -rd py=9200 -rd out=GDS
    top cell "checked": a 2 x 2 block of units at pitch px, py at the origin, a pair of units
    px - 10 apart at x = 200 um and a pair py - 10 apart at x = 400 um
"""
import pya

LAYERS = {"mim": (36, 0), "m5": (67, 0), "tm1": (126, 0)}


def unit(layout, w, l):
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{w / 1000:g}u", "l": f"{l / 1000:g}u"})
    if cell is None:
        raise RuntimeError("the kit has no PCell SG13_dev/cmim")
    return cell


def outline(sizes, out):
    lines = []
    for size in sizes.split():
        w, l = (int(value) for value in size.split(","))
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        cell = unit(layout, w, l)
        words = [str(w), str(l)]
        for name, (layer, datatype) in LAYERS.items():
            box = cell.dbbox_per_layer(layout.layer(layer, datatype))
            words += [name] + [str(round(value * 1000)) for value in (box.left, box.bottom, box.right, box.top)]
        lines.append(" ".join(words))
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def units(w, l, px, py, out):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell = unit(layout, w, l)
    top = layout.create_cell("checked")
    places = [(i * px, j * py) for i in range(2) for j in range(2)]
    places += [(200000, 0), (200000 + px - 10, 0), (400000, 0), (400000, py - 10)]
    for x, y in places:
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))
    top.flatten(True)
    layout.write(out)


if mode == "outline":  # noqa: F821 (set by -rd)
    outline(sizes, out)  # noqa: F821
elif mode == "units":  # noqa: F821
    units(int(w), int(l), int(px), int(py), out)  # noqa: F821
else:
    raise ValueError(f"unknown mode {mode}")  # noqa: F821
