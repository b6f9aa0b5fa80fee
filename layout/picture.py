"""Layout picture: renders the top cell of a built GDS to a small PNG, in the kit's layer colours."""
import glob
import os
import sys

import pya

SIZE_LIMITS = (100, 2000)
MARGIN = 0.02

# Fallback colours, dealt to the layers in (layer, datatype) order
PALETTE = [0x1f77b4, 0xd62728, 0x2ca02c, 0xff7f0e, 0x9467bd, 0x8c564b, 0xe377c2, 0x17becf,
           0xbcbd22, 0x7f7f7f, 0x393b79, 0x637939]


class PictureError(Exception):
    """The picture cannot be made from this input."""


def read_top(path):
    if not path:
        raise PictureError("no GDS given, use -rd gds=PATH")
    if not os.path.isfile(path):
        raise PictureError(f"{path} is missing")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise PictureError(f"{path} is not a readable GDS: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise PictureError(f"{path} must hold exactly one top cell, found {len(tops)} ({names})")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PictureError(f"cell {tops[0].name} in {path} has no area to draw")
    return tops[0].name, box


def framed(box):
    margin = MARGIN * max(box.width(), box.height())
    return box.enlarged(margin, margin)


def image_size(frame, size):
    short = max(1, int(size * min(frame.width(), frame.height()) / max(frame.width(), frame.height()) + 0.5))
    return (size, short) if frame.width() >= frame.height() else (short, size)


# Widened to the image's own aspect after rounding, so that nothing is stretched
def window(frame, width, height):
    scale = max(frame.width() / width, frame.height() / height)
    centre = frame.center()
    return pya.DBox(centre.x - width * scale / 2, centre.y - height * scale / 2,
                    centre.x + width * scale / 2, centre.y + height * scale / 2)


def kit_layers(view):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    tables = sorted(glob.glob(os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "*.lyp")))
    if not tables:
        return None
    try:
        view.load_layer_props(tables[0], -1, True)
    except RuntimeError:
        return None
    return os.path.basename(tables[0])


def fixed_layers(view):
    view.clear_layers()
    layout = view.cellview(0).layout()
    infos = sorted((layout.get_info(index) for index in layout.layer_indexes()),
                   key=lambda info: (info.layer, info.datatype))
    for number, info in enumerate(infos):
        node = pya.LayerPropertiesNode()
        node.source = f"{info.layer}/{info.datatype}@1"
        node.fill_color = node.frame_color = PALETTE[number % len(PALETTE)]
        node.dither_pattern = 5  # hatched, so that lower layers show through
        node.visible = True
        view.insert_layer(view.end_layers(), node)


def main(gds, png, size):
    if not png:
        raise PictureError("no PNG path given, use -rd png=PATH")
    try:
        size = int(size)
    except ValueError:
        raise PictureError(f"size must be an integer count of pixels, got '{size}'") from None
    if not SIZE_LIMITS[0] <= size <= SIZE_LIMITS[1]:
        raise PictureError(f"size must be from {SIZE_LIMITS[0]} to {SIZE_LIMITS[1]} pixels, got {size}")
    name, box = read_top(gds)
    frame = framed(box)
    width, height = image_size(frame, size)

    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    palette = kit_layers(view)
    if palette is None:
        fixed_layers(view)
        palette = "fixed palette, the kit's layer table did not load"

    folder = os.path.dirname(os.path.abspath(png))
    os.makedirs(folder, exist_ok=True)
    view.save_image_with_options(png, width, height, 0, 0, 0, window(frame, width, height), False)
    image = pya.PixelBuffer.read_png(png)
    if (image.width(), image.height()) != (width, height):
        raise PictureError(f"{png} came out {image.width()} x {image.height()}, not {width} x {height}")
    print(f"picture: {name}, {width} x {height} px ({palette}), written to {png}")
    return 0


try:
    status = main(globals().get("gds"), globals().get("png"), globals().get("size", "800"))
except PictureError as error:
    print(f"picture: {error}", file=sys.stderr)
    status = 1
except Exception as error:  # a crash exits non-zero like any refusal
    print(f"picture: stopped: {type(error).__name__}: {error}", file=sys.stderr)
    status = 1
sys.exit(status)
