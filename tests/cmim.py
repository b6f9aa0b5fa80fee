"""KLayout helper for tests/caparray.test, on the kit's cmim PCell (library SG13_dev).

klayout -zz -r tests/cmim.py -rd mode=outline -rd sizes="8000,8000 8600,8600" -rd out=FILE
    one line per size: w l, then the MIM, Metal5 and TopMetal1 boxes in nm from the MIM corner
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


if mode == "outline":  # noqa: F821 (set by -rd)
    outline(sizes, out)  # noqa: F821
else:
    raise ValueError(f"unknown mode {mode}")  # noqa: F821
