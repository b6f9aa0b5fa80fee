"""Case GDS files for the picture script: plain boxes of known size, and files it must refuse."""
import os

import pya

OUT = globals().get("out", "build/tests/picture")
os.makedirs(OUT, exist_ok=True)


def case(name, cells):
    layout = pya.Layout()
    layout.dbu = 0.001
    for cell, boxes in cells.items():
        top = layout.create_cell(cell)
        for layer, datatype, x1, y1, x2, y2 in boxes:
            top.shapes(layout.layer(layer, datatype)).insert(pya.DBox(x1, y1, x2, y2))
    layout.write(os.path.join(OUT, f"{name}.gds"))


# Metal1 over Activ, 100 by 40 um and turned
case("wide", {"wide": [(8, 0, 0, 0, 100, 40), (1, 0, 10, 10, 30, 30)]})
case("tall", {"tall": [(8, 0, 0, 0, 40, 100), (1, 0, 10, 10, 30, 30)]})

case("no_top", {})
case("two_tops", {"first": [(8, 0, 0, 0, 10, 10)], "second": [(8, 0, 0, 0, 10, 10)]})
case("empty_top", {"empty_top": []})

# A text alone has a box without area
layout = pya.Layout()
layout.create_cell("text_only").shapes(layout.layer(8, 25)).insert(pya.Text("VSS", pya.Trans(0, 0)))
layout.write(os.path.join(OUT, "text_only.gds"))
