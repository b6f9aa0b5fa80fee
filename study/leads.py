#!/usr/bin/env python3
"""Series resistance of the emitter and base leads of the section's npn13G2 arrays, from the drawn
straps and tracks and the kit's sheet resistances, as equivalent current errors at tt."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import section_bench as bench

TAG = "leads"
LISTING = bench.ROOT / "layout" / "leads.tcl"
EXTRACT_TECH = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"

# array device -> probe group of the op point. None marks a device that is no side of a matched
# group and has fewer units than its quad: the sink replica, which keeps 4 places of the shift quad,
# and the dummy group in the rest.
DEVICES = {
    "input": {"A": "ql_binp", "B": "qe_binp_x1p", "C": "ql_binn", "D": "qe_binn_x1n"},
    "forward": {"A": "ql_bx1p", "B": "qe_bx1p_x2p", "C": "ql_bx1n", "D": "qe_bx1n_x2n"},
    "feedback": {"A": "qe_bx2n_x1p", "B": "qe_bx2n_x2p", "C": "qe_bx2p_x1n", "D": "qe_bx2p_x2n"},
    "shift": {"A": "ql_bx2p", "B": None, "C": "ql_bx2n", "D": None},
    "pairs": {"A": "pair_x1p", "B": "pair_x1n", "C": "pair_x2p", "D": "pair_x2n"},
    "logs": {"A": "qd_inp", "B": "qd_inn", "C": "qd_inp", "D": "qd_inn"},
    "antilogs": {"A": "qo_x2p", "B": "qo_x2n", "C": "qo_x2p", "D": "qo_x2n"},
}
# units of every matched device of an array
UNITS = {"input": 12, "forward": 16, "feedback": 16, "shift": 16, "pairs": 16, "logs": 8, "antilogs": 8}

# Matched groups, each with the side pairs it compares; a side is one or more array devices
QUAD_SIDES = (("A", "C"), ("B", "D"))
GROUPS = {
    **{array: [(side, other, [(array, side)], [(array, other)]) for side, other in QUAD_SIDES]
       for array in ("input", "forward", "feedback")},
    "shift": [("A", "C", [("shift", "A")], [("shift", "C")])],
    "pair1": [("P", "N", [("pairs", "A")], [("pairs", "B")])],
    "pair2": [("P", "N", [("pairs", "C")], [("pairs", "D")])],
    "qd": [("P", "N", [("logs", "A"), ("logs", "C")], [("logs", "B"), ("logs", "D")])],
    "qo": [("P", "N", [("antilogs", "A"), ("antilogs", "C")], [("antilogs", "B"), ("antilogs", "D")])],
}
CUT = 410          # Magic's via cut with its spacing (nm), for a cut count
VIA_MARGIN = 100


class LeadError(Exception):
    pass


# Inputs

def sheet_resistances(path):
    """Typical metal sheet resistances (ohm/square) and via resistances (ohm/cut) of the kit."""
    path = Path(path)
    if not path.is_file():
        raise LeadError(f"no {path}")
    metals, vias = {}, {}
    for line in path.read_text().splitlines():
        # The first block is the typical corner; the others start at the next 'variants' line
        if line.strip().startswith("variants (hrhc)"):
            break
        match = re.match(r"\s*resist \(allm(\d)\)/metal\d\s+(\d+)", line)
        if match:
            metals[int(match.group(1))] = int(match.group(2)) / 1000
        match = re.match(r"\s*contact via(\d)\s+(\d+)", line)
        if match:
            vias[int(match.group(1))] = int(match.group(2)) / 1000
    for layer in (2, 3):
        if layer not in metals:
            raise LeadError(f"{path}: no typical sheet resistance of Metal{layer}")
    for layer in (1, 2, 3):
        if layer not in vias:
            raise LeadError(f"{path}: no typical resistance of Via{layer}")
    return metals, vias


def read_listing(text):
    leads, tracks, vias = [], [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "lead" and len(words) == 9:
                leads.append((words[1], words[2], words[3], words[4], *map(int, words[5:9])))
            elif words[0] == "track" and len(words) == 7:
                tracks.append((words[1], words[2], *map(int, words[3:7])))
            elif words[0] == "via" and len(words) == 7:
                vias.append((words[1], words[2], *map(int, words[3:7])))
            else:
                raise ValueError
        except ValueError:
            raise LeadError(f"listing line {number}: unparsed line '{line.strip()}'") from None
    if not leads or not tracks or not vias:
        raise LeadError("the listing holds no leads, tracks or vias")
    return leads, tracks, vias


def listing():
    try:
        result = subprocess.run(["tclsh", str(LISTING)], capture_output=True, text=True, timeout=bench.TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LeadError(f"tclsh {LISTING}: {error}") from None
    if result.returncode != 0:
        raise LeadError(f"tclsh {LISTING} failed: {result.stderr.strip()[-300:]}")
    return result.stdout


def op_deck(netlist):
    subckt, groups, _ = bench.section(netlist)
    keys = sorted({key for devices in DEVICES.values() for key in devices.values() if key})
    for key in keys:
        if key not in groups:
            raise LeadError(f"netlist lacks device group {key}")
    lines = ["* section op for the lead estimate", bench.header("tt"), subckt, bench.testbench("tt"),
             ".control", "op"]
    printed = bench.printout("op", [(key, f"abs(i(v.xdut.v{key}))") for key in keys])
    return "\n".join(lines) + "\n" + printed + "show q : ic ib\n.endc\n.end\n"


def beta(text):
    """Collector over base current, summed over every npn13G2 of the op point's 'show' table."""
    ic = ib = 0.0
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("ic", "ib"):
            values = [float(w) for w in words[1:] if re.fullmatch(bench.NUMBER, w)]
            if words[0] == "ic":
                ic += sum(values)
            else:
                ib += sum(values)
    if ic <= 0 or ib <= 0:
        raise LeadError("the op point printed no npn13G2 currents")
    return ic / ib


def currents(netlist, folder):
    text = bench.run(op_deck(netlist), folder, "op")
    values = bench.block(text, "op")
    values["beta"] = beta(text)
    return values


# Estimate

def cuts(length):
    return max(1, (length - 2 * VIA_MARGIN) // CUT + 1)


def track_voltages(track, straps, taps, metals, vias):
    """Voltage along one Metal3 track above its trunk vias, at each strap's x (V).

    straps: [(x, current into the track)], taps: [(x1, x2)] of the Via3 onto the trunks.
    """
    _, _, tx1, ty1, tx2, ty2 = track
    per_nm = metals[3] / (ty2 - ty1)
    points = sorted({x for x, _ in straps} | {(a + b) // 2 for a, b in taps})
    index = {x: n for n, x in enumerate(points)}
    size = len(points)
    conductance = numpy.zeros((size, size))
    injected = numpy.zeros(size)
    for left, right in zip(points, points[1:]):
        g = 1 / (per_nm * (right - left))
        a, b = index[left], index[right]
        conductance[a, a] += g
        conductance[b, b] += g
        conductance[a, b] -= g
        conductance[b, a] -= g
    for a, b in taps:
        n = index[(a + b) // 2]
        conductance[n, n] += cuts(b - a) / vias[3]
    for x, current in straps:
        injected[index[x]] += current
    voltage = numpy.linalg.solve(conductance, injected)
    return {x: voltage[index[x]] for x in points}


def estimate(leads, tracks, vias_placed, values, metals, vias):
    """{(array, device, terminal): (mean lead drop in V, unit current in A)}."""
    units = instances()
    unit = {}
    for array, devices in DEVICES.items():
        for device, key in devices.items():
            if key is None:
                continue
            if key not in values:
                raise LeadError(f"no current for {key}")
            # The connection pairs are probed at the collector
            emitter = values[key] / units[key]
            if key.startswith("pair_"):
                emitter *= (values["beta"] + 1) / values["beta"]
            unit[array, device, "E"] = emitter
            unit[array, device, "B"] = -emitter / (values["beta"] + 1)

    drops = {}
    for track in tracks:
        array, net, tx1, ty1, tx2, ty2 = track
        on_track = []
        for lead in leads:
            l_array, device, terminal, l_net, x1, y1, x2, y2 = lead
            if l_array != array or l_net != net or y2 < ty1 or y1 > ty2 or (array, device, terminal) not in unit:
                continue
            on_track.append(lead)
        if not on_track:
            continue
        taps = [(x1, x2) for v_array, v_net, x1, y1, x2, y2 in vias_placed
                if v_array == array and v_net == net and y1 == ty1 and y2 == ty2]
        if not taps:
            # The trunk misses this track; it reaches another track of the net through the array's
            # Metal2 riser at its right end, whose own resistance is left out
            taps = [(tx2 - 290, tx2)]
        straps = [((x1 + x2) // 2, unit[array, device, terminal])
                  for array, device, terminal, _, x1, y1, x2, y2 in on_track]
        voltage = track_voltages(track, straps, taps, metals, vias)
        for array, device, terminal, _, x1, y1, x2, y2 in on_track:
            current = unit[array, device, terminal]
            strap = metals[2] * (y2 - y1) / (x2 - x1) + vias[2] + (vias[1] if terminal == "B" else 0)
            drops.setdefault((array, device, terminal), []).append(voltage[(x1 + x2) // 2] + current * strap)
    result = {}
    for key, current in unit.items():
        count = UNITS[key[0]]
        if key not in drops:
            raise LeadError(f"no lead of {' '.join(key)} lands on a track")
        if len(drops[key]) != count:
            raise LeadError(f"{' '.join(key)} has {len(drops[key])} leads, not {count}")
        result[key] = (sum(drops[key]) / count, current)
    return result


def instances():
    """Units of every probe group, over the array devices that belong to it."""
    counts = {}
    for array, devices in DEVICES.items():
        for key in devices.values():
            if key:
                counts[key] = counts.get(key, 0) + UNITS[array]
    return counts


def side_drop(result, side, terminal):
    """Mean lead drop over every unit of one side of a matched group (V)."""
    total = count = 0
    for array, device in side:
        if (array, device, terminal) not in result:
            raise LeadError(f"{array} {device} is a side of a matched group but has no lead estimate")
        total += result[array, device, terminal][0] * UNITS[array]
        count += UNITS[array]
    return total / count


def differences(result, thermal):
    """Worst difference between the two sides of each matched group, per terminal, in %."""
    rows = []
    for group, comparisons in GROUPS.items():
        for terminal in ("E", "B"):
            worst = None
            for side, other, side_devices, other_devices in comparisons:
                first = side_drop(result, side_devices, terminal)
                second = side_drop(result, other_devices, terminal)
                error = 100 * (first - second) / thermal
                if worst is None or abs(error) > abs(worst[0]):
                    worst = (error, side, other)
            rows.append((group, terminal, *worst))
    return rows


# The extracted section with the leads as resistors

def group_of(nodes):
    """Probe group of an extracted npn13G2 by its collector, base and emitter nets."""
    names = [n.replace("xbias_", "bias_") for n in nodes]
    return bench.group_key([*names, "VSS"], "npn13G2")[0]


def with_leads(text, result):
    """The extracted netlist with every npn13G2 emitter and base behind its lead resistance."""
    # A probe group that spans two devices (the QD and QO sides) takes their mean
    drops = {}
    for array, devices in DEVICES.items():
        for device, key in devices.items():
            for terminal in ("E", "B"):
                if (array, device, terminal) in result:
                    drop, current = result[array, device, terminal]
                    total, count, _ = drops.get((key, terminal), (0.0, 0, current))
                    drops[key, terminal] = (total + drop * UNITS[array], count + UNITS[array], current)
    resistance = {name: total / count / current for name, (total, count, current) in drops.items()}
    expected = sum(instances()[key] for key, terminal in resistance if terminal == "E")
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5].lower() == "npn13g2" and words[0].upper().startswith("X"):
            key = group_of(words[1:4])
            if (key, "E") in resistance:
                name, collector, base, emitter = words[:4]
                lines.append(" ".join([name, collector, f"{name}_b", f"{name}_e", *words[4:]]))
                lines.append(f"R{name}_e {name}_e {emitter} {resistance[key, 'E']:.4f}")
                lines.append(f"R{name}_b {name}_b {base} {resistance[key, 'B']:.4f}")
                count += 1
                continue
        lines.append(line)
    if count != expected:
        raise LeadError(f"{count} npn13G2 units of the extracted netlist belong to a lead group, not {expected}")
    return "\n".join(lines) + "\n"


def benches(extracted, result, folder):
    """fc, q and thd_dbc at tt, on the extracted netlist as it is and with the lead resistors."""
    extracted = Path(extracted)
    if not extracted.is_file():
        raise LeadError(f"no extracted netlist {extracted} (run signoff first)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    variants = {"extracted": extracted, "with_leads": folder / "with_leads.spice"}
    variants["with_leads"].write_text(with_leads(extracted.read_text(), result))
    rows = []
    for variant, netlist in variants.items():
        figures = {}
        for name in ("ac", "thd"):
            deck = bench.bench_deck(bench.ROOT / "build" / "bench" / f"{name}.spice", netlist, "tt")
            text = bench.run(deck, folder / variant, name)
            for figure in ("fc_mhz", "q", "thd_dbc"):
                found = re.findall(rf"^{figure} = ({bench.NUMBER})$", text, re.MULTILINE)
                if found:
                    figures[figure] = float(found[-1])
        for figure in ("fc_mhz", "q", "thd_dbc"):
            if figure not in figures:
                raise LeadError(f"{variant}: the benches printed no {figure}")
        rows.append((variant, figures))
    return rows


def main():
    parser = bench.parser(__doc__, TAG)
    parser.add_argument("--listing", metavar="FILE", help="a saved listing of layout/leads.tcl instead of running it")
    parser.add_argument("--extracted", metavar="NETLIST", help="also run the ac and thd benches at tt on this "
                        "extracted netlist, as it is and with the lead resistors")
    arguments = parser.parse_args()

    try:
        metals, vias = sheet_resistances(bench.pdk_root() / EXTRACT_TECH)
        text = Path(arguments.listing).read_text() if arguments.listing else listing()
        leads, tracks, vias_placed = read_listing(text)
        values = bench.saved_or_simulated(arguments, TAG, ["beta", *sorted(
            {key for devices in DEVICES.values() for key in devices.values() if key})], currents)
        result = estimate(leads, tracks, vias_placed, values, metals, vias)
        rows = benches(arguments.extracted, result, Path(arguments.runs) / TAG) if arguments.extracted else []
    except (bench.StudyError, LeadError, OSError) as error:
        print(f"leads: {error}", file=sys.stderr)
        return 2

    thermal = bench.N_F * bench.thermal_voltage("tt")
    print(f"sheet resistance: Metal2 {metals[2]:.3f}, Metal3 {metals[3]:.3f} ohm/sq; Via1 to Via3 "
          f"{vias[1]:.1f}, {vias[2]:.1f}, {vias[3]:.1f} ohm/cut; beta {values['beta']:.0f}")
    for (array, device, terminal), (drop, current) in sorted(result.items()):
        print(f"lead {array} {device} {terminal}: {1e6 * drop:+.3f} uV at {1e9 * current:+.2f} nA a unit, "
              f"{drop / current:.2f} ohm, {100 * drop / thermal:+.4f}%")
    for array, terminal, error, side, other in differences(result, thermal):
        print(f"worst {array} {terminal}: {side} against {other} {error:+.4f}%")
    for variant, figures in rows:
        print(f"bench {variant}: fc {figures['fc_mhz']:.3f} MHz, q {figures['q']:.4f}, thd {figures['thd_dbc']:.2f} dBc")
    return 0


if __name__ == "__main__":
    sys.exit(main())
