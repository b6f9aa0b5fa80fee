#!/usr/bin/env python3
"""Excess phase of the E+ cells and node capacitance of the section, with the C2/C1 they ask for."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import limits
import section_bench as bench

Q_TARGET = 1.11
TAG = "excess"
HELD = ["INP", "INN", "X1P", "X1N", "X2P", "X2N"]
PORTS = ["X1P", "X1N", "X2P", "X2N"]

# drive name: nodes driven (+ and antiphase), node whose admittance is read, cells read
DRIVES = {
    "x1": (("X1P", "X1N"), "x1p", ["qe_bx1p_x2p"]),
    "x2": (("X2P", "X2N"), "x2p", ["qe_bx2p_x1n"]),
    "x2p": (("X2P", None), "x2p", ["qe_bx2p_x2n"]),
    "in": (("INP", "INN"), "inp", ["qe_binp_x1p"]),
}

# cell reported: probe group, drive, what it is
CELLS = [
    ("qe_bx1p_x2p", "x1", "reads X1 (base BX1P, one E+ group), writes X2P"),
    ("qe_bx2p_x1n", "x2", "reads X2 (base BX2P, two E+ groups), writes X1N"),
    ("qe_bx2p_x2n", "x2p", "reads X2P driven alone (base BX2P), damping, writes X2N"),
    ("qe_binp_x1p", "in", "reads INP (base BINP, one E+ group), writes X1P"),
]

NEEDED = ["ib", "temperature", "fc", "q", "c_x1", "cmim_x1", "c_x2", "cmim_x2", "c_in"]
NEEDED += [f"{kind}_{key}" for key, _, _ in CELLS for kind in ("ie", "gain", "phase")]


def q_row():
    try:
        entry = limits.row("q")
        return float(entry["min"]), float(entry["max"])
    except (ValueError, KeyError) as error:
        raise bench.StudyError(f"q row: {error}") from None


def mim_units(netlist):
    """cap_cmim units on X1P and X2P as drawn."""
    devices = bench.flatten(bench.read_netlist(netlist))
    units = {}
    for _, nodes, model, _ in devices:
        if model == "cap_cmim":
            units[nodes[0].upper()] = units.get(nodes[0].upper(), 0) + 1
    if not units.get("X1P") or not units.get("X2P"):
        raise bench.StudyError(f"{netlist} has no cap_cmim on X1P or X2P")
    return units["X1P"], units["X2P"]


def ac_deck(corner, netlist):
    subckt, _, _ = bench.section(netlist)
    lines = [f"* section ac {corner}", bench.header(corner), subckt, bench.testbench(corner),
             "IINP 0 INP 0 ac 0.5", "IINN 0 INN 0 ac 0.5 180", ".control", "ac dec 200 1e5 1e9",
             "let h = i(vop) - i(von)", "let phase = 180/pi*cph(h)", "let magnitude = abs(h)",
             "meas ac fc when phase=-90", "meas ac h0 find magnitude at=1e5",
             "meas ac hfc find magnitude when phase=-90"]
    printed = bench.printout("section", [("fc", "fc"), ("q", "hfc/h0"), ("h0", "h0")])
    return "\n".join(lines) + "\n" + printed + ".endc\n.end\n"


def op_deck(corner, netlist):
    subckt, _, _ = bench.section(netlist, PORTS)
    lines = [f"* section op {corner}", bench.header(corner), subckt, bench.testbench(corner, 1.0, PORTS),
             ".control", "op"]
    printed = bench.printout("op", [(f"v_{n.lower()}", f"v({n})") for n in HELD])
    return "\n".join(lines) + "\n" + printed + ".endc\n.end\n"


def cell_deck(corner, netlist, drive, held, fc):
    """U and X nodes held at their operating point, AC on the drive nodes only."""
    subckt, groups, _ = bench.section(netlist, PORTS)
    (plus, minus), node, cells = DRIVES[drive]
    for key in cells + ["cap_x1p", "cap_x2p"]:
        if key not in groups:
            raise bench.StudyError(f"netlist lacks device group {key}")
    lines = [f"* cell {drive} {corner}", bench.header(corner), subckt, bench.testbench(corner, 1.0, PORTS)]
    for net in HELD:
        source = f"VH{net} {net} 0 dc {held[net]:.6f}"
        if net == plus:
            source += " ac 0.5"
        elif net == minus:
            source += " ac 0.5 180"
        lines.append(source)
    lines += [".control", "op"]
    printed = bench.printout("dc", [(f"ie_{key}", f"i(v.xdut.v{key})") for key in cells])
    printed += "ac lin 1 1e5 1e5\n"
    printed += bench.printout("low", [(f"gain_{key}", f"abs(i(v.xdut.v{key})/v({node}))") for key in cells])
    printed += f"ac lin 1 {fc:.6e} {fc:.6e}\n"
    expressions = [(f"phase_{key}", f"180/pi*cph(i(v.xdut.v{key})/v({node}))") for key in cells]
    expressions.append(("c_node", f"imag(-i(vh{node})/v({node}))/(2*pi*frequency)"))
    if node != "inp":
        expressions.append(("c_mim", f"imag(i(v.xdut.vcap_{node})/v({node}))/(2*pi*frequency)"))
    printed += bench.printout("fc", expressions)
    return "\n".join(lines) + "\n" + printed + ".endc\n.end\n"


def measure(corner, netlist, folder):
    """Simulated values of one corner, in the names that evaluate() reads."""
    values = {"ib": bench.itune(corner), "temperature": bench.CORNERS[corner][3]}
    text = bench.run(ac_deck(corner, netlist), folder, "ac")
    section = bench.block(text, "section")
    values["fc"], values["q"] = section["fc"], section["q"]

    op = bench.block(bench.run(op_deck(corner, netlist), folder, "op"), "op")
    held = {net: op[f"v_{net.lower()}"] for net in HELD}
    for drive in DRIVES:
        text = bench.run(cell_deck(corner, netlist, drive, held, values["fc"]), folder, f"cell_{drive}")
        for tag in ("dc", "low", "fc"):
            found = bench.block(text, tag)
            for name, number in found.items():
                if name.startswith(("ie_", "gain_", "phase_")):
                    values[name] = number
        fc_values = bench.block(text, "fc")
        if drive in ("x1", "x2"):
            values[f"c_{drive}"] = fc_values["c_node"]
            values[f"cmim_{drive}"] = fc_values["c_mim"]
        if drive == "in":
            values["c_in"] = fc_values["c_node"]
    return values


def save(values, path):
    lines = [f"{TAG} begin"] + [f"{name} = {values[name]:.6e}" for name in NEEDED] + [f"{TAG} end"]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def hand(ib, temperature, c1, c2, tau1, tau2):
    """fc and Q of the section from the first-order formulas."""
    thermal = bench.BOLTZMANN * (temperature + 273.15) / bench.CHARGE
    omega = ib / (bench.N_F * thermal * math.sqrt(c1 * c2))
    inverse = math.sqrt(c1 / c2) - omega * (tau1 + tau2)
    if inverse <= 0:
        raise bench.StudyError(f"1/Q = {inverse:.4f} is not positive, the formula does not apply")
    return omega / (2 * math.pi), 1 / inverse, omega


def evaluate(case, values):
    low, high = q_row()
    for name in NEEDED:
        if name not in values:
            raise bench.StudyError(f"{case}: no value {name}")
    if min(values[n] for n in ("ib", "fc", "c_x1", "c_x2", "cmim_x1", "cmim_x2")) <= 0:
        raise bench.StudyError(f"{case}: ib, fc and the capacitances must be positive")

    omega_sim = 2 * math.pi * values["fc"]
    cells = []
    for key, drive, label in CELLS:
        lag = -values[f"phase_{key}"]
        ideal = values[f"ie_{key}"] / (bench.N_F * bench.BOLTZMANN * (values["temperature"] + 273.15) / bench.CHARGE)
        cells.append(dict(key=key, label=label, lag=lag, tau=math.radians(lag) / omega_sim,
                          gain=values[f"gain_{key}"] / ideal, current=values[f"ie_{key}"]))
    tau1, tau2 = cells[0]["tau"], cells[1]["tau"]
    c1, c2 = values["c_x1"], values["c_x2"]
    fc_hand, q_hand, omega = hand(values["ib"], values["temperature"], c1, c2, tau1, tau2)
    required = 1 / (1 / Q_TARGET + omega * (tau1 + tau2)) ** 2
    result = dict(case=case, values=values, cells=cells, tau1=tau1, tau2=tau2, c1=c1, c2=c2,
                  par1=c1 - values["cmim_x1"], par2=c2 - values["cmim_x2"], fc_hand=fc_hand,
                  q_hand=q_hand, required=required, drawn=c2 / c1,
                  mim=values["cmim_x2"] / values["cmim_x1"])
    # The ac bench finds fc where the output lags by 90 degrees, and the input node's pole and
    # the input cell add their lag there, which a second-order section turns into fc/(2 Q) per radian.
    thermal = bench.BOLTZMANN * (values["temperature"] + 273.15) / bench.CHARGE
    input_lag = math.degrees(math.atan(omega_sim * values["c_in"] * bench.N_F * thermal / values["ib"]))
    input_lag += cells[3]["lag"]
    result["input_lag"] = input_lag
    result["fc_shifted"] = fc_hand * (1 - math.radians(input_lag) / (2 * values["q"]))
    result["misses"] = []
    if not low <= q_hand <= high:
        result["misses"].append(f"{case}: the formula gives Q = {q_hand:.3f} with the drawn capacitors, "
                                f"outside {low:g} to {high:g}")
    return result


def summary_line(result):
    return (f"{result['case']}: lag X1 {result['cells'][0]['lag']:.2f} deg ({1e9 * result['tau1']:.3f} ns), "
            f"X2 {result['cells'][1]['lag']:.2f} deg ({1e9 * result['tau2']:.3f} ns), "
            f"C1 {1e12 * result['c1']:.3f} pF, C2 {1e12 * result['c2']:.3f} pF, "
            f"Q {result['values']['q']:.3f} simulated, {result['q_hand']:.3f} by formula, "
            f"C2/C1 required {result['required']:.3f}, drawn {result['drawn']:.3f}")


def document(results, netlist, units, recovered=()):
    low, high = q_row()
    out = ["# Excess phase of the E+ cells\n"]
    out.append(
        "An E+ cell copies the voltage of its read node U, one V_BE up, onto the base of its E+ transistor "
        "through the level-shift diode Q_L. The base node is loaded by the drain of the 160/2 PMOS source, "
        "the collector-substrate junctions of Q_L and the base-collector junctions of every E+ transistor on "
        "it, and Q_L drives it with 1/g_m (about 3.1 kOhm at 8.6 uA). That pole delays the emitter current "
        "behind the ideal exponential. BX2P and BX2N carry two E+ groups each (the loop cell into "
        "integrator 1 and the damping cell of integrator 2), and the other base nodes carry one.\n")
    out.append(
        "The E+ transistors do not all carry I_B. The areas of QD and the connection pair set the DC "
        "levels of U and X, so at rest the input E+ groups carry about a third of I_B and the loop groups "
        "from X2 more than I_B (I_E column below). We attribute most of the lag to the diffusion "
        "capacitance of the E+ transistors on the base node, which follows their current, so the input "
        "cell lags least and the cell on BX2P most.\n")
    out.append(
        "We measure the delay on the section as drawn. The six U and X nodes are held at their operating "
        "point by voltage sources, an AC voltage is put on one read node (both sides in antiphase, or X2P "
        "alone for the damping cell, whose emitter sits on X2N), and the emitter current of one E+ group is "
        "read through a zero-volt probe at the simulated fc. The ideal cell gives I_E/(n_F V_T) in phase "
        "with U, so the phase of the probe current is the excess phase and tau is that lag over omega. The "
        "gain column is the 100 kHz transconductance over I_E/(n_F V_T). The node capacitance is the "
        "imaginary part of the admittance of X1P (X2P) under the antiphase drive over omega at fc. It holds "
        "the MIM array, read through the probe on its top plate, and the parasitic rest (sink drain, pair, "
        "E+ emitters, Q_L and its base node, and at X2 the antilog transistors).\n")
    out.append(
        f"This file is written by `python3 study/excess_phase.py` from ngspice runs of `{netlist}` (probed "
        "and flattened copies, run folders under `build/study/excess_phase/`) at nominal tuning with the "
        "corner header of the sign-off tool."
        + (f" In {len(recovered)} of them ({', '.join(recovered)}) the HBT model reported a NaN in its "
           "temperature limiting function and ngspice met a singular matrix, then reached the operating "
           "point by gmin stepping and went on to print every figure." if recovered else "")
        + "\n")

    out.append("## Cells\n")
    out.append("| corner | fc (MHz) | cell | I_E (uA) | gain | lag at fc (deg) | tau (ns) |")
    out.append("|---|---|---|---|---|---|---|")
    for result in results:
        for cell in result["cells"]:
            out.append(f"| {result['case']} | {result['values']['fc'] / 1e6:.2f} | {cell['label']} | "
                       f"{1e6 * cell['current']:.3f} | {cell['gain']:.4f} | {cell['lag']:.2f} | "
                       f"{1e9 * cell['tau']:.3f} |")
    out.append("")

    out.append("## Node capacitance\n")
    out.append("| corner | C1 MIM (pF) | C1 parasitic (pF) | C1 total (pF) | C2 MIM (pF) | C2 parasitic (pF) "
               "| C2 total (pF) | C at INP (pF) |")
    out.append("|---|---|---|---|---|---|---|---|")
    for result in results:
        values = result["values"]
        out.append(f"| {result['case']} | {1e12 * values['cmim_x1']:.3f} | {1e12 * result['par1']:.3f} | "
                   f"{1e12 * result['c1']:.3f} | {1e12 * values['cmim_x2']:.3f} | {1e12 * result['par2']:.3f} | "
                   f"{1e12 * result['c2']:.3f} | {1e12 * values['c_in']:.3f} |")
    out.append("")

    drawn = f"{units[1]}/{units[0]} units of MIM" if units else "the MIM units"
    out.append("## Capacitor ratio\n")
    out.append(
        "With tau_1 the delay of the cell that reads X1 and tau_2 that of the cells that read X2, "
        "1/Q = sqrt(C1/C2) - omega_0 (tau_1 + tau_2) asks for C2/C1 = 1/(1/Q + omega_0 (tau_1 + tau_2))^2 "
        f"for Q = {Q_TARGET}. We take omega_0 from fc = I_B/(2 pi n_F V_T sqrt(C1 C2)) with the total "
        f"capacitances, which keeps sqrt(C1 C2) as drawn. The drawn ratio is {drawn} plus the parasitic "
        f"capacitance. A corner whose formula Q with the drawn capacitors falls outside the q row "
        f"({low:g} to {high:g}) is a miss.\n")
    out.append("| corner | fc simulated (MHz) | fc formula (MHz) | Q simulated | Q formula | omega_0 (tau_1 + tau_2) "
               "| C2/C1 asked | C2/C1 drawn, total | C2/C1 drawn, MIM | check |")
    out.append("|---|---|---|---|---|---|---|---|---|---|")
    for result in results:
        omega = 2 * math.pi * result["fc_hand"]
        out.append(f"| {result['case']} | {result['values']['fc'] / 1e6:.2f} | {result['fc_hand'] / 1e6:.2f} | "
                   f"{result['values']['q']:.3f} | {result['q_hand']:.3f} | "
                   f"{omega * (result['tau1'] + result['tau2']):.4f} | {result['required']:.3f} | "
                   f"{result['drawn']:.3f} | {result['mim']:.3f} | {'miss' if result['misses'] else 'ok'} |")
    out.append("")
    gaps = [100 * (r["fc_hand"] / r["values"]["fc"] - 1) for r in results]
    out.append("## Input-side lag\n")
    out.append(
        f"The formula's fc is {min(gaps):+.1f} to {max(gaps):+.1f}% off the simulated one. Most of the gap is on "
        "the input side, which the formula leaves out. The input node (C at INP against n_F V_T/I_B of the "
        "input diode) and the input E+ cell lag by the input lag below at fc, and the -90 degree point of "
        "the ac bench moves down by that angle over 2 Q (in radians), which gives the shifted column.\n")
    out.append("| corner | input lag (deg) | fc formula, shifted (MHz) |")
    out.append("|---|---|---|")
    for result in results:
        out.append(f"| {result['case']} | {result['input_lag']:.2f} | {result['fc_shifted'] / 1e6:.2f} |")
    out.append("")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(bench.NETLIST))
    parser.add_argument("--runs", default=str(bench.RUNS), help="folder for the run folders")
    parser.add_argument("--corners", nargs="+", default=list(bench.CORNERS), choices=list(bench.CORNERS))
    parser.add_argument("--output", help="markdown file to write (study/excess_phase.md after a simulation)")
    parser.add_argument("--measured", nargs="+", metavar="FILE",
                        help="saved 'excess begin/end' blocks, one corner a file, instead of simulating")
    arguments = parser.parse_args()

    try:
        results = []
        if arguments.measured:
            for path in arguments.measured:
                results.append(evaluate(Path(path).stem, bench.read_values(path, TAG)))
            output = arguments.output
            source = "the measured files"
            units = None
        else:
            netlist = Path(arguments.netlist)
            units = mim_units(netlist)
            for corner in arguments.corners:
                folder = Path(arguments.runs) / "excess_phase" / corner
                values = measure(corner, netlist, folder)
                save(values, folder / f"{corner}.txt")
                results.append(evaluate(corner, values))
            output = arguments.output or str(Path(__file__).resolve().parent / "excess_phase.md")
            source = bench.shown_path(netlist)
    except bench.StudyError as error:
        print(f"excess_phase: {error}", file=sys.stderr)
        return 2

    for result in results:
        print(summary_line(result))
    misses = [m for result in results for m in result["misses"]]
    for miss in misses:
        print(f"MISS {miss}")
    if output:
        runs = Path(arguments.runs) / "excess_phase"
        recovered = [str(path.relative_to(runs).with_suffix("")) for path in bench.RECOVERED
                     if runs in path.parents]
        Path(output).write_text(document(results, source, units, recovered) + "\n")
    print(f"excess_phase: {len(misses)} miss{'es' if len(misses) > 1 else ''}" if misses else "excess_phase: no misses")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
