#!/usr/bin/env python3
"""Where the section's Q moves between the corners, and what the sink replica does about it."""

import argparse
import concurrent.futures
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import section_bench as bench

ROOT = bench.ROOT
EXTRACTED = ROOT / "build" / "extracted" / "log_lowpass.spice"
BENCH = ROOT / "build" / "bench" / "ac.spice"
RUNS = bench.RUNS / "corner_q"
RESULTS = RUNS / "results.txt"
NOTE = Path(__file__).resolve().parent / "corner_q.md"
TITLE = "corner_q results"

CORNERS = tuple(bench.CORNERS)

# Tuning settings of the tune bench's ends and of the ac bench, by the row they feed
SETTINGS = {"low": 0.2, "nominal": 1.0, "high": 1.25}
ROWS = {"low": "q_low", "nominal": "q", "high": "q_high"}

# One element of a corner set back to tt's (the supply to the top of its range)
SWAPS = {
    "mos": {"mos": "tt"},
    "mim": {"cap": "typ"},
    "hbt": {"hbt": "typ"},
    "temperature": {"temp": 27.0},
    "supply": {"vdd": 1.65},
}

# Changes of the schematic that take one mechanism out, and replica unit counts to try
SOURCE_SUPPLY = 1.65
MECHANISMS = ("sinks", "sources")
REPLICAS = (16, 8, 4, 2)
NETLISTS = ("extracted", "schematic")


# Decks

def deck(netlist_text, corner, change, tune, control=None):
    """The ac bench at one tuning setting, with the corner header and the netlist in place of
    xschem's cells, or with its control block replaced."""
    if not BENCH.is_file():
        raise bench.StudyError(f"no bench {BENCH} (run make benches first)")
    lines = BENCH.read_text().splitlines()
    try:
        lines.index("**.ends")
        parameter = lines.index(".param tune=1")
        first, last = lines.index(".control"), lines.index(".endc")
    except ValueError:
        raise bench.StudyError(f"{BENCH}: no '**.ends', '.param tune=1' or control block") from None
    lines[parameter] = f".param tune={tune:g}"
    if control is not None:
        lines[first:last + 1] = control
    body = [line for line in lines[1:lines.index("**.ends")] if not line.startswith("**.subckt")]
    header = bench.header(corner, **SWAPS.get(change, {}))
    return "\n".join([lines[0], header, netlist_text, *body, ".end", ""])


# Schematic copies, flat and probed

def flat(netlist, replica=None):
    devices = bench.flatten(bench.read_netlist(netlist))
    if replica is not None:
        units = [device for device in devices if device[0].startswith("bias_QLR[")]
        if not units:
            raise bench.StudyError(f"{netlist}: no replica units bias_QLR")
        others = [device for device in devices if device not in units]
        copies = [(f"bias_QLR[{index}]", *units[index % len(units)][1:]) for index in range(replica)]
        devices = others + copies
    lines, groups = bench.probed(devices)
    return lines, groups


def subckt(lines):
    return "\n".join([".subckt log_lowpass VDD VSS ITUNE INP INN OUTP OUTN", *lines, ".ends", ""])


def sinks_of(groups, netlist):
    """Sink groups, each with the level shift whose Q_L enters its node."""
    sinks = {}
    for key, node in groups.items():
        if key.startswith("snk_"):
            shift = f"ql_b{node.lower()}"
            if shift not in groups:
                raise bench.StudyError(f"{netlist}: no level shift {shift} for sink {key}")
            sinks[key] = shift
    if not sinks:
        raise bench.StudyError(f"{netlist}: no sink group")
    return sinks


def ideal_sinks(netlist, currents):
    """Every Q_L sink replaced by a DC current equal to the operating-point emitter current of the
    Q_L that enters its node, so that the sinks track exactly and carry no signal."""
    lines, groups = flat(netlist)
    sinks = sinks_of(groups, netlist)
    kept = [line for line in lines if not any(f" p_{key} " in f" {line} " for key in sinks)]
    kept += [f"I{key} {groups[key]} VSS {currents[shift]:.9e}" for key, shift in sinks.items()]
    return subckt(kept)


def sources_on(netlist, supply=SOURCE_SUPPLY):
    """Every PMOS of the bias tree on a supply of its own, so that no source runs out of headroom."""
    lines, _ = flat(netlist)
    moved = 0
    result = []
    for line in lines:
        words = line.split()
        if "sg13_hv_pmos" in words:
            index = words.index("sg13_hv_pmos")
            line = " ".join([words[0], *["VDDS" if n == "VDD" else n for n in words[1:index]], *words[index:]])
            moved += 1
        result.append(line)
    if not moved:
        raise bench.StudyError(f"{netlist}: no sg13_hv_pmos")
    result.append(f"VSRC VDDS VSS {supply:g}")
    return subckt(result)


def shift_currents(netlist, corner, change, tune, folder):
    """Operating-point emitter current of every level shift that enters a sink node."""
    _, groups = flat(netlist)
    shifts = sorted(set(sinks_of(groups, netlist).values()))
    control = [".control", "op", 'echo "shifts begin"']
    for shift in shifts:
        control += [f"let {shift} = v.xdut.v{shift}#branch", f"print {shift}"]
    control += ['echo "shifts end"', ".endc"]
    output = bench.run(deck(subckt(flat(netlist)[0]), corner, change, tune, control), folder, "op")
    return bench.block(output, "shifts")


# Cases and runs

def cases(corners):
    """(netlist, corner, change, setting) of every run."""
    found = []
    for corner in corners:
        base = bench.setting(corner)
        changes = ["as drawn"] + [swap for swap, change in SWAPS.items()
                                  if any(base[key] != value for key, value in change.items())]
        found += [("extracted", corner, change, tune) for change in changes for tune in SETTINGS]
        changes = ["as drawn", *MECHANISMS, *(f"replica {count}" for count in REPLICAS)]
        found += [("schematic", corner, change, tune) for change in changes for tune in SETTINGS]
    return found


def run_case(case, paths, folder):
    name, corner, change, tune = case
    netlist = paths[name]
    run_folder = Path(folder) / re.sub(r"\W+", "_", f"{name}_{corner}_{change}_{tune}")
    if name == "extracted":
        text = Path(netlist).read_text()
    elif change == "sinks":
        text = ideal_sinks(netlist, shift_currents(netlist, corner, change, SETTINGS[tune], run_folder))
    elif change == "sources":
        text = sources_on(netlist)
    elif change.startswith("replica "):
        text = subckt(flat(netlist, int(change.split()[1]))[0])
    else:
        text = subckt(flat(netlist)[0])
    output = bench.run(deck(text, corner, change, SETTINGS[tune]), run_folder, "ac")
    figures = {}
    for figure in ("fc_mhz", "q"):
        found = re.findall(rf"^{figure} = (\S+)\s*$", output, re.MULTILINE)
        if len(found) != 1:
            raise bench.StudyError(f"{run_folder}: {figure} printed {len(found)} times, expected once")
        figures[figure] = number(found[0], f"{run_folder}: {figure}")
    return figures


def simulate(paths, corners, jobs, folder):
    for name, path in paths.items():
        if not Path(path).is_file():
            raise bench.StudyError(f"no {name} netlist {path}")
    results = {}
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = {pool.submit(run_case, case, paths, folder): case for case in cases(corners)}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
    return results


# Saved results

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise bench.StudyError(f"{what} = {text} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise bench.StudyError(f"{what} = {text} is not a positive number")
    return value


def save(results, path, source):
    lines = [TITLE, f"# {source}"]
    for (name, corner, change, tune), figures in sorted(results.items()):
        lines.append(f"{name} {corner} {change.replace(' ', '_')} {tune} {figures['fc_mhz']:.6g} {figures['q']:.6g}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise bench.StudyError(f"no file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != TITLE:
        raise bench.StudyError(f"{path}: the first line is not '{TITLE}'")
    results = {}
    for number_, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 6:
            raise bench.StudyError(f"{path}: line {number_}: unparsed line '{line.strip()}'")
        name, corner, change, tune, fc, q = words
        change = change.replace("_", " ")
        if name not in NETLISTS or corner not in CORNERS or tune not in SETTINGS:
            raise bench.StudyError(f"{path}: line {number_}: unknown netlist, corner or setting in '{line.strip()}'")
        key = (name, corner, change, tune)
        if key in results:
            raise bench.StudyError(f"{path}: line {number_}: {name} {corner} {change} {tune} twice")
        results[key] = {"fc_mhz": number(fc, f"{path}: line {number_}: fc"), "q": number(q, f"{path}: line {number_}: q")}
    if not results:
        raise bench.StudyError(f"{path}: no results")
    return results


# Figures

def q_values(results, name="extracted", change="as drawn"):
    """Every Q of one netlist and change as (value, corner, row)."""
    return [(figures["q"], corner, ROWS[tune]) for (n, corner, c, tune), figures in results.items()
            if n == name and c == change]


def spread(results, name="extracted", change="as drawn"):
    """Least and greatest Q over the corners and tuning settings, each with where it lies."""
    values = q_values(results, name, change)
    if not values:
        raise bench.StudyError(f"no {name} results for '{change}'")
    return min(values), max(values)


def fc_range(results, name="extracted"):
    values = [(figures["fc_mhz"], corner) for (n, corner, c, tune), figures in results.items()
              if n == name and c == "as drawn" and tune == "nominal"]
    if not values:
        raise bench.StudyError(f"no nominal {name} results")
    return min(values), max(values)


def shifts(results, corner, name="extracted"):
    """Q shift of every change at one corner against the section as drawn, by setting."""
    table = {}
    for (n, k, change, tune), figures in results.items():
        if n != name or k != corner or change == "as drawn":
            continue
        base = results.get((name, corner, "as drawn", tune))
        if base is None:
            raise bench.StudyError(f"no {name} result as drawn at {corner}, {tune}")
        table.setdefault(change, {})[tune] = figures["q"] - base["q"]
    return table


def largest_shift(results, corner, name="extracted"):
    """The change that moves Q most at one corner, with its shift and row."""
    found = [(abs(value), change, tune, value) for change, row in shifts(results, corner, name).items()
             for tune, value in row.items()]
    if not found:
        raise bench.StudyError(f"no changes at {corner}")
    _, change, tune, value = max(found)
    return change, ROWS[tune], value


def summary(results, label):
    (low, low_corner, low_row), (high, high_corner, high_row) = spread(results)
    (fc_low, fc_low_corner), (fc_high, fc_high_corner) = fc_range(results)
    lines = [f"{label}: Q {low:.4f} ({low_row} at {low_corner}) to {high:.4f} ({high_row} at {high_corner}), "
             f"spread {high - low:.4f}, centre {(low + high) / 2:.4f}",
             f"{label}: fc {fc_low:.2f} MHz at {fc_low_corner} to {fc_high:.2f} MHz at {fc_high_corner}, "
             f"centre {(fc_low + fc_high) / 2:.2f} MHz"]
    for corner in CORNERS:
        if any(k == corner and n == "extracted" and c != "as drawn" for n, k, c, _ in results):
            change, row, value = largest_shift(results, corner)
            lines.append(f"{label}: largest shift at {corner}: {change} {value:+.4f} on {row}")
    return lines


# Note

def q_table(results, name, changes, title):
    out = [f"| {title} | corner | fc (MHz) | q_low | q | q_high |", "|---|---|---|---|---|---|"]
    for change in changes:
        for corner in CORNERS:
            row = [results.get((name, corner, change, tune)) for tune in SETTINGS]
            if None in row:
                continue
            out.append(f"| {change} | {corner} | {row[1]['fc_mhz']:.2f} | " +
                       " | ".join(f"{r['q']:.4f}" for r in row) + " |")
    return out + [""]


def shift_table(results, name):
    out = ["| corner | set back to tt | q_low | q | q_high |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        for change, row in sorted(shifts(results, corner, name).items()):
            out.append(f"| {corner} | {change} | " + " | ".join(f"{row[t]:+.4f}" for t in SETTINGS if t in row) + " |")
    return out + [""]


def section(results, label, source):
    out = [f"## {label}\n", f"From {source}.\n"]
    out += [line + "\n" for line in summary(results, label)]
    out.append("### Extracted section, one corner element at a time\n")
    out += q_table(results, "extracted", ["as drawn"], "section")
    out.append("Shift of Q when one element of the corner is set back to tt's (the supply to 1.65 V):\n")
    out += shift_table(results, "extracted")
    out.append("### Schematic, one mechanism at a time\n")
    changes = ["as drawn", *MECHANISMS, *(f"replica {count}" for count in REPLICAS)]
    out += q_table(results, "schematic", changes, "change")
    return out


def document(parts):
    out = ["# Q of the section over the corners\n",
           "The section's Q moves with the corner for three reasons that can be told apart by setting one "
           "element of an extreme corner back to tt's at a time. The PMOS sources run out of headroom at the "
           "cold top of the tuning range, the MIM corner moves C1 and C2 by different shares, because C1 holds "
           "more MIM and C2 more junction and wiring capacitance, and the HBT corner moves the junction "
           "capacitance and the lag of the base nodes. Q is taken where the bench takes it, at the nominal "
           "current (q) and at the bottom and top of the tuning range (q_low at 0.2, q_high at 1.25 times "
           "nominal).\n",
           "On the schematic the mechanisms are taken out one at a time. `sinks` replaces every Q_L sink with "
           "a DC current equal to the operating-point emitter current of the Q_L it returns, so the sinks track "
           "exactly. `sources` puts the PMOS mirror on a supply of its own at 1.65 V, which removes the "
           "headroom limit altogether. `replica N` draws the sink replica's Q_L with N units. Fewer units "
           "lift the replica's base node, so its PMOS source sees the headroom of the sources it copies, and "
           "the sinks lose the share that those sources lose when the headroom runs out.\n",
           "This file is written by `python3 study/corner_q.py`. Every figure is the ac bench "
           "(`build/bench/ac.spice`) at one tuning setting with the corner header of the sign-off tool, on the "
           "netlist that signoff extracts from the layout and on flat copies of the schematic. Run folders "
           "are under `build/study/corner_q/`.\n"]
    for label, results, source in parts:
        out += section(results, label, source)
    return "\n".join(out)


def main():
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("--schematic", default=str(bench.NETLIST))
    options.add_argument("--extracted", default=str(EXTRACTED))
    options.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    options.add_argument("-j", "--jobs", type=int, default=4)
    options.add_argument("--runs", default=str(RUNS), help="folder for the run folders")
    options.add_argument("--save", default=str(RESULTS), help="results file written after a simulation")
    options.add_argument("--measured", metavar="FILE", help="saved results instead of simulating")
    options.add_argument("--label", default="as drawn", help="heading of these results in the note")
    options.add_argument("--before", nargs=2, metavar=("LABEL", "FILE"), action="append", default=[],
                         help="saved results of an earlier layout, put ahead of these in the note")
    options.add_argument("--output", help="note to write (study/corner_q.md after a simulation)")
    arguments = options.parse_args()
    try:
        parts = [(label, load(path), f"saved results `{bench.shown_path(path)}`") for label, path in arguments.before]
        if arguments.measured:
            results = load(arguments.measured)
            source = f"saved results `{bench.shown_path(arguments.measured)}`"
            output = arguments.output
        else:
            paths = {"schematic": arguments.schematic, "extracted": arguments.extracted}
            results = simulate(paths, arguments.corners, arguments.jobs, arguments.runs)
            source = f"`{bench.shown_path(paths['extracted'])}` and `{bench.shown_path(paths['schematic'])}`"
            save(results, arguments.save, f"study/corner_q.py on {source}")
            output = arguments.output or str(NOTE)
        parts.append((arguments.label, results, source))
        for label, part, _ in parts:
            for line in summary(part, label):
                print(line)
    except bench.StudyError as error:
        print(f"corner_q: {error}", file=sys.stderr)
        return 2
    if output:
        Path(output).write_text(document(parts) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
