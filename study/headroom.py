#!/usr/bin/env python3
"""Headroom of the section's PMOS sources and tracking of its Q_L sinks."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import section_bench as bench

# A source below 95% of ITUNE lowers the gain of the E+ cells it feeds by more than the 5%
# that the fc row keeps at slow_cold (17.86 MHz against 17 MHz). A sink error e moves 1/Q
# by about -2.9 e, so 1% is the most the Q row can give to it.
SHARE_LIMIT = 95.0
SINK_LIMIT = 1.0

# PMOS source branches: drain net, junction it feeds, its label
BRANCHES = [
    ("INP", "qd_inp", "QD input diode"),
    ("INN", "qd_inn", "QD input diode"),
    ("BINP", "ql_binp", "Q_L"),
    ("BINN", "ql_binn", "Q_L"),
    ("BX1P", "ql_bx1p", "Q_L"),
    ("BX1N", "ql_bx1n", "Q_L"),
    ("BX2P", "ql_bx2p", "Q_L"),
    ("BX2N", "ql_bx2n", "Q_L"),
    ("BR", "ql_bias_br", "Q_L replica"),
]

# Q_L sinks: node, the Q_L that enters it
SINKS = [
    ("INP", "ql_binp"),
    ("INN", "ql_binn"),
    ("X1P", "ql_bx1p"),
    ("X1N", "ql_bx1n"),
    ("X2P", "ql_bx2p"),
    ("X2N", "ql_bx2n"),
]

JUNCTIONS = [
    ("qd_inp", "QD at INP"),
    ("qd_inn", "QD at INN"),
    ("qe_binp_x1p", "QEAP of integrator 1 (BINP to X1P)"),
    ("qe_bx2n_x1p", "QEFP of integrator 1 (BX2N to X1P)"),
    ("qe_binn_x1n", "QEAN of integrator 1 (BINN to X1N)"),
    ("qe_bx2p_x1n", "QEFN of integrator 1 (BX2P to X1N)"),
    ("qe_bx1p_x2p", "QEAP of integrator 2 (BX1P to X2P)"),
    ("qe_bx2n_x2p", "QEFP of integrator 2 (BX2N to X2P)"),
    ("qe_bx1n_x2n", "QEAN of integrator 2 (BX1N to X2N)"),
    ("qe_bx2p_x2n", "QEFN of integrator 2 (BX2P to X2N)"),
    ("pair_x1p", "QPA of integrator 1 (collector X1P)"),
    ("pair_x1n", "QPB of integrator 1 (collector X1N)"),
    ("pair_x2p", "QPA of integrator 2 (collector X2P)"),
    ("pair_x2n", "QPB of integrator 2 (collector X2N)"),
    ("qo_x2p", "QO at X2P"),
    ("qo_x2n", "QO at X2N"),
]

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
PORTS = ["BINP", "BINN", "BX1P", "BX1N", "BX2P", "BX2N", "bias_BR"]
TAG = "headroom"


def case_name(corner, scale, sign):
    setting = "top" if scale > 1 else "nominal"
    drive = {0: "rest", 1: "plus", -1: "minus"}[sign]
    return f"{corner}_{setting}_{drive}"


def deck(corner, scale, sign, netlist):
    subckt, groups, counts = bench.section(netlist, PORTS)
    needed = [f"src_{b.lower()}" for b, _, _ in BRANCHES[:-1]] + ["src_bias_br"]
    needed += [f"snk_{n.lower()}" for n, _ in SINKS] + [key for key, _ in JUNCTIONS]
    needed += [key for _, key, _ in BRANCHES]
    missing = [key for key in needed if key not in groups]
    if missing:
        raise bench.StudyError(f"netlist lacks device groups {', '.join(missing)}")

    peak = PEAK * bench.itune(corner, scale) * sign
    lines = [f"* headroom {case_name(corner, scale, sign)}", bench.header(corner), subckt,
             bench.testbench(corner, scale, PORTS),
             f"IINP 0 INP {peak:.6e}", f"IINN INN 0 {peak:.6e}", ".control", "op"]
    expressions = [("vdd", "v(vdd)"), ("itune", f"{bench.itune(corner, scale):.6e}")]
    for net, _, _ in BRANCHES:
        node = "bias_br" if net == "BR" else net.lower()
        expressions.append((f"v_{net.lower()}", f"v({node})"))
        expressions.append((f"src_{net.lower()}", f"i(v.xdut.vsrc_{node})"))
    for key in sorted(k for k in groups if k.startswith(("ql_", "qd_", "qe_", "pair_", "qo_", "snk_"))):
        expressions.append((key, f"i(v.xdut.v{key})"))
    for key in sorted(counts):
        expressions.append((f"emitters_{key}", str(counts[key])))
    return "\n".join(lines) + "\n" + bench.printout(TAG, expressions) + ".endc\n.end\n"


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
    for net, junction, label in BRANCHES:
        drain = value(values, f"v_{net.lower()}", case)
        current = value(values, junction, case)
        count = value(values, f"emitters_{junction}", case)
        share = 100 * value(values, f"src_{net.lower()}", case) / reference
        sources.append(dict(net=net, label=label, drain=drain, headroom=1000 * (vdd - drain),
                            current=current, per_emitter=current / count, share=share,
                            miss=share < SHARE_LIMIT))

    sinks = []
    for node, junction in SINKS:
        current = value(values, junction, case)
        sink = value(values, f"snk_{node.lower()}", case)
        error = 100 * (sink - current) / current
        sinks.append(dict(node=node, junction=current, sink=sink, error=error,
                          miss=abs(error) > SINK_LIMIT))

    junctions = []
    for key, label in JUNCTIONS:
        current = value(values, key, case)
        count = value(values, f"emitters_{key}", case)
        junctions.append(dict(key=key, label=label, emitters=count, current=current,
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


def check(row):
    return "miss" if row["miss"] else "ok"


def document(results, netlist):
    out = []
    out.append("# Headroom of the section's sources and sinks\n")
    out.append(
        "This file is written by `python3 study/headroom.py` and must not be edited by hand. "
        f"Every figure comes from ngspice operating points of `{netlist}` (probed and flattened "
        "copies, run folders under `build/study/headroom/`), with the corner header of the "
        "sign-off tool.\n")
    out.append(
        "Every read node of the section (INP, INN, X1P to X2N) carries a level-shift diode Q_L "
        "whose base node (BINP to BX2N) sits at about two V_BE and is fed by an sg13_hv PMOS "
        "source of the ITUNE mirror. The same source feeds the input diodes QD at INP and INN and "
        "the replica diode at BR, whose NMOS diode at UR sets the gate of every Q_L sink. "
        "The PMOS source on a base node has only VDD minus two V_BE for its drain, so the "
        "slow, cold corner at 1.50 V and the top of the tuning range (1.25 times the nominal "
        "PTAT current) is the hard case. The signal peak is the THD drive's peak scaled to that "
        "setting: +0.5 I_B into INP and -0.5 I_B into INN (plus), or the opposite (minus), held "
        "at DC.\n")
    out.append(
        f"A source must deliver at least {SHARE_LIMIT:g}% of the ITUNE reference, because a shortfall "
        "lowers the gain of every E+ cell it feeds and the fc row keeps only about 5% at slow_cold "
        "(17.86 MHz against 17 MHz in the ac run of `python3 study/excess_phase.py`). A sink must "
        f"return its Q_L current to within {SINK_LIMIT:g}%, because a sink error e moves 1/Q by about "
        "-2.9 e (Architecture, The section, Equations). The share is the drain "
        "current over the ITUNE current of the testbench. The sink error is the sink current "
        "minus the Q_L emitter current, over the Q_L emitter current.\n")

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

    for result in results:
        out.append(f"## {result['case']}\n")
        out.append(f"VDD {result['vdd']:.3f} V, ITUNE {1e6 * result['reference']:.3f} uA.\n")
        out.append("| source | feeds | V(drain) (V) | headroom (mV) | junction current (uA) "
                   "| per emitter (uA) | share of ITUNE (%) | check |")
        out.append("|---|---|---|---|---|---|---|---|")
        for row in result["sources"]:
            out.append(f"| {row['net']} | {row['label']} | {row['drain']:.4f} | {row['headroom']:.1f} | "
                       f"{1e6 * row['current']:.3f} | {1e6 * row['per_emitter']:.3f} | "
                       f"{row['share']:.2f} | {check(row)} |")
        out.append("")
        out.append("| sink at | Q_L current (uA) | sink current (uA) | error (%) | check |")
        out.append("|---|---|---|---|---|")
        for row in result["sinks"]:
            out.append(f"| {row['node']} | {1e6 * row['junction']:.3f} | {1e6 * row['sink']:.3f} | "
                       f"{row['error']:+.2f} | {check(row)} |")
        out.append("")
        out.append("| junction | emitters | current (uA) | per emitter (uA) |")
        out.append("|---|---|---|---|")
        for row in result["junctions"]:
            out.append(f"| {row['label']} | {row['emitters']:g} | {1e6 * row['current']:.3f} | "
                       f"{1e6 * row['per_emitter']:.3f} |")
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
            try:
                source = str(netlist.resolve().relative_to(bench.ROOT))
            except ValueError:
                source = str(netlist)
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
