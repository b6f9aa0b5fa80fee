#!/usr/bin/env python3
"""Area and supply budgets of the seventh-order cascade, from its schematics and the section's drawn arrays."""
import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import area

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = ROOT / "schematic"
NETLIST = ROOT / "build" / "netlist" / "cascade7.spice"
LIMITS = ROOT / "signoff" / "cascade7.limits.toml"
LIBRARY = ROOT / "layout" / "library.tcl"
TOP = "cascade7"

# Top-level instances of each block, in the order of the table
BLOCKS = (
    ("bias tree", ("xbias",)),
    ("input", ("xinp", "xinn", "xsinp0", "xsinp1", "xsinn0", "xsinn1")),
    ("pole", ("xpole",)),
    ("low", ("xlow",)),
    ("middle", ("xmiddle",)),
    ("high", ("xhigh",)),
    ("output", ("xoutp", "xoutn")),
)

# Top-level cap_cmim instances go to the MIM array of the section that their name starts with
CAPACITORS = (("CP", "pole"), ("CL", "low"), ("CM", "middle"), ("CH", "high"))

# xschem symbols that carry no device
CONNECTIONS = {"iopin", "ipin", "opin", "lab_pin", "lab_wire", "noconn", "title"}

KIT = {"npn13G2": "hbt", "sg13_hv_pmos": "mos", "sg13_hv_nmos": "mos", "cap_cmim": "mim"}
PARTS = (("junctions", "npn13G2"), ("sources", "sg13_hv_pmos"), ("sinks", "sg13_hv_nmos"))

# Top of the tuning range: 1.25 times the 10 uA PTAT reference, at 85 C
TUNE_TOP = 1.25
REFERENCE_UA = 10.0
HOT_C = 85.0

# Likely device counts of the next issue's blocks, each a (group, units, variant) list. The boost is
# taken as one more two-integrator block (as a biquad, no MIM of its own, since it weights the
# sections' states) with a bias tree of its own for the second current. The gain stage puts the loop
# of Q1, the series transistor and Q2 (twice the antilog's area) on each side in place of the
# antilog, and mirrors K I_B (10 I_B at +10 dB) at the unit current of the sources.
NEXT_AREA = (
    ("boost", (("junctions", 256, "npn13G2_nx1"), ("sources", 16, "pmosHV_w40p0_l1p0_ng4"),
               ("sinks", 16, "nmosHV_w30p0_l4p0_ng2"), ("bias junctions", 16, "npn13G2_nx1"),
               ("bias sources", 8, "pmosHV_w40p0_l1p0_ng4"), ("bias sinks", 4, "nmosHV_w30p0_l4p0_ng2"))),
    ("gain stage", (("junctions", 96, "npn13G2_nx4"), ("sources", 84, "pmosHV_w40p0_l1p0_ng4"))),
)

# VDD branches of the same blocks in units of I_TUNE at top boost and top gain. The boost block
# draws as a biquad (4 sources, 8 E+ collectors at I_B) plus its diode and replica, with its
# current at most I_TUNE. At K = 10 each side of the gain stage draws K I_B and sqrt(K) I_B through
# Q1, and the gain reference diode one I_B. I_B is the sections' current, half of I_TUNE (four
# source units against the eight of the ITUNE diode).
GAIN_TOP = 10.0
SECTION_SHARE = 0.5
NEXT_SUPPLY = (
    ("boost", (4 + 8) * SECTION_SHARE + 2),
    ("gain stage", (2 * (GAIN_TOP + math.sqrt(GAIN_TOP)) + 1) * SECTION_SHARE),
)


class BudgetError(Exception):
    pass


class Miss(BudgetError):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"{path}: {error.strerror}") from None


def limit(name, path=LIMITS):
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle)["spec"]
        return float(next(row for row in rows if row.get("name") == name)["max"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, ValueError, StopIteration) as error:
        raise BudgetError(f"{path}: no {name} row with a max ({error or 'absent'})") from None


def verdict(value, bound):
    return "within" if value <= bound else "over"


# Schematics

def braced(text, start, source):
    """End index of the brace block that opens at text[start], honouring backslash escapes."""
    depth = 0
    index = start
    while index < len(text):
        char = text[index]
        if char == "\\":
            index += 2
            continue
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return index
        index += 1
    raise BudgetError(f"{source}: unclosed attribute block from line {text.count(chr(10), 0, start) + 1}")


def components(text, source):
    """(symbol, attributes, line) of every component of an xschem schematic."""
    found = []
    for match in re.finditer(r"^C \{([^}]*)\}\s+\S+\s+\S+\s+\S+\s+\S+\s+\{", text, re.MULTILINE):
        end = braced(text, match.end() - 1, source)
        body = text[match.end():end]
        attributes = {key: value.strip('"') for key, value in
                      re.findall(r'(\w+)\s*=\s*("(?:[^"\\]|\\.)*"|[^\s"]+)', body)}
        found.append((match.group(1), attributes, f"{source}:{text.count(chr(10), 0, match.start()) + 1}"))
    return found


def multiplicity(name, where):
    """Base name and instance count of an xschem name such as QD[15:0]."""
    match = re.fullmatch(r"([A-Za-z_][\w.]*)(?:\[(\d+)(?::(\d+))?\])?", name)
    if not match:
        raise BudgetError(f"{where}: instance name '{name}' is not NAME or NAME[A:B]")
    first, last = match.group(2), match.group(3)
    if first is None or last is None:
        return match.group(1), 1
    return match.group(1), abs(int(first) - int(last)) + 1


def microns(text, where):
    """A schematic length (40u, 850n, 8.2e-6) in um."""
    try:
        if text.endswith("u"):
            value = float(text[:-1])
        elif text.endswith("n"):
            value = float(text[:-1]) * 1e-3
        else:
            value = float(text) * 1e6
    except ValueError:
        raise BudgetError(f"{where}: '{text}' is not a length") from None
    if not math.isfinite(value) or value <= 0:
        raise BudgetError(f"{where}: '{text}' is not a positive length")
    return value


def micron_name(value):
    """As tl::micron_name: 40 gives 40p0, 8.25 gives 8p25."""
    text = f"{value:.3f}".rstrip("0")
    return (text + "0" if text.endswith(".") else text).replace(".", "p")


def whole(text, where, what, low, high):
    if not re.fullmatch(r"\d+", text or "") or not low <= int(text) <= high:
        raise BudgetError(f"{where}: {what} '{text}' is not a whole number from {low} to {high}")
    return int(text)


def variant(model, attributes, where):
    """The layout library's variant name of a kit device."""
    if model == "npn13G2":
        return f"npn13G2_nx{whole(attributes.get('Nx', '1'), where, 'Nx', 1, 10)}"
    w = micron_name(microns(attributes.get("w", ""), where))
    l = micron_name(microns(attributes.get("l", ""), where))
    if model == "cap_cmim":
        return f"cmim_w{w}_l{l}"
    ng = whole(attributes.get("ng", "1"), where, "ng", 1, 64)
    return f"{'pmos' if model.endswith('pmos') else 'nmos'}HV_w{w}_l{l}_ng{ng}"


def devices(cell, folder, parents=()):
    """Kit devices of a schematic, flattened: (top-level instance, base name, model, variant, count)."""
    if cell in parents:
        raise BudgetError(f"{cell}.sch places itself through {' > '.join(parents)}")
    path = Path(folder) / f"{cell}.sch"
    if not path.is_file():
        raise BudgetError(f"{path} is missing{f', placed in {parents[-1]}.sch' if parents else ''}")
    found = []
    for symbol, attributes, where in components(read_text(path), str(path)):
        name = Path(symbol).stem
        if name in CONNECTIONS:
            continue
        base, count = multiplicity(attributes.get("name", ""), where)
        if attributes.get("m", "1") != "1":
            raise BudgetError(f"{where}: m={attributes['m']} on {base}; repeat the instance instead")
        if name in KIT:
            found.append(("", base, name, variant(name, attributes, where), count))
        else:
            for _, inner, model, kind, number in devices(name, folder, parents + (cell,)):
                found.append((base, inner, model, kind, number * count))
    return found


def blocks(folder):
    """Units by block and part, and the MIM units of each section by capacitor."""
    placed = {instance: block for block, instances in BLOCKS for instance in instances}
    units = {block: {} for block, _ in BLOCKS}
    capacitors = {section: {} for _, section in CAPACITORS}
    seen = set()
    for instance, base, model, kind, count in devices(TOP, folder):
        if not instance:
            if model != "cap_cmim":
                raise BudgetError(f"{TOP}.sch places {base} ({model}) outside every block")
            section = next((section for prefix, section in CAPACITORS if base.startswith(prefix)), None)
            if section is None:
                raise BudgetError(f"{TOP}.sch: capacitor {base} belongs to no section "
                                  f"({', '.join(prefix + '*' for prefix, _ in CAPACITORS)})")
            capacitors[section][base] = (kind, count)
            continue
        if instance not in placed:
            raise BudgetError(f"{TOP}.sch: instance {instance} is in no block")
        if model == "cap_cmim":
            raise BudgetError(f"{TOP}.sch: {instance} holds capacitor {base}, the budget has MIM only at the top")
        seen.add(instance)
        part = dict((model, part) for part, model in PARTS)[model]
        group = units[placed[instance]].setdefault(part, {})
        group[kind] = group.get(kind, 0) + count
    missing = [instance for instance in placed if instance not in seen]
    if missing:
        raise BudgetError(f"{TOP}.sch lacks {', '.join(missing)}")
    empty = [section for section, found in capacitors.items() if not found]
    if empty:
        raise BudgetError(f"{TOP}.sch has no capacitor of the {', '.join(empty)} section")
    return units, capacitors


# Section's drawn arrays

def rates(section_blocks):
    """um2 a signal unit of each HBT and MOS variant, over every array of the section that holds it."""
    totals = {}
    for block in section_blocks:
        if block["kind"] == "mim":
            continue
        area_um2, units = totals.get(block["variant"], (0.0, 0))
        totals[block["variant"]] = (area_um2 + block["size"][0] * block["size"][1], units + block["units"])
    return {name: area_um2 / units for name, (area_um2, units) in totals.items()}


def spine_allowance(section_blocks):
    """Width that the section's TopMetal1 spines add to its MIM array, in um."""
    caps = [block for block in section_blocks if block["kind"] == "mim"]
    if len(caps) != 1:
        raise BudgetError(f"the section has {len(caps)} MIM arrays, the budget takes its spines from one")
    return caps[0]["plan"][0] - caps[0]["core"][0]


def packing(section_blocks):
    """Section plan box over the sum of its arrays."""
    _, box = area.parse_placed(area.tcl("placed"), "study/blocks.tcl placed")
    arrays = sum(block["size"][0] * block["size"][1] for block in section_blocks)
    return (box[2] - box[0]) * (box[3] - box[1]) / arrays


def unit_pitch(kind):
    """Pitch and unit box of a cmim variant in the layout library, in um: (px, py, box_w, box_h)."""
    match = re.fullmatch(r"cmim_w(\d+)p(\d+)_l(\d+)p(\d+)", kind)
    if not match:
        raise BudgetError(f"no cmim size in '{kind}'")
    w, l = (round(float(f"{match.group(i)}.{match.group(i + 1)}") * 1000) for i in (1, 3))
    script = (f"source {{{LIBRARY}}}\nset tl::mode list\n"
              f"set plan [tl::caparray -w {w} -l {l} -map {{AB BA}}]\n"
              "lassign [tl::bbox [dict create shapes {} devices [dict get $plan devices]]] x1 y1 x2 y2\n"
              "puts \"[dict get $plan pitch] [expr {$x2 - $x1}] [expr {$y2 - $y1}]\"\n")
    try:
        result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise BudgetError("tclsh is not on the path") from None
    except subprocess.TimeoutExpired:
        raise BudgetError("tl::caparray gave no pitch within 60 s") from None
    words = result.stdout.split()
    if result.returncode or len(words) != 4:
        raise BudgetError(f"tl::caparray {kind}: {(result.stdout + result.stderr).strip()}")
    px, py, core_w, core_h = (float(word) / 1000 for word in words)
    return px, py, core_w - 3 * px, core_h - 3 * py


def mim_array(units, capacitors, pitch, spines):
    """Smallest box of units in a full ring of dummies, the fewer rows on a tie."""
    px, py, box_w, box_h = pitch
    best = None
    for rows in range(1, units + 1):
        columns = -(-units // rows)
        width = (columns + 1) * px + box_w + (spines if capacitors > 2 else 0)
        height = (rows + 1) * py + box_h
        if best is None or width * height < best["width"] * best["height"] - 1e-9:
            best = {"rows": rows, "columns": columns, "width": width, "height": height,
                    "dummies": (rows + 2) * (columns + 2) - units}
    return best


# Area budget

def area_budget(folder, section_blocks):
    units, capacitors = blocks(folder)
    rate = rates(section_blocks)
    spines = spine_allowance(section_blocks)
    pitches = {}

    def price(kind, count):
        if kind not in rate:
            raise BudgetError(f"the section has no array of {kind} to price {count} units from")
        return rate[kind] * count

    rows = []
    for block, _ in BLOCKS:
        row = {"block": block}
        for part, _ in PARTS:
            group = units[block].get(part, {})
            row[part] = (sum(group.values()), sum(price(kind, count) for kind, count in group.items()))
        row["mim"] = (0, 0.0, None)
        if block in capacitors:
            sizes = {kind for kind, _ in capacitors[block].values()}
            if len(sizes) != 1:
                raise BudgetError(f"the {block} section mixes cmim sizes {', '.join(sorted(sizes))}")
            kind = sizes.pop()
            if kind not in pitches:
                pitches[kind] = unit_pitch(kind)
            count = sum(number for _, number in capacitors[block].values())
            array = mim_array(count, len(capacitors[block]), pitches[kind], spines)
            array["kind"] = kind
            row["mim"] = (count, array["width"] * array["height"], array)
        row["total"] = sum(row[part][1] for part in ("junctions", "sources", "sinks", "mim"))
        rows.append(row)

    next_rows = []
    for block, groups in NEXT_AREA:
        next_rows.append((block, groups, sum(price(kind, count) for _, count, kind in groups)))
    return rows, next_rows, rate


def print_area(rows, next_rows, rate, ratio, bound):
    print("| block | junctions | um2 | sources | um2 | sinks | um2 | MIM units | MIM array (um) | um2 | total (um2) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        count, mim_um2, array = row["mim"]
        shape = (f"{array['rows']} x {array['columns']} + {array['dummies']}, "
                 f"{array['width']:.2f} x {array['height']:.2f}" if array else "")
        print(f"| {row['block']} | " + " | ".join(f"{row[part][0]} | {row[part][1]:.0f}" for part, _ in PARTS)
              + f" | {count} | {shape} | {mim_um2:.0f} | {row['total']:.0f} |")
    arrays = sum(row["total"] for row in rows)
    total = arrays * ratio
    print(f"rates_um2 = " + " ".join(f"{kind}={value:.3f}" for kind, value in sorted(rate.items())))
    print(f"arrays_um2 = {arrays:.3f}")
    print(f"packing = {ratio:.4f} adds {total - arrays:.1f}")
    print(f"area_um2 = {total:.3f} {verdict(total, bound)} {bound:.0f}")
    left = bound - total
    print(f"left_um2 = {left:.3f}")
    needed = 0.0
    for block, groups, arrays_next in next_rows:
        print(f"next {block} " + " ".join(f"{group.replace(' ', '_')}={count}x{kind}" for group, count, kind in groups)
              + f" arrays {arrays_next:.1f} packed {arrays_next * ratio:.1f}")
        needed += arrays_next * ratio
    print(f"next_um2 = {needed:.1f} against {left:.3f} left, {verdict(needed, left)}")
    if total > bound:
        raise Miss(f"the cascade's arrays come to {total:.1f} um2 packed, over the area row of {bound:.0f} um2")


# Supply budget, from the xschem netlist of the same schematics

def subcircuits(text, source):
    cells = {}
    current = None
    for index, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise BudgetError(f"{source}:{index}: .subckt without a name")
            current = words[1]
            cells[current] = {"ports": words[2:], "lines": []}
        elif head == ".ends":
            current = None
        elif current is not None and head[0] == "x":
            cells[current]["lines"].append((f"{source}:{index}", words))
    if TOP not in cells:
        raise BudgetError(f"{source} has no .subckt {TOP}")
    return cells


def flat(cells, cell, nets, path, found):
    for where, words in cells[cell]["lines"]:
        names = [word for word in words[1:] if "=" not in word]
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if len(names) < 2:
            raise BudgetError(f"{where}: unparsed line '{' '.join(words)}'")
        model = names[-1]
        mapped = [nets.get(net, f"{'/'.join(path)}/{net}") for net in names[:-1]]
        if model in KIT:
            found.append((path, re.sub(r"\[\d+\]$", "", words[0][1:]), model, mapped, values))
        elif model in cells:
            ports = cells[model]["ports"]
            if len(ports) != len(mapped):
                raise BudgetError(f"{where}: {model} has {len(ports)} ports, the line gives {len(mapped)}")
            flat(cells, model, dict(zip(ports, mapped)), path + (words[0],), found)
        else:
            raise BudgetError(f"{where}: no subcircuit or kit model '{model}'")


def branches(netlist):
    """VDD branches in units of I_TUNE, and the HBT groups whose collectors the output pins feed."""
    source = str(netlist)
    cells = subcircuits(read_text(netlist), source)
    top = {port: port for port in cells[TOP]["ports"]}
    for port in ("VDD", "ITUNE", "OUTP", "OUTN"):
        if port not in top:
            raise BudgetError(f"{source}: {TOP} has no port {port}")
    found = []
    flat(cells, TOP, top, (), found)

    groups = {}
    for path, base, model, nets, _ in found:
        key = (path, base)
        entry = groups.setdefault(key, {"model": model, "nets": set(), "units": 0})
        entry["units"] += 1
        entry["nets"].add(tuple(nets))
    diodes = [entry for entry in groups.values() if entry["model"] == "sg13_hv_pmos"
              and any(nets[0] == nets[1] == "ITUNE" and nets[2] == "VDD" for nets in entry["nets"])]
    if len(diodes) != 1:
        raise BudgetError(f"{source}: {len(diodes)} PMOS diodes on ITUNE, the budget needs exactly one")
    reference = diodes[0]["units"]

    # An E+ transistor carries the current of the level shift on its base, scaled by its units over
    # the units of the level-shift diodes there (the sections run at half of ITUNE)
    fed, diode_units = {}, {}
    for entry in groups.values():
        share = entry["units"] / len(entry["nets"])
        for nets in entry["nets"]:
            if entry["model"] == "sg13_hv_pmos" and nets[2] == "VDD" and nets[0] != "ITUNE":
                fed[nets[0]] = fed.get(nets[0], 0.0) + share / reference
            elif entry["model"] == "npn13G2" and nets[0] == nets[1] != "VDD":
                diode_units[nets[0]] = diode_units.get(nets[0], 0) + share

    drawn, outputs = [], []
    for (path, base), entry in sorted(groups.items()):
        block = next((name for name, instances in BLOCKS if path and path[0] in instances), "top")
        nets = entry["nets"]
        if entry["model"] == "sg13_hv_pmos" and any(n[2] == "VDD" for n in nets):
            drawn.append((block, "/".join(path + (base,)), "source", entry["units"] / reference))
        elif entry["model"] == "npn13G2" and any(n[0] == "VDD" for n in nets):
            bases = {n[1] for n in nets}
            if len(bases) != 1 or not all(fed.get(b) and diode_units.get(b) for b in bases):
                raise BudgetError(f"{source}: E+ group {'/'.join(path + (base,))} reads no fed level shift")
            (node,) = bases
            drawn.append((block, "/".join(path + (base,)), "E+ collector",
                          fed[node] * entry["units"] / diode_units[node]))
        elif entry["model"] == "npn13G2" and any(n[0] in ("OUTP", "OUTN") for n in nets):
            outputs.append("/".join(path + (base,)))
    if not drawn:
        raise BudgetError(f"{source}: no branch draws from VDD")
    return drawn, outputs


def measured_supply(path, corner):
    """idd in mA at the corner, from the values.csv of signoff sim."""
    try:
        with open(path, newline="") as handle:
            rows = [row for row in csv.DictReader(handle) if row.get("row") == "supply" and row.get("where") == corner]
    except OSError as error:
        raise BudgetError(f"{path}: {error.strerror}") from None
    if len(rows) != 1:
        raise BudgetError(f"{path}: {len(rows)} supply rows at {corner}, expected one")
    value = area.finite(rows[0].get("value") or "", path, "current")
    if value <= 0 or rows[0].get("unit") != "mA":
        raise BudgetError(f"{path}: supply at {corner} is '{rows[0].get('value')} {rows[0].get('unit')}'")
    return value


def print_supply(drawn, outputs, measured, bound):
    i_top = TUNE_TOP * REFERENCE_UA * (HOT_C + 273.15) / 300.15
    by_block = {}
    for block, _, kind, share in drawn:
        entry = by_block.setdefault(block, {"source": 0.0, "E+ collector": 0.0})
        entry[kind] += share
    print("| block | PMOS sources (I_TUNE) | E+ collectors (I_TUNE) | uA |")
    print("|---|---|---|---|")
    for block in [name for name, _ in BLOCKS] + ["top"]:
        if block in by_block:
            entry = by_block[block]
            print(f"| {block} | {entry['source']:g} | {entry['E+ collector']:g} | "
                  f"{(entry['source'] + entry['E+ collector']) * i_top:.1f} |")
    count = sum(share for *_, share in drawn)
    estimate = count * i_top / 1000
    print(f"i_tune_ua = {i_top:.3f}")
    print(f"branches = {count:g} estimate_ma = {estimate:.4f}")
    print(f"outputs from OUTP and OUTN, not VDD: {' '.join(outputs) if outputs else 'none'}")
    if measured is None:
        if estimate > bound:
            raise Miss(f"the cascade's branches come to {estimate:.4f} mA, over the supply row of {bound:g} mA")
        return
    left = bound - measured
    print(f"measured_ma = {measured:.4f} over estimate {measured / estimate:.3f}")
    print(f"left_ma = {left:.4f} of {bound:g}")
    needed = 0.0
    for block, share in NEXT_SUPPLY:
        print(f"next {block} {share:.2f} I_TUNE = {share * i_top / 1000:.4f} mA")
        needed += share * i_top / 1000
    print(f"next_ma = {needed:.4f} against {left:.4f} left, {verdict(needed, left)}")
    if measured > bound:
        raise Miss(f"the cascade draws {measured:.4f} mA, over the supply row of {bound:g} mA")


def section_sizes(arguments):
    if arguments.blocks:
        if arguments.packing is None:
            raise BudgetError("--blocks needs --packing, the section's ratio comes with its own arrays")
        section_blocks = area.parse_blocks(read_text(arguments.blocks), arguments.blocks)
        return section_blocks, area.packing_ratio(arguments.packing)
    section_blocks = area.section_blocks("drawn")
    ratio = area.packing_ratio(arguments.packing) if arguments.packing is not None else packing(section_blocks)
    return section_blocks, ratio


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command")
    area_parser = commands.add_parser("area", help="area budget of the cascade from its schematics")
    area_parser.add_argument("--schematics", default=str(SCHEMATICS))
    area_parser.add_argument("--blocks", help="the section's arrays as study/blocks.tcl prints them "
                             "(default: study/area.py on the drawn section)")
    area_parser.add_argument("--packing", help="box over the sum of the arrays (default: the section plan's)")
    area_parser.add_argument("--limits", default=str(LIMITS))
    mim_parser = commands.add_parser("mim", help="MIM array of a count of units and capacitors")
    mim_parser.add_argument("units", type=int)
    mim_parser.add_argument("--capacitors", type=int, default=4)
    mim_parser.add_argument("--kind", default="cmim_w8p2_l8p2")
    mim_parser.add_argument("--spines", type=float, default=13.52)
    supply_parser = commands.add_parser("supply", help="VDD branches of the cascade's netlist")
    supply_parser.add_argument("--netlist", default=str(NETLIST))
    supply_parser.add_argument("--measured", help="values.csv of signoff sim on the supply bench")
    supply_parser.add_argument("--corner", default="fast_hot")
    supply_parser.add_argument("--limits", default=str(LIMITS))
    arguments = parser.parse_args()

    try:
        if arguments.command == "area":
            bound = limit("area", arguments.limits)
            section_blocks, ratio = section_sizes(arguments)
            print_area(*area_budget(arguments.schematics, section_blocks), ratio, bound)
        elif arguments.command == "mim":
            if arguments.units < 1 or arguments.capacitors < 1:
                raise BudgetError("give at least one unit and one capacitor")
            array = mim_array(arguments.units, arguments.capacitors, unit_pitch(arguments.kind), arguments.spines)
            print(f"{array['rows']} x {array['columns']} + {array['dummies']} dummies "
                  f"{array['width']:.3f} x {array['height']:.3f} = {array['width'] * array['height']:.3f}")
        elif arguments.command == "supply":
            bound = limit("supply", arguments.limits)
            if not Path(arguments.netlist).is_file():
                raise BudgetError(f"{arguments.netlist} is missing, run make netlist first")
            measured = measured_supply(arguments.measured, arguments.corner) if arguments.measured else None
            print_supply(*branches(arguments.netlist), measured, bound)
        else:
            parser.error("give area, mim or supply")
    except (BudgetError, area.StudyError) as error:
        # the tables first, whatever the buffering of a pipe
        sys.stdout.flush()
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1 if isinstance(error, Miss) else 2)


if __name__ == "__main__":
    main()
