"""Instance check: every npn13G2 PCell instance of a built GDS is a device of its own in the extracted netlist."""
import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from extract import LAYERS, CheckError, read_gds, run  # noqa: E402

MODEL = "npn13g2"
# Parameters of the kit's npn13G2 subcircuit (HBT model library, mismatch section)
KIT_PARAMETERS = {"nx", "ny", "le", "we", "dtemp", "el", "selft", "sw_nqs", "mm_ok"}
MULTIPLIERS = {"m", "mult"}


# Nx of every device cell: a cell with emitter windows of its own, all in one TRANS marker
def device_cells(layout, path):
    emitter_layer = layout.layer(*LAYERS["EmWind"])
    marker_layer = layout.layer(*LAYERS["TRANS"])
    devices = {}
    for cell in layout.each_cell():
        emitters = pya.Region(cell.shapes(emitter_layer)).merged()
        if emitters.is_empty():
            continue
        markers = pya.Region(cell.shapes(marker_layer)).merged().interacting(emitters)
        if markers.count() != 1 or not emitters.outside(markers).is_empty():
            raise CheckError(f"cell {cell.name} of {path} holds {emitters.count()} emitter windows in "
                             f"{markers.count()} TRANS markers, which is no single npn13G2 instance; "
                             f"a flattened layout has no instances to count")
        devices[cell.cell_index()] = emitters.count()
    return devices


# Placements of each Nx below a cell, arrays counted element by element
def placed(layout, cell, devices, memo):
    if cell.cell_index() in memo:
        return memo[cell.cell_index()]
    counts = {}
    for instance in cell.each_inst():
        child = instance.cell_index
        size = instance.cell_inst.size()
        if child in devices:
            counts[devices[child]] = counts.get(devices[child], 0) + size
        else:
            for nx, count in placed(layout, layout.cell(child), devices, memo).items():
                counts[nx] = counts.get(nx, 0) + count * size
    memo[cell.cell_index()] = counts
    return counts


def gds_counts(path):
    layout, top = read_gds(path)
    devices = device_cells(layout, path)
    if top.cell_index() in devices:
        raise CheckError(f"the top cell {top.name} of {path} holds an npn13G2 flat, so it has no instance to count")
    return top.name, placed(layout, top, devices, {})


def integer(text, least=1):
    try:
        value = float(text)
    except ValueError:
        return None
    return int(value) if value == int(value) and value >= least else None


# SPICE lines joined over '+' continuations, with their first line numbers
def logical_lines(path):
    if not path:
        raise CheckError("no netlist given, use -rd netlist=PATH")
    if not os.path.isfile(path):
        raise CheckError(f"{path} is missing")
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path} is not a readable netlist: {error}") from None
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise CheckError(f"{path}:{number}: continuation without a line to continue")
            lines[-1][1] += " " + stripped[1:]
        else:
            lines.append([number, stripped])
    return lines


def instance(where, line):
    """Nodes, subcircuit and parameters of an X line."""
    positional = []
    parameters = {}
    for word in line.split()[1:]:
        key, sep, value = word.partition("=")
        if sep:
            if not key or not value:
                raise CheckError(f"{where}: cannot read '{word}' in '{line}'")
            parameters[key.lower()] = value
        elif parameters:
            raise CheckError(f"{where}: '{word}' follows the parameters in '{line}'")
        else:
            positional.append(word)
    if not positional:
        raise CheckError(f"{where}: no subcircuit named in '{line}'")
    return positional[:-1], positional[-1].lower(), parameters


def npn(where, line, nodes, parameters):
    """Nx and multiplier of an npn13G2 instance."""
    if len(nodes) != 4:
        raise CheckError(f"{where}: npn13G2 needs 4 nodes (c b e bn), found {len(nodes)} in '{line}'")
    unknown = sorted(set(parameters) - KIT_PARAMETERS - MULTIPLIERS)
    if unknown:
        raise CheckError(f"{where}: npn13G2 has no parameter {', '.join(unknown)} in '{line}'")
    nx = integer(parameters.get("nx", "1"))
    if nx is None:
        raise CheckError(f"{where}: Nx is no positive integer in '{line}'")
    multiplier = 1
    for key in sorted(MULTIPLIERS & set(parameters)):
        value = integer(parameters[key], least=0)
        if value is None:
            raise CheckError(f"{where}: {key} is no integer in '{line}'")
        multiplier *= value
    return nx, multiplier


def netlist_counts(path, cell):
    """Nx -> npn13G2 lines in the subcircuit of cell, and the multiplied ones (name, Nx, multiplier, line number)."""
    lines = logical_lines(path)
    defined = {line.split()[1].lower() for _, line in lines if line.split()[0].lower() == ".subckt" and len(line.split()) > 1}
    if cell.lower() not in defined:
        raise CheckError(f"{path} holds no subcircuit {cell}")

    counts = {}
    multiplied = []
    inside = False
    for number, line in lines:
        where = f"{path}:{number}"
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            continue
        if keyword.startswith(".ends"):
            inside = False
            continue
        if not inside or keyword.startswith("."):
            continue
        if not keyword[0].isalpha():
            raise CheckError(f"{where}: cannot read '{line}'")
        mentioned = re.search(rf"\b{MODEL}\b", line, re.IGNORECASE)
        if keyword[0] != "x":
            if mentioned:
                raise CheckError(f"{where}: npn13G2 on a line that is no subcircuit instance, '{line}'")
            continue

        nodes, model, parameters = instance(where, line)
        # Devices inside a subcircuit of the netlist would need its placements multiplied in
        if model in defined:
            raise CheckError(f"{where}: '{line}' places subcircuit {model} of the netlist, only a flat netlist can be judged")
        if model != MODEL:
            if mentioned:
                raise CheckError(f"{where}: npn13G2 is not the subcircuit of '{line}'")
            continue
        nx, multiplier = npn(where, line, nodes, parameters)
        counts[nx] = counts.get(nx, 0) + 1
        if multiplier != 1:
            multiplied.append((words[0], nx, multiplier, number))
    return counts, multiplied


def main(gds, netlist):
    cell, drawn = gds_counts(gds)
    extracted, multiplied = netlist_counts(netlist, cell)
    if not drawn:
        raise CheckError(f"cell {cell} in {gds} holds no npn13G2 instance")
    if not extracted:
        raise CheckError(f"subcircuit {cell} in {netlist} holds no npn13G2 device")

    variants = sorted(set(drawn) | set(extracted))
    differ = [nx for nx in variants if drawn.get(nx, 0) != extracted.get(nx, 0)]
    for nx in differ:
        print(f"instances differ: npn13G2 Nx={nx} {drawn.get(nx, 0)} in the GDS, {extracted.get(nx, 0)} in the netlist")
    for name, nx, multiplier, number in multiplied:
        print(f"multiplied device: {name} npn13G2 Nx={nx} m={multiplier} on line {number}")

    if differ or multiplied:
        problems = []
        if differ:
            problems.append(f"{len(differ)} of {len(variants)} npn13G2 variants differ between the GDS and the netlist")
        if multiplied:
            problems.append(f"{len(multiplied)} device{'s' if len(multiplied) > 1 else ''} multiplied")
        print(f"{cell}: {', '.join(problems)}")
        return 1
    counts = ", ".join(f"Nx={nx} {drawn[nx]} and {extracted[nx]}" for nx in variants)
    print(f"{cell}: npn13G2 instances in the GDS and devices in the netlist agree, {counts}")
    return 0


# KLayout passes -rd options as globals; plain python3 takes them as key=value arguments
options = {key: globals().get(key) for key in ("gds", "netlist")}
if not any(options.values()) and os.path.basename(sys.argv[0]) == os.path.basename(__file__):
    options.update(argument.split("=", 1) for argument in sys.argv[1:] if "=" in argument)
run("instances", main, options["gds"], options["netlist"])
