"""Prints the Activ size and the Metal1 strip centres of the one device in gds."""
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
activ = pya.Region(top.begin_shapes_rec(layout.find_layer(1, 0))).merged()
strips = pya.Region(top.begin_shapes_rec(layout.find_layer(8, 0))).merged()
box = activ.bbox()
print("activ", box.left, box.bottom, box.right, box.top)
print("strips", " ".join(str(polygon.bbox().center().x) for polygon in sorted(strips.each(), key=lambda p: p.bbox().left)))
