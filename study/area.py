#!/usr/bin/env python3
"""Area of the section drawn dense, from the layout library's own plans, against instances per Q-setting junction."""
import argparse
import math
import os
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

# Routing between the blocks and the loss of packing them, as a share of the arrays
ROUTING = 0.15

# Height of the band below the MIM array where the section drops the capacitor spines to Metal3, in um
DROP_BAND = 7.5

# Blocks the drawn netlist must have, where eplus_ and pair_ stand for one block per integrator
EXPECTED = ("log_input", "level_shift", "eplus_", "pair_", "antilog", "capacitors", "sources", "sinks")

# npn13G2 column pitch of the layout library, in um: the outline less 0.9 of implant and shared ring
NPN_OVERHANG = 0.9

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


def number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"{source}: '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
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


def section_blocks(units, form="dense"):
    """The section's arrays at units a junction, the mirrors dense or as the section draws them."""
    return parse_blocks(tcl("section", units, form), f"study/blocks.tcl section {units} {form}")


# Budget

def share(block):
    """Area of a block with its ring and how it splits, in um2."""
    core = block["core"][0] * block["core"][1]
    plan = block["plan"][0] * block["plan"][1]
    area = block["size"][0] * block["size"][1]
    dummies = core * block["dummies"] / (block["units"] + block["dummies"])
    return {"area": area, "units": core - dummies, "dummies": dummies, "edge": plan - core, "ring": area - plan}


def budget(blocks):
    arrays = sum(share(block)["area"] for block in blocks)
    return arrays, arrays * (1 + ROUTING)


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


def print_budget(blocks, limit):
    arrays, total = budget(blocks)
    for line in block_lines(blocks):
        print(line)
    print(f"arrays_um2 = {arrays:.3f}")
    print(f"area_um2 = {total:.3f} {verdict(total, limit)} {limit:.0f}")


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


def section(text, count=None):
    """Blocks of the section as (name, kind, variant, count), with count instances per Q-setting junction if given."""
    if count is not None:
        text = mismatch.uniform(text, count)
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


FORMS = {"hbt": "dense", "mos": "dense", "mim": "as in the section"}


def fits(results, limit):
    """A sentence on the counts at which the section fits the area row with routing."""
    within = [str(units) for units, blocks in results if budget(blocks)[1] <= limit]
    over = [str(units) for units, blocks in results if budget(blocks)[1] > limit]
    if not within:
        return f"With routing the section misses the area row at every k here ({', '.join(over)})."
    if not over:
        return f"With routing the section fits the area row at every k here ({', '.join(within)})."
    return (f"With routing the section fits the area row at k = {' and '.join(within)} "
            f"and misses it at k = {' and '.join(over)}.")


def document(commit, limit, drawn, results, channel, comparison, devices):
    by_count = dict(results)
    arrays, total = budget(by_count[drawn])
    parts = {key: sum(share(block)[key] for block in by_count[drawn]) for key in ("units", "dummies", "edge", "ring")}
    mos = sum(share(block)["area"] for block in by_count[drawn] if block["kind"] == "mos")
    mos_channel = sum(share(block)["area"] for block in channel)
    mim = sum(share(block)["area"] for block in by_count[drawn] if block["kind"] == "mim")
    widest = max(block["size"][0] for block in by_count[drawn])

    lines = [
        "# Area of the section drawn dense",
        "",
        "The section holds four Nx = 1 quads (input, forward, feedback and shift, which carry the level "
        "shifts, the replica and the E+ transistors of both integrators), the Nx = 4 quad of the log input "
        "and antilog output (QD and QO), the two Nx = 2 connection pairs, the PMOS sources, the NMOS sinks "
        "and the MIM array of C1 and C2. We size every array as the layout library draws it in the dense "
        "form. `study/blocks.tcl` runs the section's own array calls from its layout script in tclsh, so "
        "every array keeps the nets, and with them the tracks, of the drawn section. The npn13G2 arrays "
        "and the two mirrors are switched to the dense form, each in the row count that gives the smallest "
        "box in its ring, and the MIM array is the section's own. Every array gets the library's default "
        "guard ring (0.5 um margin, 0.7 um ring).",
        "",
        f"Here k is the instance count of every Q-setting junction (the level shifts, the replica and "
        f"each E+ junction, all Nx = 1), which the mismatch study varies. The Nx = 1 quads hold k units "
        f"a device, the shorted dummy group of the shift quad included. QD, QO and the connection pairs "
        f"stay at {drawn} instances, as in the mismatch study, and k = {drawn} is the drawn design.",
        "",
        f"Written by `python3 study/area.py run` at commit {commit}.",
        "",
        "## Budget",
        "",
        "| k | arrays (um2) | with routing (um2) | limit (um2) | result |",
        "|---|---|---|---|---|",
    ]
    for units, blocks in results:
        sum_arrays, sum_total = budget(blocks)
        lines.append(f"| {units}{' (drawn)' if units == drawn else ''} | {sum_arrays:.0f} | {sum_total:.0f} | "
                     f"{limit:.0f} | {verdict(sum_total, limit)} |")
    lines += [
        "",
        f"At k = {drawn} the arrays add up to {arrays:.0f} um2 and {total:.0f} um2 with routing, "
        f"{total / limit:.2f} times the area row. Of the arrays, {parts['units']:.0f} um2 are signal units, "
        f"{parts['dummies']:.0f} um2 row-end dummies and the MIM dummy ring, {parts['edge']:.0f} um2 tracks, "
        f"risers, taps and spines beyond the devices, and {parts['ring']:.0f} um2 guard rings. The MOS arrays "
        f"take {mos:.0f} um2 ({mos_channel:.0f} um2 in the channel form that the section draws today) and "
        f"the MIM array {mim:.0f} um2. " + fits(results, limit),
        "",
        "## Routing allowance",
        "",
        f"We add {ROUTING:.0%} of the arrays for routing. The section routes every net on Metal4 trunks "
        f"over the arrays and lets the rings abut, so wiring takes area of its own only in the {DROP_BAND} um "
        f"band below the MIM array where the capacitor spines drop to Metal3. Across the widest block "
        f"({widest:.1f} um) that band is {DROP_BAND * widest:.0f} um2, {DROP_BAND * widest / arrays:.1%} of "
        "the arrays at the drawn k. The rest of the allowance covers packing blocks of unequal width into "
        "one outline, and it assumes a floorplan whose row counts are chosen to match the block widths. "
        "The drawn section shows what an unmatched floorplan costs, because its single column, as wide as "
        "the PMOS sources, is 1.7 times the sum of its arrays (design note \"Log-domain low-pass section\", "
        "section Layout).",
    ]

    for units, blocks in results:
        sum_arrays, sum_total = budget(blocks)
        lines += [
            "",
            f"## Blocks at k = {units}",
            "",
            "| block | form | devices | rows x columns | size (um) | area (um2) | units (um2) | dummies (um2) | "
            "tracks and risers (um2) | ring (um2) |",
            "|---|---|---|---|---|---|---|---|---|---|",
        ]
        for block in blocks:
            part = share(block)
            width, height = block["size"]
            lines.append(f"| {block['name']} | {FORMS[block['kind']]} | {block['units']} + {block['dummies']} "
                         f"{block['variant']} | {block['rows']} x {block['columns']} | {width:.2f} x {height:.2f} | "
                         f"{part['area']:.0f} | {part['units']:.0f} | {part['dummies']:.0f} | {part['edge']:.0f} | "
                         f"{part['ring']:.0f} |")
        lines += [f"| sum | | | | | {sum_arrays:.0f} | | | | |",
                  f"| with routing | | | | | {sum_total:.0f} | | | | |"]

    lines += [
        "",
        "The devices column gives signal units plus dummies. Units and dummies split the box of the "
        "devices by their count. Tracks and risers is what the plan adds beyond the devices (taps and well "
        "for the MOS arrays, TopMetal1 spines for the MIM array), and ring is the guard ring with its margin.",
        "",
        f"At k = {drawn} the arrays hold exactly the devices of the drawn netlist ("
        + ", ".join(f"{number} {key}" for key, number in sorted(devices.items()))
        + "). At other k the shorted dummy group follows the quad, while the mismatch study keeps it at "
        f"{drawn}.",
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
        "allow (9.2 um at 8 um) inside a ring of dummy units, with TopMetal1 spines outside the ring where a "
        "side serves two capacitors.",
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


def run():
    limit = area_limit()
    if not NETLIST.is_file():
        raise StudyError(f"{NETLIST} is missing, run make first")
    text = NETLIST.read_text()
    drawn = mismatch.drawn_count(text)
    netlist_blocks = section(text)
    results = [(units, section_blocks(units)) for units in sorted({drawn, *COUNTS}, reverse=True)]
    devices = check_devices(netlist_blocks, dict(results)[drawn])
    channel = [block for block in section_blocks(drawn, "channel") if block["kind"] == "mos"]

    npn = sorted({block["variant"] for _, blocks in results for block in blocks if block["kind"] == "hbt"})
    check_pitch(klayout_sizes([f"{name} npn13G2 Nx={name.rsplit('nx', 1)[1]} le=0.9u we=0.07u" for name in npn]))
    cells = library_cells()
    rows, past = compare(cell_rules(cells), drawn_cells(cells))

    TABLE.write_text(document(revision(), limit, drawn, results, channel, rows, devices))
    print(f"area: table in {TABLE.relative_to(ROOT)}")
    print_comparison([], past)


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command")
    commands.add_parser("run", help="size the section and the library's cells and write study/area.md")
    sum_parser = commands.add_parser("sum", help="budget of a file of block sizes as study/blocks.tcl prints them")
    sum_parser.add_argument("blocks")
    section_parser = commands.add_parser("section", help="budget of the section drawn dense at count units a junction")
    section_parser.add_argument("count", type=int)
    commands.add_parser("cells", help="the library's cells, rule against the GDS that make built")
    check_parser = commands.add_parser("check", help="a file of rule sizes against one of drawn sizes")
    check_parser.add_argument("rules")
    check_parser.add_argument("drawn")
    devices_parser = commands.add_parser("devices", help="a netlist's devices against a file of block sizes")
    devices_parser.add_argument("netlist")
    devices_parser.add_argument("blocks")
    blocks_parser = commands.add_parser("blocks", help="blocks of a netlist, with count instances per Q-setting junction")
    blocks_parser.add_argument("netlist")
    blocks_parser.add_argument("count", type=int, nargs="?")
    arguments = parser.parse_args()

    try:
        if arguments.command == "sum":
            print_budget(parse_blocks(read_text(arguments.blocks), arguments.blocks), area_limit())
        elif arguments.command == "section":
            print_budget(section_blocks(arguments.count), area_limit())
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
        elif arguments.command == "blocks":
            for name, kind, outline, number in section(read_text(arguments.netlist), arguments.count):
                print(f"{name} {kind} {outline} {number}")
        elif arguments.command == "run":
            run()
        else:
            parser.error("give run, sum, section, cells, check, devices or blocks")
    except (StudyError, mismatch.StudyError, section_bench.StudyError) as error:
        print(f"area: {error}", file=sys.stderr)
        sys.exit(1 if isinstance(error, Miss) else 2)


if __name__ == "__main__":
    main()
