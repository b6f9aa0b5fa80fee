"""Bounding boxes of kit PCells and built cells for the area study (run by KLayout from study/area.py)."""
import os
import sys

import pya

# Integer parameters of the PCells; the rest go in as strings
INTEGER = {("npn13G2", "Nx")}


def outline(pcell, parameters):
    library = pya.Library.library_by_name("SG13_dev", "sg13g2")
    declaration = library.layout().pcell_declaration(pcell) if library else None
    if declaration is None:
        raise RuntimeError(f"the kit has no PCell SG13_dev/{pcell}")
    known = {parameter.name for parameter in declaration.get_parameters()}
    unknown = sorted(set(parameters) - known)
    if unknown:
        raise ValueError(f"{pcell} has no parameter {', '.join(unknown)}")

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    values = {key: int(value) if (pcell, key) in INTEGER else value for key, value in parameters.items()}
    device = layout.create_cell(pcell, "SG13_dev", values)
    if device is None:
        raise RuntimeError(f"the kit has no PCell SG13_dev/{pcell}")
    box = device.dbbox()
    if box.empty():
        raise RuntimeError(f"{pcell} {parameters} drew nothing")
    return box.width(), box.height()


def drawn(path):
    if not os.path.isfile(path):
        raise RuntimeError(f"{path} is missing")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuntimeError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].dbbox().empty():
        raise RuntimeError(f"{path} has no single, non-empty top cell")
    box = tops[0].dbbox()
    return box.width(), box.height()


def main():
    lines = []
    try:
        with open(source) as handle:
            for number, line in enumerate(handle, 1):
                words = line.split()
                if not words or words[0].startswith("#"):
                    continue
                if len(words) < 2:
                    raise ValueError(f"{source}:{number}: expected a name and a PCell, got '{line.strip()}'")
                parameters = {}
                for word in words[2:]:
                    key, sep, value = word.partition("=")
                    if not sep or not value:
                        raise ValueError(f"{source}:{number}: '{word}' is not key=value")
                    parameters[key] = value
                if words[1] == "gds":
                    if set(parameters) != {"path"}:
                        raise ValueError(f"{source}:{number}: a gds line takes path= only")
                    width, height = drawn(parameters["path"])
                else:
                    width, height = outline(words[1], parameters)
                lines.append(f"{words[0]} {width:.3f} {height:.3f}")
        if not lines:
            raise ValueError(f"{source} lists no device")
        with open(target, "w") as handle:
            handle.write("\n".join(lines) + "\n")
    except (OSError, ValueError, RuntimeError) as error:
        print(f"outlines: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"outlines: {len(lines)} written")


# source and target come from klayout -rd
main()
