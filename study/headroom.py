#!/usr/bin/env python3
"""Headroom of the section's PMOS sources and tracking of its Q_L sinks."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import section_bench as bench

# A source below 95% of ITUNE lowers the gain of the E+ cells it feeds by more than the 5%
# that the fc row keeps at slow_cold (17.86 MHz against 17 MHz). A sink error e moves 1/Q
# by about -2.9 e, so 1% is the most the Q row can give to it.
SHARE_LIMIT = 95.0
SINK_LIMIT = 1.0

# Groups the drawn section must have. The deck takes every source, sink and junction group it
# finds in the netlist, and a measured block every one it holds, so these are only the minimum.
SOURCES = ["BINP", "BINN", "BX1P", "BX1N", "BX2P", "BX2N", "BR"]
SINKS = ["X1P", "X1N", "X2P", "X2N"]
JUNCTIONS = ["qd_inp", "qd_inn",
             "qe_binp_x1p", "qe_bx2n_x1p", "qe_binn_x1n", "qe_bx2p_x1n",
             "qe_bx1p_x2p", "qe_bx2n_x2p", "qe_bx1n_x2n", "qe_bx2p_x2n",
             "pair_x1p", "pair_x1n", "pair_x2p", "pair_x2n", "qo_x2p", "qo_x2n"]
JUNCTION_KINDS = ("qd_", "qe_", "pair_", "qo_")

# corner, tuning setting, signal peak sign
CASES = [
    ("slow_cold", 1.25, 0),
    ("slow_cold", 1.25, 1),
    ("slow_cold", 1.25, -1),
    ("tt", 1.0, 0),
    ("tt", 1.0, 1),
    ("tt", 1.0, -1),
    ("fast_hot", 1.0, 0),
    ("fast_hot", 1.0, 1),
    ("fast_hot", 1.0, -1),
]

PEAK = 0.5
TAG = "headroom"


def case_name(corner, scale, sign):
    setting = "top" if scale > 1 else "nominal"
    drive = {0: "rest", 1: "plus", -1: "minus"}[sign]
    return f"{corner}_{setting}_{drive}"


def local(node):
    """Net name as drawn, without the instance path that flattening puts in front."""
    return node.rsplit("_", 1)[-1].upper()


def structure(devices, groups):
    """Source, sink and junction groups of the flat section, with the level shift entering each sink node."""
    sources = {}
    for _, nodes, model, _ in devices:
        key = bench.group_key(nodes, model)[0]
        if not key.startswith("src_") or nodes[0] in sources.values():
            continue
        node = key[4:]
        if local(node) in sources:
            raise bench.StudyError(f"two sources on nets named {local(node)}")
        if f"ql_{node}" not in groups and f"qd_{node}" not in groups:
            raise bench.StudyError(f"source {local(node)} feeds no diode-connected npn13G2")
        sources[local(node)] = nodes[0]

    sinks = {}
    for key in groups:
        if key.startswith("snk_"):
            node = key[4:]
            shifts = {bench.group_key(nodes, model)[0] for _, nodes, model, _ in devices
                      if model == "npn13G2" and nodes[0] == nodes[1] and nodes[2].lower() == node}
            if len(shifts) != 1:
                raise bench.StudyError(f"sink at {local(node)} has {len(shifts)} level shifts entering its node")
            sinks[local(node)] = (node, shifts.pop())

    missing = [f"src_{net.lower()}" for net in SOURCES if net not in sources]
    missing += [f"snk_{net.lower()}" for net in SINKS if net not in sinks]
    missing += [key for key in JUNCTIONS if key not in groups]
    if missing:
        raise bench.StudyError(f"netlist lacks device groups {', '.join(missing)}")
    return sources, sinks


def deck(corner, scale, sign, netlist):
    devices = bench.flatten(bench.read_netlist(netlist))
    sources, sinks = structure(devices, bench.probed(devices)[1])
    ports = list(sources.values())
    subckt, groups, counts = bench.section(netlist, ports)
    peak = PEAK * bench.itune(corner, scale) * sign
    lines = [f"* headroom {case_name(corner, scale, sign)}", bench.header(corner), subckt,
             bench.testbench(corner, scale, ports),
             f"IINP 0 INP {peak:.6e}", f"IINN INN 0 {peak:.6e}", ".control", "op"]
    expressions = [("vdd", "v(vdd)"), ("itune", f"{bench.itune(corner, scale):.6e}")]
    for net, node in sources.items():
        expressions.append((f"v_{net.lower()}", f"v({node.lower()})"))
        expressions.append((f"src_{net.lower()}", f"i(v.xdut.vsrc_{node.lower()})"))
    for net, (node, shift) in sinks.items():
        expressions.append((f"shift_{net.lower()}", f"i(v.xdut.v{shift})"))
    for key in sorted(k for k in groups if k.startswith(("ql_", "ref_", "snk_") + JUNCTION_KINDS)):
        expressions.append((key, f"i(v.xdut.v{key})"))
    for key in sorted(counts):
        expressions.append((f"emitters_{key}", str(counts[key])))
    return "\n".join(lines) + "\n" + bench.printout(TAG, expressions) + ".endc\n.end\n"


def present(values, prefix, expected):
    """Expected names first, then every other name with the prefix that the block holds."""
    found = sorted(name[len(prefix):].upper() for name in values if name.startswith(prefix))
    return expected + [name for name in found if name not in expected]


def fed(values, net, case):
    """The diode-connected group on a source's drain, named after that net with or without a path."""
    pattern = re.compile(rf"(ql|qd)_(\w+_)?{re.escape(net.lower())}$")
    keys = [name for name in values if pattern.match(name)]
    if len(keys) != 1:
        raise bench.StudyError(f"{case}: {len(keys)} junction groups on source {net}, expected one")
    kind, path = keys[0].split("_", 1)[0], keys[0][:-len(net)].split("_", 1)[1].rstrip("_")
    label = {"ql": "Q_L", "qd": "QD"}[kind] + (f" in {path}" if path else "")
    return keys[0], label


def junction_label(key):
    kind, _, rest = key.partition("_")
    nets = rest.upper().split("_")
    if kind == "qe":
        return f"Q_E, {nets[0]} to {nets[-1]}"
    if kind == "pair":
        return f"pair, collector {nets[-1]}"
    return f"{kind.upper()} at {nets[-1]}"


def value(values, name, case):
    if name not in values:
        raise bench.StudyError(f"{case}: no value {name}")
    return values[name]


def evaluate(case, values):
    """Rows of one case and the misses found in it."""
    vdd = value(values, "vdd", case)
    reference = value(values, "itune", case)
    if reference <= 0:
        raise bench.StudyError(f"{case}: itune must be positive")

    sources = []
    for net in present(values, "src_", SOURCES):
        drain = value(values, f"v_{net.lower()}", case)
        share = 100 * value(values, f"src_{net.lower()}", case) / reference
        junction, label = fed(values, net, case)
        current = value(values, junction, case)
        count = value(values, f"emitters_{junction}", case)
        sources.append(dict(net=net, label=label, drain=drain, headroom=1000 * (vdd - drain),
                            current=current, per_emitter=current / count, share=share,
                            miss=share < SHARE_LIMIT))

    sinks = []
    for node in present(values, "snk_", SINKS):
        sink = value(values, f"snk_{node.lower()}", case)
        current = value(values, f"shift_{node.lower()}", case)
        error = 100 * (sink - current) / current
        sinks.append(dict(node=node, junction=current, sink=sink, error=error,
                          miss=abs(error) > SINK_LIMIT))

    junctions = []
    found = sorted(name for name in values if name.startswith(JUNCTION_KINDS))
    for key in JUNCTIONS + [name for name in found if name not in JUNCTIONS]:
        current = value(values, key, case)
        count = value(values, f"emitters_{key}", case)
        junctions.append(dict(key=key, label=junction_label(key), emitters=count, current=current,
                              per_emitter=current / count))

    misses = [f"{case}: source {row['net']} delivers {row['share']:.2f}% of ITUNE (limit {SHARE_LIMIT:g}%)"
              for row in sources if row["miss"]]
    misses += [f"{case}: sink at {row['node']} is {row['error']:+.2f}% off its Q_L current (limit {SINK_LIMIT:g}%)"
               for row in sinks if row["miss"]]
    return dict(case=case, vdd=vdd, reference=reference, sources=sources, sinks=sinks,
                junctions=junctions, misses=misses)


def worst(result):
    least = min(result["sources"], key=lambda row: row["share"])
    tight = min(result["sources"], key=lambda row: row["headroom"])
    sink = max(result["sinks"], key=lambda row: abs(row["error"]))
    return least, tight, sink


def summary_line(result):
    least, tight, sink = worst(result)
    return (f"{result['case']}: least share {least['net']} {least['share']:.2f}%, "
            f"least headroom {tight['net']} {tight['headroom']:.1f} mV, "
            f"largest sink error {sink['node']} {sink['error']:+.2f}%")


def document(results, netlist):
    by_case = {result["case"]: result for result in results}
    hard = [result for result in results if result["case"].startswith("slow_cold_top")]
    out = ["# Headroom of the section's sources and sinks\n"]
    out.append(
        "Every read node of the section (X1P to X2N, and INP and INN at the input) carries a level-shift "
        "diode Q_L whose base node (BX1P to BX2N, BINP and BINN) sits at about two V_BE and is fed by an "
        "sg13_hv PMOS source of the ITUNE mirror. The Q_L current of an X node leaves it again through an "
        "NMOS sink whose gate comes from the replica diode at UR, fed through the replica Q_L at BR. At the "
        "input there is no sink, because the Q_L current of the input level shift is the bias of the "
        "input diode QD. The PMOS source on a base node has only VDD minus two V_BE for its drain, so the "
        "slow, cold corner at 1.50 V and the top of the tuning range (1.25 times the nominal PTAT current) "
        "is the hard case. The signal peak is the THD drive's peak at that setting, +0.5 I_B into INP and "
        "-0.5 I_B into INN (plus) or the opposite (minus), held at DC.\n")
    out.append(
        f"A source must deliver at least {SHARE_LIMIT:g}% of the ITUNE reference, because a shortfall lowers "
        "the gain of every E+ cell it feeds and the fc row keeps only about 4% at slow_cold (17.72 MHz "
        "against 17 MHz in Excess phase of the E+ cells). A sink must "
        f"return its Q_L current to within {SINK_LIMIT:g}%, because a sink error e moves 1/Q by about -2.9 e "
        "(Architecture, The section, Equations). The share is the drain current over the ITUNE current of "
        "the testbench, and the sink error is the sink current minus the emitter current of the Q_L that "
        "enters the node, over the latter.\n")
    out.append(
        f"This file is written by `python3 study/headroom.py`. Every figure comes from ngspice operating "
        f"points of `{netlist}` (probed and flattened copies, run folders under `build/study/headroom/`) "
        "with the corner header of the sign-off tool. The sources, sinks and junctions are taken from the "
        "netlist.\n")

    out.append("## Summary\n")
    out.append("| case | least share | least headroom | largest sink error | misses |")
    out.append("|---|---|---|---|---|")
    for result in results:
        least, tight, sink = worst(result)
        out.append(f"| {result['case']} | {least['net']} {least['share']:.2f}% | "
                   f"{tight['net']} {tight['headroom']:.1f} mV | {sink['node']} {sink['error']:+.2f}% | "
                   f"{len(result['misses'])} |")
    out.append("")
    misses = [m for result in results for m in result["misses"]]
    if misses:
        out.append("Misses:\n")
        out.extend(f"- {m}" for m in misses)
        out.append("")
    else:
        out.append("No case misses a limit.\n")

    if hard:
        out.append("## Sources at slow_cold, top of the tuning range\n")
        out.append(f"VDD {hard[0]['vdd']:.3f} V, ITUNE {1e6 * hard[0]['reference']:.3f} uA. Headroom is VDD "
                   "minus the drain voltage.\n")
        drives = [result["case"].rsplit("_", 1)[1] for result in hard]
        out.append("| source | feeds | " + " | ".join(f"headroom {d} (mV)" for d in drives) + " | "
                   + " | ".join(f"share {d} (%)" for d in drives) + " |")
        out.append("|---|---|" + "---|" * (2 * len(hard)))
        for position, row in enumerate(hard[0]["sources"]):
            rows = [result["sources"][position] for result in hard]
            out.append(f"| {row['net']} | {row['label']} | "
                       + " | ".join(f"{r['headroom']:.1f}" for r in rows) + " | "
                       + " | ".join(f"{r['share']:.2f}" for r in rows) + " |")
        out.append("")

    nodes = [row["node"] for row in results[0]["sinks"]]
    out.append("## Sink errors\n")
    out.append("| case | " + " | ".join(f"{node} (%)" for node in nodes) + " |")
    out.append("|---|" + "---|" * len(nodes))
    for result in results:
        out.append(f"| {result['case']} | " + " | ".join(f"{row['error']:+.2f}" for row in result["sinks"]) + " |")
    out.append("")

    shown = [case for case in ("slow_cold_top_rest", "slow_cold_top_plus", "tt_nominal_rest", "fast_hot_nominal_rest")
             if case in by_case]
    if shown:
        out.append("## Junction currents\n")
        out.append("Current per emitter in uA. The plus case shows the spread at the signal peak.\n")
        out.append("| junction | emitters | " + " | ".join(shown) + " |")
        out.append("|---|---|" + "---|" * len(shown))
        for position, row in enumerate(by_case[shown[0]]["junctions"]):
            out.append(f"| {row['label']} | {row['emitters']:g} | "
                       + " | ".join(f"{1e6 * by_case[case]['junctions'][position]['per_emitter']:.3f}"
                                    for case in shown) + " |")
        out.append("")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(bench.NETLIST))
    parser.add_argument("--runs", default=str(bench.RUNS), help="folder for the run folders")
    parser.add_argument("--output", help="markdown file to write (study/headroom.md after a simulation)")
    parser.add_argument("--measured", nargs="+", metavar="FILE",
                        help="saved 'headroom begin/end' blocks, one case a file, instead of simulating")
    arguments = parser.parse_args()

    try:
        results = []
        if arguments.measured:
            for path in arguments.measured:
                values = bench.read_values(path, TAG)
                results.append(evaluate(Path(path).stem, values))
            output = arguments.output
            source = "the measured files"
        else:
            netlist = Path(arguments.netlist)
            bench.read_netlist(netlist)
            for corner, scale, sign in CASES:
                name = case_name(corner, scale, sign)
                text = bench.run(deck(corner, scale, sign, netlist), Path(arguments.runs) / "headroom" / name, name)
                results.append(evaluate(name, bench.block(text, TAG)))
            output = arguments.output or str(Path(__file__).resolve().parent / "headroom.md")
            source = bench.shown_path(netlist)
    except bench.StudyError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 2

    for result in results:
        print(summary_line(result))
    overall = min((row["share"], result["case"], row["net"]) for result in results for row in result["sources"])
    print(f"worst source: {overall[2]} {overall[0]:.2f}% in {overall[1]}")
    misses = [m for result in results for m in result["misses"]]
    for miss in misses:
        print(f"MISS {miss}")
    if output:
        Path(output).write_text(document(results, source) + "\n")
    print(f"headroom: {len(misses)} miss{'es' if len(misses) > 1 else ''}" if misses else "headroom: no misses")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
