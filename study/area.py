#!/usr/bin/env python3
"""Area of the section as drawn and with other counts in its Q-setting quads, from the layout library's own plans and the GDS."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import limits
import mismatch
import section_bench

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
RUNS = ROOT / "build" / "study" / "area"
TABLE = ROOT / "study" / "area.md"
NETLIST = ROOT / "build" / "netlist" / "log_lowpass.spice"
BLOCKS = ROOT / "study" / "blocks.tcl"
CELLS = ROOT / "layout" / "cells"
GDS = ROOT / "build" / "gds"
SECTION = "log_lowpass"
COUNTS = (16, 12, 8)

# Rule over drawn bounding box, either way
TOLERANCE = 0.10

# Blocks the drawn netlist must have, where eplus_ and pair_ stand for one block per integrator
EXPECTED = ("log_input", "level_shift", "eplus_", "pair_", "antilog", "capacitors", "sources", "sinks")

# Arrays of the input quad. They move only the DC gain and the offset, so they keep their drawn
# count when the Q-setting arrays are resized.
INPUT_ARRAYS = (("eplus_input", "QL"), ("integrator_input", "QEAP"), ("integrator_input", "QEAN"))

# The sink replica of the shift quad. Its unit count sets the voltage of its base node BR, not Q, so
# it keeps its drawn count when the Q-setting arrays are resized.
REPLICA = (("log_lowpass_bias", "QLR"),)

# Quads of the section whose count k the variants change, as study/blocks.tcl names them
QSETTING = ("forward", "shift", "feedback")

# npn13G2 column pitch of the layout library, in um: the outline less 0.9 of implant and shared ring
NPN_OVERHANG = 0.9

# Metal5 of a cmim unit beyond its MIM on every side, in um
MIM_MARGIN = 0.6

KINDS = ("hbt", "mos", "mim")
FIELDS = "name kind variant units dummies rows columns core_w core_h plan_w plan_h width height"


class StudyError(Exception):
    pass


class Miss(StudyError):
    pass


def area_limit():
    try:
        return float(limits.row("area")["max"])
    except (ValueError, KeyError) as error:
        raise StudyError(f"area row: {error}") from None


def finite(text, source, what):
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"{source}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{source}: '{text}' is not a finite {what}")
    return value


def number(text, source):
    value = finite(text, source, "size")
    if value <= 0:
        raise StudyError(f"{source}: '{text}' must be a positive size")
    return value


def integer(text, source, least):
    try:
        value = int(text)
    except ValueError:
        raise StudyError(f"{source}: '{text}' is not a whole number") from None
    if value < least:
        raise StudyError(f"{source}: '{text}' must be at least {least}")
    return value


def records(text, source):
    """(place, words, line) for every line that is not blank or a comment."""
    for index, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and not words[0].startswith("#"):
            yield f"{source}:{index}", words, line.strip()


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None


# Block sizes, as study/blocks.tcl prints them

def parse_blocks(text, source):
    blocks = []
    for where, words, line in records(text, source):
        if len(words) != 13 or words[1] not in KINDS:
            raise StudyError(f"{where}: expected '{FIELDS}' with kind {'|'.join(KINDS)}, got '{line}'")
        name, kind, variant = words[:3]
        units = integer(words[3], where, 1)
        dummies = integer(words[4], where, 0)
        rows = integer(words[5], where, 1)
        columns = integer(words[6], where, 1)
        if rows * columns != units + dummies:
            raise StudyError(f"{where}: {rows} rows of {columns} do not hold {units} units and {dummies} dummies")
        core, plan, size = ((number(words[i], where), number(words[i + 1], where)) for i in (7, 9, 11))
        if not all(inner <= outer + 0.0005 for inner, outer in zip(core + plan, plan + size)):
            raise StudyError(f"{where}: the core, plan and ringed sizes must nest, got '{line}'")
        blocks.append({"name": name, "kind": kind, "variant": variant, "units": units, "dummies": dummies,
                       "rows": rows, "columns": columns, "core": core, "plan": plan, "size": size})
    if not blocks:
        raise StudyError(f"{source} holds no block")
    return blocks


def tcl(*arguments):
    command = ["tclsh", str(BLOCKS), *map(str, arguments)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise StudyError("tclsh is not on the path") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"{' '.join(command[1:])} gave no sizes within 120 s") from None
    if result.returncode:
        raise StudyError((result.stdout + result.stderr).strip() or f"{' '.join(command)} failed")
    return result.stdout


def section_blocks(mode):
    """The section's arrays as drawn, or at mode units a device in its Q-setting quads."""
    return parse_blocks(tcl("section", mode), f"study/blocks.tcl section {mode}")


def coordinate(text, source):
    return finite(text, source, "coordinate")


def parse_placed(text, source):
    """Arrays as (column, name, box) and the section's box, from the lines of study/blocks.tcl placed."""
    arrays = []
    box = None
    for where, words, line in records(text, source):
        if len(words) != 6:
            raise StudyError(f"{where}: expected 'column name x1 y1 x2 y2', got '{line}'")
        column = integer(words[0], where, 0)
        x1, y1, x2, y2 = (coordinate(word, where) for word in words[2:])
        if x2 <= x1 or y2 <= y1:
            raise StudyError(f"{where}: the box of {words[1]} is empty or inverted")
        if column == 0:
            if box is not None:
                raise StudyError(f"{where}: a second section box")
            box = (x1, y1, x2, y2)
        else:
            arrays.append((column, words[1], (x1, y1, x2, y2)))
    if box is None:
        raise StudyError(f"{source} holds no section box (column 0)")
    if not arrays:
        raise StudyError(f"{source} holds no array")
    outside = [name for _, name, (x1, y1, x2, y2) in arrays
               if x1 < box[0] - 0.0005 or y1 < box[1] - 0.0005 or x2 > box[2] + 0.0005 or y2 > box[3] + 0.0005]
    if outside:
        raise StudyError(f"{source}: {', '.join(outside)} outside the section box")
    return arrays, box


# Budget

def share(block):
    """Area of a block with its ring and how it splits, in um2."""
    core = block["core"][0] * block["core"][1]
    plan = block["plan"][0] * block["plan"][1]
    area = block["size"][0] * block["size"][1]
    dummies = core * block["dummies"] / (block["units"] + block["dummies"])
    return {"area": area, "units": core - dummies, "dummies": dummies, "edge": plan - core, "ring": area - plan}


def budget(blocks, packing=1.0):
    arrays = sum(share(block)["area"] for block in blocks)
    return arrays, arrays * packing


def packing_ratio(text):
    value = number(text, "--packing")
    if value < 1:
        raise StudyError(f"--packing: '{text}' is below 1, a box cannot be smaller than its arrays")
    return value


def columns(arrays, box):
    """Per column: names, width, height of its stack, and its area split into arrays, the room beside
    narrower arrays, the room between arrays and the room above the stack, in um2."""
    found = {}
    for column, name, area_box in arrays:
        found.setdefault(column, []).append((name, area_box))
    height = box[3] - box[1]
    rows = []
    for column, members in sorted(found.items()):
        left = min(area_box[0] for _, area_box in members)
        right = max(area_box[2] for _, area_box in members)
        top = max(area_box[3] for _, area_box in members)
        width = right - left
        arrays_area = sum((x2 - x1) * (y2 - y1) for _, (x1, y1, x2, y2) in members)
        beside = sum((width - (x2 - x1)) * (y2 - y1) for _, (x1, y1, x2, y2) in members)
        above = width * (box[3] - top)
        between = width * height - arrays_area - beside - above
        if abs(between) < 0.0005:
            between = 0.0
        rows.append({"column": column, "names": [name for name, _ in members], "width": width,
                     "height": top - box[1], "arrays": arrays_area, "beside": beside, "between": between,
                     "above": above})
    return rows


def verdict(value, limit):
    return "within" if value <= limit else "over"


def block_lines(blocks):
    lines = []
    for block in blocks:
        part = share(block)
        width, height = block["size"]
        lines.append(f"{block['name']} {width:.3f} x {height:.3f} = {part['area']:.3f} units {part['units']:.3f} "
                     f"dummies {part['dummies']:.3f} edge {part['edge']:.3f} ring {part['ring']:.3f}")
    return lines


def print_budget(blocks, limit, packing):
    arrays, total = budget(blocks, packing)
    for line in block_lines(blocks):
        print(line)
    print(f"arrays_um2 = {arrays:.3f}")
    print(f"area_um2 = {total:.3f} {verdict(total, limit)} {limit:.0f}")


def print_columns(arrays, box):
    rows = columns(arrays, box)
    for row in rows:
        print(f"column {row['column']} {' '.join(row['names'])} {row['width']:.3f} x {row['height']:.3f} "
              f"arrays {row['arrays']:.3f} beside {row['beside']:.3f} between {row['between']:.3f} "
              f"above {row['above']:.3f}")
    width = sum(row["width"] for row in rows)
    area = (box[2] - box[0]) * (box[3] - box[1])
    print(f"box_um2 = {area:.3f} arrays {sum(row['arrays'] for row in rows):.3f} "
          f"outside the columns {area - width * (box[3] - box[1]):.3f}")


# Rule against the drawn cells

def read_sizes(text, source):
    sizes = {}
    for where, words, line in records(text, source):
        if len(words) != 3:
            raise StudyError(f"{where}: expected 'name width height', got '{line}'")
        if words[0] in sizes:
            raise StudyError(f"{where}: {words[0]} is given twice")
        sizes[words[0]] = (number(words[1], where), number(words[2], where))
    if not sizes:
        raise StudyError(f"{source} holds no size")
    return sizes


def compare(rules, drawn):
    """Rows of (cell, rule, drawn, ratio) and the cells past the tolerance, worst first."""
    missing = [cell for cell in rules if cell not in drawn]
    if missing:
        raise StudyError(f"no drawn size for {', '.join(missing)}")
    rows = []
    for cell, rule in rules.items():
        ratio = rule[0] * rule[1] / (drawn[cell][0] * drawn[cell][1])
        rows.append((cell, rule, drawn[cell], ratio))
    past = sorted((row for row in rows if abs(row[3] - 1) > TOLERANCE), key=lambda row: -abs(row[3] - 1))
    return rows, past


def print_comparison(rows, past):
    for cell, rule, drawn, ratio in rows:
        print(f"{cell} {rule[0]:.3f} x {rule[1]:.3f} over {drawn[0]:.3f} x {drawn[1]:.3f} = {ratio:.4f}")
    if past:
        cell, _, _, ratio = past[0]
        raise Miss(f"{len(past)} rule(s) past {TOLERANCE:.0%} of the drawn box, worst {cell} at {ratio:.4f}")


def library_cells():
    cells = sorted(path.stem for path in CELLS.glob("*.tcl") if path.stem != SECTION)
    if not cells:
        raise StudyError(f"{CELLS.relative_to(ROOT)} holds no cell script")
    return cells


def klayout_sizes(lines):
    """Sizes that study/outlines.py gives for lines of 'name pcell key=value ...' or 'name gds path=FILE'."""
    RUNS.mkdir(parents=True, exist_ok=True)
    source = RUNS / "sources.txt"
    target = RUNS / "outlines.txt"
    source.write_text("".join(f"{line}\n" for line in lines))
    target.unlink(missing_ok=True)
    environment = dict(os.environ, KLAYOUT_PATH=str(PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"))
    command = ["klayout", "-zz", "-r", str(ROOT / "study" / "outlines.py"), "-rd", f"source={source}", "-rd", f"target={target}"]
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise StudyError("klayout is not on the path") from None
    except subprocess.TimeoutExpired:
        raise StudyError("klayout gave no outlines within 300 s") from None
    if result.returncode:
        raise StudyError(f"klayout failed: {(result.stdout + result.stderr).strip()}")
    sizes = read_sizes(read_text(target), str(target))
    missing = [line.split()[0] for line in lines if line.split()[0] not in sizes]
    if missing:
        raise StudyError(f"{target} lacks {', '.join(missing)}")
    return sizes


def drawn_cells(cells):
    for cell in cells:
        path = GDS / f"{cell}.gds"
        if not path.is_file():
            raise StudyError(f"{path} is missing, run make first")
    return klayout_sizes([f"{cell} gds path={GDS / cell}.gds" for cell in cells])


def cell_rules(cells):
    return read_sizes(tcl("cells", *cells), "study/blocks.tcl cells")


def check_pitch(outlines):
    """The kit's npn13G2 outlines must give the pitch that the layout library uses."""
    for name, (width, _) in outlines.items():
        nx = int(name.rsplit("nx", 1)[1])
        pitch = width - NPN_OVERHANG
        expected = 5.8 + 1.85 * (nx - 1)
        if abs(pitch - expected) > 0.0005:
            raise StudyError(f"npn13G2 Nx={nx}: the outline gives a pitch of {pitch:.3f} um, the layout library {expected:.3f} um")


# The drawn netlist

def microns(text, source):
    """A netlist length (160u, 8.0e-6) in um."""
    try:
        if text.endswith("u"):
            value = float(text[:-1])
        elif text.endswith("n"):
            value = float(text[:-1]) * 1e-3
        else:
            value = float(text) * 1e6
    except ValueError:
        raise StudyError(f"{source}: '{text}' is not a length") from None
    return f"{value:g}"


def variant(model, parameters, name):
    """Variant name of a kit device of the netlist."""
    values = dict(word.split("=", 1) for word in parameters)
    if model == "npn13G2":
        return f"npn13G2_nx{values.get('Nx', '1')}"
    width, length = microns(values.get("w", ""), name), microns(values.get("l", ""), name)
    if model == "cap_cmim":
        return f"cmim_{width}x{length}"
    if model in ("sg13_hv_pmos", "sg13_hv_nmos"):
        return f"hv_{model.split('_')[-1]}_{width}_{length}_ng{values.get('ng', '1')}"
    raise StudyError(f"{name}: no variant for model {model}")


def block_of(name, nodes, model):
    """Block that a flat device is placed in."""
    if model == "cap_cmim":
        return "capacitors", "mim"
    if model == "sg13_hv_pmos":
        return "sources", "mos"
    if model == "sg13_hv_nmos":
        return "sinks", "mos"
    collector, base, emitter = (node.upper() for node in nodes[:3])
    instance = name.split("_", 1)[0]
    if collector == base == emitter == "VSS":
        # the shorted dummy group that fills the level-shift quad
        return "level_shift", "hbt"
    if collector == base:
        return ("log_input" if emitter == "VSS" else "level_shift"), "hbt"
    if collector == "VDD":
        return f"eplus_{instance}", "hbt"
    if collector.startswith("OUT"):
        return "antilog", "hbt"
    return f"pair_{instance}", "hbt"


def q_setting(text):
    """The netlist's Q-setting arrays outside the input quad, those of the input quad and the replica."""
    found = mismatch.q_arrays(text)
    for label, own in (("input", INPUT_ARRAYS), ("replica", REPLICA)):
        missing = [f"{cell}/X{array}" for cell, array in own if (cell, array) not in found]
        if missing:
            raise StudyError(f"the netlist lacks the {label} arrays {', '.join(missing)}")
    rest = [key for key in found if key not in INPUT_ARRAYS + REPLICA]
    return rest, list(INPUT_ARRAYS), list(REPLICA)


def drawn_counts(text):
    """Instances a junction of the Q-setting arrays, of the input arrays and of the replica, each the
    same throughout its group."""
    present = mismatch.arrays(text)
    counts = {}
    groups = zip(("qsetting", "input", "replica"), ("Q-setting", "input", "replica"), q_setting(text))
    for group, label, keys in groups:
        found = {len(present[key]) for key in keys}
        if len(found) != 1:
            names = ", ".join(f"{cell}/X{array} {len(present[cell, array])}" for cell, array in keys)
            raise StudyError(f"the {label} arrays differ in instance count ({names})")
        counts[group] = found.pop()
    return counts


def resized(text, count):
    for cell, array in q_setting(text)[0]:
        text = mismatch.resize(text, cell, array, count)
    return text


def section(text, count=None):
    """Blocks of the section as (name, kind, variant, count), with count instances a Q-setting junction
    outside the input quad if given."""
    if count is not None:
        text = resized(text, count)
    devices = section_bench.flatten(section_bench.parse_netlist(text, NETLIST))
    found = {}
    for name, nodes, model, parameters in devices:
        block, kind = block_of(name, nodes, model)
        outline = variant(model, parameters, name)
        entry = found.setdefault(block, [kind, outline, 0])
        if entry[1] != outline:
            raise StudyError(f"block {block} mixes {entry[1]} and {outline}")
        entry[2] += 1
    def matches(block, name):
        return block == name or (name.endswith("_") and block.startswith(name))

    unknown = [block for block in found if not any(matches(block, name) for name in EXPECTED)]
    missing = [name for name in EXPECTED if not any(matches(block, name) for block in found)]
    if unknown:
        raise StudyError(f"no placement for the blocks {', '.join(unknown)}")
    if missing:
        raise StudyError(f"the netlist has no {', '.join(name.rstrip('_') for name in missing)} devices")
    def position(block):
        return next(index for index, name in enumerate(EXPECTED) if matches(block, name)), block

    ordered = sorted(found, key=position)
    return [(block, *found[block]) for block in ordered]


def device_counts(groups):
    """Devices by npn13G2 variant, and by kind for the MOS and MIM devices."""
    counts = {}
    for kind, name, number in groups:
        key = name if kind == "hbt" else kind
        counts[key] = counts.get(key, 0) + number
    return counts


def check_devices(netlist_blocks, layout_blocks):
    """The arrays at the drawn count must hold exactly the devices of the netlist."""
    netlist = device_counts((kind, outline, number) for _, kind, outline, number in netlist_blocks)
    layout = device_counts((block["kind"], block["variant"], block["units"]) for block in layout_blocks)
    differ = [f"{key} {netlist.get(key, 0)} in the netlist, {layout.get(key, 0)} in the arrays"
              for key in sorted(set(netlist) | set(layout)) if netlist.get(key, 0) != layout.get(key, 0)]
    if differ:
        raise Miss("the arrays do not hold the netlist's devices: " + "; ".join(differ))
    return netlist


# study/area.md

def revision():
    try:
        result = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"],
                                capture_output=True, text=True, timeout=30)
    except (FileNotFoundError, subprocess.TimeoutExpired):
        raise StudyError("git cannot name the commit of this run") from None
    if result.returncode:
        raise StudyError(f"git cannot name the commit of this run: {result.stderr.strip()}")
    return result.stdout.strip()


def size_text(size):
    return f"{size[0]:.2f} x {size[1]:.2f}"


def split_parts(blocks):
    return {key: sum(share(block)[key] for block in blocks) for key in ("units", "dummies", "edge", "ring")}


def block_row(block):
    part = share(block)
    return (f"| {block['name']} | {block['units']} + {block['dummies']} {block['variant']} | "
            f"{block['rows']} x {block['columns']} | {size_text(block['size'])} | {part['area']:.0f} | "
            f"{part['units']:.0f} | {part['dummies']:.0f} | {part['edge']:.0f} | {part['ring']:.0f} |")


def variant_cell(block):
    return f"{block['rows']} x {block['columns']}, {size_text(block['size'])}"


def mim_array(blocks):
    """Map rows and columns, unit side and pitch both ways of the MIM array in its ring of dummies, in um."""
    found = [block for block in blocks if block["kind"] == "mim"]
    if len(found) != 1:
        raise StudyError(f"the section has {len(found)} MIM arrays, not one")
    block = found[0]
    match = re.fullmatch(r"cmim_w(\d+(?:p\d+)?)_l(\d+(?:p\d+)?)", block["variant"])
    if not match or block["rows"] < 4 or block["columns"] < 4:
        raise StudyError(f"{block['name']}: no unit size or ring in {block['variant']}, "
                         f"{block['rows']} x {block['columns']}")
    width, length = (float(text.replace("p", ".")) for text in match.groups())
    if width != length:
        raise StudyError(f"{block['name']}: {width:g} x {length:g} um units are not square")
    pitch = [(side - width - 2 * MIM_MARGIN) / (count - 1)
             for side, count in zip(block["core"], (block["columns"], block["rows"]))]
    return {"rows": block["rows"] - 2, "columns": block["columns"] - 2, "unit": width, "pitch": pitch}


def document(commit, limit, counts, drawn, boxes, placed, variants, qsetting, comparison, devices):
    arrays = budget(drawn)[0]
    parts = split_parts(drawn)
    plan_area = boxes["plan"][0] * boxes["plan"][1]
    gds_area = boxes["gds"][0] * boxes["gds"][1]
    ratio = gds_area / arrays
    mos = sum(share(block)["area"] for block in drawn if block["kind"] == "mos")
    mim = sum(share(block)["area"] for block in drawn if block["kind"] == "mim")
    column_names = [", ".join(row["names"]) for row in placed]
    extra = {key: sum(row[key] for row in placed) for key in ("beside", "between", "above")}
    banded = [row for row in placed if row["between"] > 0.0005]
    capacitors = mim_array(drawn)

    lines = [
        "# Area of the section",
        "",
        "The section is drawn in two columns of dense arrays. Every array sits in the library's default "
        "guard ring (0.5 um margin, 0.7 um ring), and the rings of a column abut. From the bottom up the "
        f"left column holds {column_names[0]}, and the right column {column_names[1]}. The input quad "
        "carries the input level shifts and the input E+ transistors. The forward, shift and feedback "
        "quads carry the junctions that set Q, which are the X1 and X2 level shifts and the E+ transistors "
        "of both integrators. The shift quad also holds the sink replica QLR and the shorted dummy group "
        "that fills the replica's other places. The pairs quad holds both "
        "connection pairs at Nx = 1, and the log devices QD and the antilog devices QO have Nx = 4 quads "
        "of their own (logs and antilogs).",
        "",
        f"The counts are set per group. The input quad holds {counts['input']} instances a device and every "
        f"other Nx = 1 quad {counts['qsetting']}, because the input junctions move only the DC gain and the offset. "
        f"The replica keeps {counts['replica']} of its {counts['qsetting']} places, because its unit count "
        "sets the voltage of its base node BR and not Q. The PMOS sources and the NMOS sinks are dense "
        f"mirrors, and the MIM array of C1 and C2 is a {capacitors['rows']} x {capacitors['columns']} map of "
        f"{capacitors['unit']:g} um units in a ring of dummies.",
        "",
        "Every size comes from the library's own plans. `study/blocks.tcl` runs the section's array calls "
        "from its layout script in tclsh, so every array keeps the rows, nets and tracks of the drawn "
        "section, and the section's plan (`section::plan`) gives the box and the place of every array. "
        "The GDS box is read with KLayout from the cell that `make` builds.",
        "",
        f"Written by `python3 study/area.py run` at commit {commit}.",
        "",
        "## Budget of the drawn section",
        "",
        "| array | devices | rows x columns | size (um) | area (um2) | units (um2) | dummies (um2) | "
        "tracks and risers (um2) | ring (um2) |",
        "|---|---|---|---|---|---|---|---|---|",
        *[block_row(block) for block in drawn],
        f"| sum of arrays | | | | {arrays:.0f} | {parts['units']:.0f} | {parts['dummies']:.0f} | "
        f"{parts['edge']:.0f} | {parts['ring']:.0f} |",
        "",
        "The devices column gives signal units plus dummies. Units and dummies split the box of the "
        "devices by their count. Tracks and risers is what the plan adds beyond the devices (taps and well "
        "for the MOS arrays, TopMetal1 spines for the MIM array), and ring is the guard ring with its margin.",
        "",
        "| outline | size (um) | area (um2) | over the sum of arrays |",
        "|---|---|---|---|",
        f"| sum of arrays | | {arrays:.0f} | 1.000 |",
        f"| section plan | {size_text(boxes['plan'])} | {plan_area:.0f} | {plan_area / arrays:.3f} |",
        f"| section GDS | {size_text(boxes['gds'])} | {gds_area:.0f} | {ratio:.3f} |",
        f"| area row (max) | | {limit:.0f} | {limit / arrays:.3f} |",
        "",
        f"The GDS box of the section is {gds_area:.0f} um2, {verdict(gds_area, limit)} the area row by "
        f"{abs(limit - gds_area):.0f} um2, and {ratio:.3f} times the sum of its arrays (the packing ratio). "
        f"Of the arrays, {parts['units']:.0f} um2 are signal units, {parts['dummies']:.0f} um2 row-end "
        f"dummies and the MIM dummy ring, {parts['edge']:.0f} um2 tracks, risers, taps and spines beyond "
        f"the devices, and {parts['ring']:.0f} um2 guard rings. The MOS arrays take {mos:.0f} um2 and the "
        f"MIM array {mim:.0f} um2.",
        "",
        "The arrays hold exactly the devices of the drawn netlist ("
        + ", ".join(f"{number} {key}" for key, number in sorted(devices.items())) + ").",
        "",
        "## Packing",
        "",
        "Each column is as wide as its widest array. The box splits into the arrays, the room beside "
        "the narrower arrays of a column, the room between the arrays of a column and the room above "
        "the shorter column.",
        "",
        "| column | arrays, bottom up | width x height (um) | arrays (um2) | beside (um2) | between (um2) | "
        "above (um2) |",
        "|---|---|---|---|---|---|---|",
        *[f"| {row['column']} | {', '.join(row['names'])} | {row['width']:.2f} x {row['height']:.2f} | "
          f"{row['arrays']:.0f} | {row['beside']:.0f} | {row['between']:.0f} | {row['above']:.0f} |"
          for row in placed],
        "",
        f"Of the {gds_area - arrays:.0f} um2 between the sum of the arrays and the GDS box, "
        f"{extra['beside']:.0f} um2 lie beside narrower arrays, {extra['between']:.0f} um2 between arrays "
        f"and {extra['above']:.0f} um2 above the shorter column",
    ]
    lines[-1] += (f". The room between arrays is the band below the MIM array, "
                  f"{banded[0]['between'] / banded[0]['width']:.2f} um high, where the capacitor spines drop to "
                  "Metal3 toward the trunks." if banded else ".")
    rest = gds_area - arrays - sum(extra.values())
    lines[-1] += (f" The remaining {rest:.0f} um2 is the p+ implant that Magic writes 30 nm beyond the "
                  "outer rings (see the last section).")

    by_count = dict(variants)
    drawn_q = by_count.get(counts["qsetting"])
    same = drawn_q is not None and abs(budget(drawn_q)[0] - arrays) < 0.0005
    lines += [
        "",
        "## Other counts in the Q-setting quads",
        "",
        f"Here k is the instance count a device of the {', '.join(qsetting[:-1])} and {qsetting[-1]} quads, "
        "which the mismatch study varies. Each of them is drawn in the row count that gives its smallest "
        f"box in its ring, and every other array stays as drawn, the input quad at {counts['input']} and "
        "the pairs quad at "
        f"{counts['qsetting']} included. The replica keeps its {counts['replica']} units at every k, and the "
        "shorted dummy group takes the other places of the shift quad. The estimated box "
        "is the sum of the arrays times the drawn packing ratio, which assumes columns that match the new "
        "widths as well as the drawn ones do.",
        "",
        f"| k | {' | '.join(qsetting)} | arrays (um2) | estimated box (um2) | limit (um2) | result |",
        "|---|" + "---|" * len(qsetting) + "---|---|---|---|",
    ]
    for units, blocks in variants:
        named = {block["name"]: block for block in blocks}
        sum_arrays, estimate = budget(blocks, ratio)
        lines.append(f"| {units}{' (drawn)' if units == counts['qsetting'] else ''} | "
                     + " | ".join(variant_cell(named[name]) for name in qsetting)
                     + f" | {sum_arrays:.0f} | {estimate:.0f} | {limit:.0f} | {verdict(estimate, limit)} |")
    lines += [
        "",
        (f"At k = {counts['qsetting']} the smallest boxes are the drawn ones, so the arrays add up to the drawn "
         "sum. " if same else
         f"At k = {counts['qsetting']} the smallest boxes differ from the drawn ones. ")
        + "Fewer units shrink only these three quads, and where the smallest box takes fewer and longer "
        "rows it no longer fits the drawn column width.",
        "",
        "## Placement rules",
        "",
        "Every size comes from the library's plans, which follow these rules. npn13G2 units "
        "sit on a column pitch of 5.8 um plus 1.85 um for every emitter beyond the first, the outline less "
        "0.9 um because neighbours share their substrate ring, and a block is its columns times the pitch "
        "plus 0.9 um wide. Each row has a dummy at both ends. Rows face each other in pairs and share their "
        "substrate rings, so row origins step 6.66 and 5.76 um in turn (6.21 um a row on average). A channel's "
        "Metal3 tracks keep 1.185 um from the origin of an Nx = 1 row on its collector side (1.295 um for "
        "Nx > 1) and 1.2 um on its base side, which clears the emitter plate and leaves a 0.5 um strap from "
        "every contact. They are spread evenly over the room between, at least 0.51 um apart. A row pair "
        "parts only where they do not fit, which happens above 8 tracks between rows that face with their "
        "collectors and above 7 between rows that face with their bases. The channels below the first row "
        "and above the last start as far from the row and stick out of its implant when they carry more "
        "than 4 tracks on the base side or 5 on the collector side. Where that happens, fewer and longer "
        "rows can give the smaller box. Nets that reach more "
        "than one channel get a Metal2 riser on both sides, in 7 lanes between each end dummy and its "
        "neighbour, then outside the end columns. Four fit inside the end columns' outline, the fifth passes "
        "it by 0.1 um and each one after that adds 0.5 um on both sides. The guard ring adds 1.2 um on "
        "every side. The MIM units sit on the tightest pitch that their plates and the top-metal rules "
        f"allow inside a ring of dummy units, {capacitors['pitch'][0]:.2f} um between columns and "
        f"{capacitors['pitch'][1]:.2f} um between rows for the section's {capacitors['unit']:g} um units. A row "
        "carries two TopMetal2 tracks of 2 um at 2 um spacing, so the row pitch is at least 8 um. TopMetal1 "
        "spines stand outside the ring where a side serves two capacitors.",
        "",
        "The dense `tl::mirror` places sg13_hv units on a pitch of their Activ, ng (l + 0.38) + 0.3 um, plus "
        "0.7 um (PMOS) or 0.5 um (NMOS), with a dummy at each row end. Rows are w/ng high and stack with a "
        "tap row between the two rows of a pair (2.9 um), 0.6 um between pairs and a tap 1.8 um outside "
        "a row left without a partner, in the lowest stack that reads the same from both ends. Risers run "
        "on both sides on a 0.5 um pitch from 0.3 um outside the units: one for the gate, one for every "
        "output in more than one row, one for the source where it spans rows or carries the bulk, and one "
        "for the taps where it does not. The taps reach 0.6 um past the outer units. A PMOS array sits in "
        "a well 0.3 um beyond its taps, and 0.62 um beyond an outer row with no tap outside it. A row holds "
        "the Metal3 tracks of its source and of every device in it, at least 0.7 um apart, and the library "
        "refuses a row count where they do not fit.",
        "",
        "## Plans against the drawn cells",
        "",
        f"Every cell of the library (`layout/cells`), sized by its plan in tclsh, against the bounding box "
        f"of its GDS built by `make`. A plan more than {TOLERANCE:.0%} off the drawn box fails the run.",
        "",
        "| cell | plan (um) | GDS (um) | plan over GDS |",
        "|---|---|---|---|",
    ]
    for cell, rule, drawn_size, ratio in comparison:
        lines.append(f"| {cell} | {rule[0]:.2f} x {rule[1]:.2f} | {drawn_size[0]:.2f} x {drawn_size[1]:.2f} | {ratio:.3f} |")
    lines += [
        "",
        "The GDS is 60 nm wider and taller than the plan where the cell has a guard ring, because Magic "
        "writes the ring's p+ implant 30 nm beyond the box that the plan gives it.",
    ]
    return "\n".join(lines) + "\n"


def section_box():
    """Section box from its plan and from its GDS, in um, and the rows of study/blocks.tcl placed."""
    plan = read_sizes(tcl("cells", SECTION), "study/blocks.tcl cells")
    arrays, box = parse_placed(tcl("placed"), "study/blocks.tcl placed")
    gds = drawn_cells([SECTION])
    return plan, gds, arrays, box


def check_placed(blocks, arrays):
    """The placed arrays must be the budget's, box for box."""
    sizes = {block["name"]: block["size"] for block in blocks}
    placed = {name: (x2 - x1, y2 - y1) for _, name, (x1, y1, x2, y2) in arrays}
    if sorted(sizes) != sorted(placed):
        raise StudyError(f"the plan places {', '.join(sorted(placed))}, the budget holds {', '.join(sorted(sizes))}")
    differ = [name for name in sizes if any(abs(a - b) > 0.0005 for a, b in zip(sizes[name], placed[name]))]
    if differ:
        raise StudyError(f"the plan places {', '.join(differ)} at another size than the budget")


def run():
    limit = area_limit()
    if not NETLIST.is_file():
        raise StudyError(f"{NETLIST} is missing, run make first")
    text = NETLIST.read_text()
    counts = drawn_counts(text)
    drawn = section_blocks("drawn")
    devices = check_devices(section(text), drawn)
    variants = [(units, section_blocks(units)) for units in sorted({counts["qsetting"], *COUNTS}, reverse=True)]
    missing = [name for name in QSETTING if name not in {block["name"] for block in drawn}]
    if missing:
        raise StudyError(f"the section has no {', '.join(missing)} quad")

    plan, gds, arrays, box = section_box()
    check_placed(drawn, arrays)
    boxes = {"plan": plan[SECTION], "gds": gds[SECTION]}

    npn = sorted({block["variant"] for _, blocks in variants for block in blocks if block["kind"] == "hbt"})
    check_pitch(klayout_sizes([f"{name} npn13G2 Nx={name.rsplit('nx', 1)[1]} le=0.9u we=0.07u" for name in npn]))
    cells = library_cells()
    rows, past = compare(cell_rules(cells), drawn_cells(cells))
    _, section_past = compare(plan, gds)

    TABLE.write_text(document(revision(), limit, counts, drawn, boxes, columns(arrays, box), variants,
                              QSETTING, rows, devices))
    print(f"area: table in {TABLE.relative_to(ROOT)}")
    print_comparison([], past + section_past)


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command")
    commands.add_parser("run", help="size the section and the library's cells and write study/area.md")
    sum_parser = commands.add_parser("sum", help="budget of a file of block sizes as study/blocks.tcl prints them")
    sum_parser.add_argument("blocks")
    sum_parser.add_argument("--packing", default="1", help="box over the sum of the arrays")
    section_parser = commands.add_parser("section", help="budget of the section as drawn, or at count units a "
                                         "device in its Q-setting quads")
    section_parser.add_argument("mode", help="drawn or a count")
    section_parser.add_argument("--packing", default="1", help="box over the sum of the arrays")
    packing_parser = commands.add_parser("packing", help="columns of a file of placed arrays as study/blocks.tcl "
                                         "placed prints them")
    packing_parser.add_argument("placed")
    commands.add_parser("cells", help="the library's cells, rule against the GDS that make built")
    check_parser = commands.add_parser("check", help="a file of rule sizes against one of drawn sizes")
    check_parser.add_argument("rules")
    check_parser.add_argument("drawn")
    devices_parser = commands.add_parser("devices", help="a netlist's devices against a file of block sizes")
    devices_parser.add_argument("netlist")
    devices_parser.add_argument("blocks")
    counts_parser = commands.add_parser("counts", help="instances a junction of a netlist's Q-setting and input arrays")
    counts_parser.add_argument("netlist")
    blocks_parser = commands.add_parser("blocks", help="blocks of a netlist, with count instances per Q-setting junction")
    blocks_parser.add_argument("netlist")
    blocks_parser.add_argument("count", type=int, nargs="?")
    arguments = parser.parse_args()

    try:
        if arguments.command == "sum":
            print_budget(parse_blocks(read_text(arguments.blocks), arguments.blocks), area_limit(),
                         packing_ratio(arguments.packing))
        elif arguments.command == "section":
            print_budget(section_blocks(arguments.mode), area_limit(), packing_ratio(arguments.packing))
        elif arguments.command == "packing":
            print_columns(*parse_placed(read_text(arguments.placed), arguments.placed))
        elif arguments.command == "cells":
            cells = library_cells()
            print_comparison(*compare(cell_rules(cells), drawn_cells(cells)))
        elif arguments.command == "check":
            rules = read_sizes(read_text(arguments.rules), arguments.rules)
            print_comparison(*compare(rules, read_sizes(read_text(arguments.drawn), arguments.drawn)))
        elif arguments.command == "devices":
            found = check_devices(section(read_text(arguments.netlist)),
                                  parse_blocks(read_text(arguments.blocks), arguments.blocks))
            print(" ".join(f"{key}={number}" for key, number in sorted(found.items())))
        elif arguments.command == "counts":
            print(" ".join(f"{key}={number}" for key, number in drawn_counts(read_text(arguments.netlist)).items()))
        elif arguments.command == "blocks":
            for name, kind, outline, number in section(read_text(arguments.netlist), arguments.count):
                print(f"{name} {kind} {outline} {number}")
        elif arguments.command == "run":
            run()
        else:
            parser.error("give run, sum, section, packing, cells, check, devices, counts or blocks")
    except (StudyError, mismatch.StudyError, section_bench.StudyError) as error:
        print(f"area: {error}", file=sys.stderr)
        sys.exit(1 if isinstance(error, Miss) else 2)


if __name__ == "__main__":
    main()
