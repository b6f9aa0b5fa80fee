#!/usr/bin/env python3
"""Area of the section from the kit's PCell outlines, against instances per translinear junction."""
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
COUNTS = (8, 24)

# Blocks the drawn section must have, where eplus_ and pair_ stand for one block per integrator
EXPECTED = ("log_input", "level_shift", "eplus_", "pair_", "antilog", "capacitors", "sources", "sinks")

# Signed-off test cells of the layout library, as hbt blocks: cell, variant, units, per row
CALIBRATION = (
    ("quad_nx1_u2", "npn13G2_nx1", 8, 8),
    ("quad_nx2_u4", "npn13G2_nx2", 16, 8),
    ("pair_1to1_nx2_u2", "npn13G2_nx2", 4, 4),
)

# npn13G2 rows as layout/primitives/tl.tcl and array.tcl draw them, in um.
# The column pitch is the outline less the implant overhang (0.2 each side) and one
# shared substrate ring width (0.5), which gives 5.8 + 1.85 (Nx - 1).
NPN_OVERHANG = 0.9
ROW_GAP = 0.5
TRACKS = 4
CHANNEL = (TRACKS - 1) * 0.7 + 0.3 + ROW_GAP
RISERS = 0.6 + 0.5 * TRACKS
RING = 1.0 + 0.7
MIM_PITCH = 10.0
ROUTING = 0.10
ROW_LENGTH = 93.0


class StudyError(Exception):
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


def records(path):
    """(place, words, line) for every line of a text file that is not blank or a comment."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None
    for index, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and not words[0].startswith("#"):
            yield f"{path}:{index}", words, line.strip()


def read_outlines(path):
    outlines = {}
    for where, words, line in records(path):
        if len(words) != 3:
            raise StudyError(f"{where}: expected 'variant width height', got '{line}'")
        if words[0] in outlines:
            raise StudyError(f"{where}: {words[0]} is given twice")
        outlines[words[0]] = (number(words[1], where), number(words[2], where))
    if not outlines:
        raise StudyError(f"{path} holds no outline")
    return outlines


def read_blocks(path):
    blocks = []
    for where, words, line in records(path):
        if len(words) != 5 or words[1] not in ("hbt", "mos", "mim"):
            raise StudyError(f"{where}: expected 'name hbt|mos|mim variant count per_row', got '{line}'")
        name, kind, variant = words[:3]
        try:
            count, per_row = int(words[3]), int(words[4])
        except ValueError:
            raise StudyError(f"{where}: count and per_row must be integers") from None
        if count < 1 or per_row < 1:
            raise StudyError(f"{where}: count and per_row must be at least 1")
        blocks.append((name, kind, variant, count, per_row))
    if not blocks:
        raise StudyError(f"{path} holds no block")
    return blocks


def place(kind, count, per_row, width, height):
    """Placed width and height of one block, with its dummies, channels and ring."""
    if kind == "mim":
        if max(width, height) > MIM_PITCH:
            raise StudyError(f"a {width} x {height} um MIM unit does not fit the {MIM_PITCH} um pitch")
        columns = math.ceil(math.sqrt(count))
        rows = math.ceil(count / columns)
        return (columns + 2) * MIM_PITCH, (rows + 2) * MIM_PITCH

    rows = math.ceil(count / per_row)
    columns = min(per_row, count) + 2
    if kind == "hbt":
        pitch = width - NPN_OVERHANG
        placed_width = columns * pitch + NPN_OVERHANG + RISERS
        placed_height = rows * (height + ROW_GAP) + (rows + 1) * CHANNEL
    else:
        placed_width = columns * width
        placed_height = rows * height + (rows + 1) * CHANNEL
    return placed_width + 2 * RING, placed_height + 2 * RING


def total(blocks, outlines):
    rows = []
    for name, kind, variant, count, per_row in blocks:
        if variant not in outlines:
            raise StudyError(f"block {name}: no outline for {variant}")
        width, height = outlines[variant]
        placed_width, placed_height = place(kind, count, per_row, width, height)
        rows.append({"name": name, "kind": kind, "variant": variant, "count": count, "per_row": per_row,
                     "devices": count * width * height, "width": placed_width, "height": placed_height,
                     "placed": placed_width * placed_height})
    placed = sum(row["placed"] for row in rows)
    return rows, placed, placed * (1 + ROUTING)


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
    """Outline name and PCell line of a kit device of the netlist."""
    values = dict(word.split("=", 1) for word in parameters)
    if model == "npn13G2":
        nx = values.get("Nx", "1")
        return f"npn13G2_nx{nx}", f"npn13G2 Nx={nx} le=0.9u we=0.07u"
    width, length = microns(values.get("w", ""), name), microns(values.get("l", ""), name)
    if model == "cap_cmim":
        return f"cmim_{width}x{length}", f"cmim w={width}u l={length}u"
    if model in ("sg13_hv_pmos", "sg13_hv_nmos"):
        kind = model.split("_")[-1]
        fingers = values.get("ng", "1")
        return f"hv_{kind}_{width}_{length}_ng{fingers}", f"{kind}HV w={width}u l={length}u ng={fingers}"
    raise StudyError(f"{name}: no outline for model {model}")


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
    """Blocks of the section as (name, kind, variant, count), with count instances per Q-setting junction if given.

    Returns the blocks and the PCell line of every variant in them.
    """
    if count is not None:
        text = mismatch.uniform(text, count)
    devices = section_bench.flatten(section_bench.parse_netlist(text, NETLIST))
    found = {}
    pcells = {}
    for name, nodes, model, parameters in devices:
        block, kind = block_of(name, nodes, model)
        outline, pcell = variant(model, parameters, name)
        pcells[outline] = pcell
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
    return [(block, *found[block]) for block in ordered], pcells


def per_row(kind, width):
    """Units per row, so that every row is close to the same length."""
    pitch = width - NPN_OVERHANG if kind == "hbt" else width
    return max(1, round(ROW_LENGTH / pitch))


def placed_blocks(blocks, outlines):
    return [(name, kind, outline, number, per_row(kind, outlines[outline][0]))
            for name, kind, outline, number in blocks]


def make_outlines(devices):
    RUNS.mkdir(parents=True, exist_ok=True)
    source = RUNS / "devices.txt"
    target = RUNS / "outlines.txt"
    lines = [f"{name} {pcell}\n" for name, pcell in devices.items()]
    for cell, _, _, _ in CALIBRATION:
        path = ROOT / "build" / "gds" / f"{cell}.gds"
        if not path.is_file():
            raise StudyError(f"{path} is missing, run make first")
        lines.append(f"{cell} gds path={path}\n")
    source.write_text("".join(lines))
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
    outlines = read_outlines(target)
    missing = [name for name in devices if name not in outlines]
    missing += [cell for cell, _, _, _ in CALIBRATION if cell not in outlines]
    if missing:
        raise StudyError(f"{target} lacks {', '.join(missing)}")
    return outlines


def check_pitch(outlines):
    """The npn13G2 pitch from the outlines must match the one the layout library uses."""
    for name in outlines:
        if not name.startswith("npn13G2_nx"):
            continue
        nx = int(name.rsplit("nx", 1)[1])
        pitch = outlines[name][0] - NPN_OVERHANG
        expected = 5.8 + 1.85 * (nx - 1)
        if abs(pitch - expected) > 0.0005:
            raise StudyError(f"npn13G2 Nx={nx}: the outline gives a pitch of {pitch:.3f} um, the layout library {expected:.3f} um")


def verdict(value, limit):
    return "within" if value <= limit else "over"


def document(outlines, pcells, limit, drawn, results):
    by_count = {count: result for count, result in results}
    rows, placed, whole = by_count[drawn]
    devices = sum(row["devices"] for row in rows)
    groups = {}
    for row in rows:
        if row["kind"] == "hbt":
            group = f"the Nx = {row['variant'].rsplit('nx', 1)[1]} npn13G2 arrays"
        else:
            group = {"mim": "the MIM array", "mos": "the MOS sources and sinks"}[row["kind"]]
        groups[group] = groups.get(group, 0) + row["placed"]
    largest = sorted(groups.items(), key=lambda item: -item[1])
    others = [count for count, _ in results if count != drawn]

    lines = [
        "# Area of the section from PCell outlines",
        "",
        "The section holds npn13G2 arrays for the log input (QD), the level shifts and the replica (Q_L, QLR), "
        "the E+ transistors of both integrators, the connection pairs and the antilog output (QO), one MIM "
        "array for C1 and C2 of both sides, the sg13_hv PMOS sources and the sg13_hv NMOS sinks. "
        "We estimate its area from the bounding boxes of the kit's SG13_dev PCells, made by KLayout "
        "(`study/outlines.py`), and the placement rules below. The blocks, their device counts and the "
        "PCell parameters are read from `build/netlist/log_lowpass.spice`. "
        "Here k is the instance count of every Q-setting junction (Q_L, QLR and each Q_E, all Nx = 1), "
        f"as in the mismatch study, and k = {drawn} is the drawn design.",
        "",
        "This file is written by `python3 study/area.py run`.",
        "",
        "## Result",
        "",
        "| k | devices (um2) | placed with routing (um2) | limit (um2) | result |",
        "|---|---|---|---|---|",
    ]
    for count, (count_rows, _, count_whole) in results:
        count_devices = sum(row["devices"] for row in count_rows)
        lines.append(f"| {count}{' (drawn)' if count == drawn else ''} | {count_devices:.0f} | {count_whole:.0f} | "
                     f"{limit:.0f} | {verdict(count_whole, limit)} |")
    lines += [
        "",
        "Devices is the count times the outline area, without dummies, channels or rings. "
        "Placed is the sum of the block bounding boxes with all of them, plus the routing allowance. "
        "The limit is the area row of the locked limits.",
        "",
        f"At the drawn k = {drawn} the device outlines alone add up to {devices:.0f} um2, which is "
        f"{devices / limit:.0%} of the limit before any dummy, channel, ring or wire. "
        f"Placed with the rules below, the section needs {whole:.0f} um2 ({whole / limit:.2f} times the limit). "
        "The placed blocks split into "
        + ", ".join(f"{value:.0f} um2 for {name}" for name, value in largest[:-1])
        + f" and {largest[-1][1]:.0f} um2 for {largest[-1][0]}. "
        + " ".join(f"At k = {count} the section needs {by_count[count][2]:.0f} um2 "
                   f"({by_count[count][2] - whole:+.0f} um2)." for count in others),
        "",
        f"## Blocks at k = {drawn}",
        "",
        "| block | variant | count | per row | devices (um2) | placed (um) | placed (um2) |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        row_count = "-" if row["kind"] == "mim" else min(row["per_row"], row["count"])
        lines.append(f"| {row['name']} | {row['variant']} | {row['count']} | {row_count} | {row['devices']:.0f} | "
                     f"{row['width']:.1f} x {row['height']:.1f} | {row['placed']:.0f} |")
    lines += [f"| sum | | | | {devices:.0f} | | {placed:.0f} |",
              f"| with routing | | | | | | {whole:.0f} |",
              "",
              "## Outlines",
              "",
              "| variant | PCell and parameters | width (um) | height (um) | area (um2) |",
              "|---|---|---|---|---|"]
    for name, pcell in sorted(pcells.items()):
        width, height = outlines[name]
        lines.append(f"| {name} | {pcell} | {width:.3f} | {height:.3f} | {width * height:.1f} |")
    lines += [
        "",
        "## Placement rules",
        "",
        f"npn13G2 units are placed in rows as the layout library draws them. The column pitch is the outline "
        f"width less {NPN_OVERHANG} um because neighbours share one substrate ring, which gives 5.80 um at Nx = 1 "
        f"and 11.35 um at Nx = 4. The script stops if the outlines disagree with the library's pitch. "
        f"Every block has rows of about {ROW_LENGTH:.0f} um (the nearest whole number of pitches) with one dummy "
        f"at each end. A row is the outline height plus a {ROW_GAP} um gap, and every row "
        f"has a routing channel of {TRACKS} Metal3 tracks ({CHANNEL:.1f} um with its gap), with one more channel "
        f"per block. Risers for nets in more than one channel take {RISERS:.1f} um at the right of the block. "
        f"The MOS arrays use the same channels and dummies, with the devices abutted at their "
        f"outlines. Every HBT and MOS block has a guard ring of {RING:.1f} um per side (1.0 um margin and "
        f"0.7 um ring). The MIM units sit on a {MIM_PITCH:.0f} um pitch in a near-square grid inside a ring of "
        f"dummy units. Routing between blocks is taken as {ROUTING:.0%} of the placed blocks, and the blocks are "
        "taken to pack without other gaps.",
        "",
        "The same rules applied to the library's signed-off test cells (built by `make`) give the following, "
        "against the bounding box of each cell's GDS. The quads carry 12 nets in their channels and come out "
        "taller than the rule.",
        "",
        "| cell | units | rule (um) | GDS (um) | rule over GDS |",
        "|---|---|---|---|---|",
    ]
    for cell, variant_name, units, units_per_row in CALIBRATION:
        width, height = place("hbt", units, units_per_row, *outlines[variant_name])
        drawn_width, drawn_height = outlines[cell]
        lines.append(f"| {cell} | {units} x {variant_name} | {width:.1f} x {height:.1f} | "
                     f"{drawn_width:.1f} x {drawn_height:.1f} | {width * height / (drawn_width * drawn_height):.2f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command")
    commands.add_parser("run", help="make the outlines with KLayout and write study/area.md")
    sum_parser = commands.add_parser("sum", help="area of a block file over an outline file")
    sum_parser.add_argument("blocks")
    sum_parser.add_argument("outlines")
    blocks_parser = commands.add_parser("blocks", help="blocks of a netlist, with count instances per Q-setting junction")
    blocks_parser.add_argument("netlist")
    blocks_parser.add_argument("count", type=int, nargs="?")
    arguments = parser.parse_args()

    try:
        limit = area_limit()
        if arguments.command == "sum":
            rows, placed, whole = total(read_blocks(arguments.blocks), read_outlines(arguments.outlines))
            for row in rows:
                print(f"{row['name']} {row['width']:.3f} x {row['height']:.3f} = {row['placed']:.3f}")
            print(f"placed_um2 = {placed:.3f}")
            print(f"area_um2 = {whole:.3f} {verdict(whole, limit)} {limit:.0f}")
        elif arguments.command == "blocks":
            try:
                text = Path(arguments.netlist).read_text()
            except OSError as error:
                raise StudyError(f"{arguments.netlist}: {error.strerror}") from None
            for name, kind, outline, number in section(text, arguments.count)[0]:
                print(f"{name} {kind} {outline} {number}")
        elif arguments.command == "run":
            if not NETLIST.is_file():
                raise StudyError(f"{NETLIST} is missing, run make first")
            text = NETLIST.read_text()
            drawn = mismatch.drawn_count(text)
            sections = {count: section(text, count if count != drawn else None)
                        for count in sorted({drawn, *COUNTS})}
            pcells = {}
            for _, found in sections.values():
                pcells.update(found)
            for _, variant_name, _, _ in CALIBRATION:
                nx = variant_name.rsplit("nx", 1)[1]
                pcells.setdefault(variant_name, f"npn13G2 Nx={nx} le=0.9u we=0.07u")
            outlines = make_outlines(pcells)
            check_pitch(outlines)
            results = [(count, total(placed_blocks(blocks, outlines), outlines))
                       for count, (blocks, _) in sections.items()]
            TABLE.write_text(document(outlines, pcells, limit, drawn, results))
            print(f"area: table in {TABLE.relative_to(ROOT)}")
        else:
            parser.error("give run, sum or blocks")
    except (StudyError, mismatch.StudyError, section_bench.StudyError) as error:
        print(f"area: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
