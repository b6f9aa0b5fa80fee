#!/usr/bin/env python3
"""Output noise of the section at tt: the noise bench against a hand estimate from the junction currents."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import section_bench as bench
import excess_phase

LIMIT = 20.0
TAG = "noise"
BENCH = bench.ROOT / "build" / "bench" / "noise.spice"
LOWEST = 1e3
POINTS = 4000

# probe group of the P half, by the name the estimate uses
GROUPS = {
    "i_d": "qd_inp", "i_l_in": "ql_binp", "i_l_x1": "ql_bx1p", "i_l_x2": "ql_bx2p",
    "i_ea1": "qe_binp_x1p", "i_ef1": "qe_bx2n_x1p", "i_pa1": "pair_x1p",
    "i_ea2": "qe_bx1p_x2p", "i_ef2": "qe_bx2n_x2p", "i_pa2": "pair_x2p", "i_o": "qo_x2p",
}
UNITS = {"pmos": "src_binp", "nmos": "snk_x1p"}

NEEDED = ["noise_bench", "fc", "q", "temperature", "ib", "c1", "mos_source", "mos_sink", *GROUPS]


# Simulation

def op_deck(netlist):
    subckt, groups, _ = bench.section(netlist)
    for key in GROUPS.values():
        if key not in groups:
            raise bench.StudyError(f"netlist lacks device group {key}")
    lines = ["* section op for the noise estimate", bench.header("tt"), subckt, bench.testbench("tt"),
             ".control", "op"]
    printed = bench.printout("op", [(name, f"abs(i(v.xdut.v{key}))") for name, key in GROUPS.items()])
    return "\n".join(lines) + "\n" + printed + ".endc\n.end\n"


def unit(netlist, key):
    """Model and parameters of the first device in a probe group."""
    for _, nodes, model, parameters in bench.flatten(bench.read_netlist(netlist)):
        if bench.group_key(nodes, model)[0] == key:
            return model, parameters
    raise bench.StudyError(f"netlist lacks device group {key}")


def mos_deck(model, parameters, current):
    """Drain noise of one MOS at the bias current, over 1 to 10 MHz where it is white."""
    if model == "sg13_hv_pmos":
        device = f"XM D G VDD VDD {model} {' '.join(parameters)}"
        drain, level = f"VDRAIN VDRAIN 0 {bench.CORNERS['tt'][2] - 0.3:g}", -current
    else:
        device = f"XM D G 0 0 {model} {' '.join(parameters)}"
        drain, level = "VDRAIN VDRAIN 0 0.75", current
    lines = [
        "* drain noise of one unit", bench.header("tt"), "VDD VDD 0 {vdd}", "VG G 0 dc 0.6 ac 1", drain,
        "VD VDRAIN D 0", device, "HD HD 0 VD 1", ".control", "dc VG 0 1.5 1m",
        f"meas dc gate when i(vd)={level:.6e}", "set gate = $&gate", "alter VG dc = $gate", "op",
    ]
    printed = bench.printout("bias", [("current", "abs(i(vd))")])
    printed += "noise v(hd) VG dec 20 1e6 1e7\n"
    printed += bench.printout("unit", [("density", "onoise_total^2/9e6")])
    return "\n".join(lines) + "\n" + printed + ".endc\n.end\n"


def simulate(netlist, folder, deck):
    deck = bench.bench_deck(deck, netlist, "tt")
    values = {"temperature": bench.CORNERS["tt"][3]}
    measured = excess_phase.measure("tt", netlist, folder / "section")
    values.update(fc=measured["fc"], q=measured["q"], c1=measured["c_x1"])
    values.update(bench.block(bench.run(op_deck(netlist), folder, "op"), "op"))

    ib = bench.itune("tt")
    values["ib"] = ib
    for name, key in UNITS.items():
        model, parameters = unit(netlist, key)
        text = bench.run(mos_deck(model, parameters, ib), folder, f"unit_{name}")
        current = bench.block(text, "bias")["current"]
        if abs(current - ib) > 0.01 * ib:
            raise bench.StudyError(f"{name} unit biased at {current:.4e} A, not {ib:.4e} A")
        density = bench.block(text, "unit")["density"]
        values["mos_source" if name == "pmos" else "mos_sink"] = density / (2 * bench.CHARGE * ib)

    text = bench.run(deck, folder, "bench")
    printed = re.findall(rf"^noise_na = ({bench.NUMBER})$", text, re.MULTILINE)
    if len(printed) != 1:
        raise bench.StudyError(f"the noise bench printed {len(printed)} noise_na lines")
    values["noise_bench"] = float(printed[0]) * 1e-9
    return values


# Hand estimate

def sources(values):
    """(name, density in A^2/Hz, transfer to the differential output as a function of f) of one half.

    A shot-noise current into a capacitor node reaches the output through the half circuit's
    two-integrator loop: X1 like the input scaled by I_O/I_EF1, X2 through s C1/g_EA2 on top of
    that. A source that moves a level-shift base voltage feeds every E+ group on that base.
    """
    q = bench.CHARGE
    omega = 2 * math.pi * values["fc"]
    vt = bench.N_F * bench.BOLTZMANN * (values["temperature"] + 273.15) / q
    i = {name: values[name] for name in GROUPS}
    ib = values["ib"]

    def lowpass(f):
        s = 2j * math.pi * f
        return omega ** 2 / (s * s + s * omega / values["q"] + omega ** 2)

    def x1(f):
        return i["i_o"] / i["i_ef1"] * lowpass(f)

    def x2(f):
        return x1(f) * 2j * math.pi * f * values["c1"] * vt / i["i_ea2"]

    def through_input(f):
        return x1(f) * i["i_ea1"] / i["i_d"]

    l_in, l_x1, l_x2 = i["i_l_in"], i["i_l_x1"], i["i_l_x2"]
    source = values["mos_source"] * 2 * q * ib
    sink = values["mos_sink"] * 2 * q * ib
    return [
        ("input diode", 2 * q * i["i_d"], through_input),
        ("input level shift", 2 * q * l_in, lambda f: through_input(f) * i["i_d"] / l_in),
        ("input PMOS source", source, lambda f: through_input(f) * (1 + i["i_d"] / l_in)),
        ("X1 E+ input group", 2 * q * i["i_ea1"], x1),
        ("X1 E+ loop group", 2 * q * i["i_ef1"], x1),
        ("X1 connection pair", 2 * q * i["i_pa1"], x1),
        ("X1 sink", sink, x1),
        ("BX1 PMOS source", source, lambda f: x1(f) + i["i_ea2"] / l_x1 * x2(f)),
        ("BX1 level shift", 2 * q * l_x1, lambda f: i["i_ea2"] / l_x1 * x2(f)),
        ("X2 E+ input group", 2 * q * i["i_ea2"], x2),
        ("X2 E+ damping group", 2 * q * i["i_ef2"], x2),
        ("X2 connection pair", 2 * q * i["i_pa2"], x2),
        ("X2 sink", sink, x2),
        ("BX2 PMOS source", source, lambda f: x2(f) * (1 - i["i_ef2"] / l_x2) - i["i_ef1"] / l_x2 * x1(f)),
        ("BX2 level shift", 2 * q * l_x2, lambda f: i["i_ef1"] / l_x2 * x1(f) + i["i_ef2"] / l_x2 * x2(f)),
        ("output transistors", 2 * q * i["i_o"], lambda f: 1.0),
    ]


def integrate(density, transfer, top):
    """Both halves, LOWEST to top, trapezoids on a log grid."""
    step = math.log(top / LOWEST) / POINTS
    total = 0.0
    previous = None
    for n in range(POINTS + 1):
        f = LOWEST * math.exp(n * step)
        value = density * abs(transfer(f)) ** 2
        if previous is not None:
            total += (f - previous[0]) * (value + previous[1]) / 2
        previous = (f, value)
    return 2 * total


def estimate(values):
    for name in NEEDED:
        if name not in values:
            raise bench.StudyError(f"no value {name}")
        if not values[name] > 0 and name != "temperature":
            raise bench.StudyError(f"{name} must be positive")
    top = 2 * values["fc"]
    return [(name, integrate(density, transfer, top)) for name, density, transfer in sources(values)]


def main():
    parser = bench.parser(__doc__, TAG)
    parser.add_argument("--bench", default=str(BENCH), help="netlisted noise bench")
    arguments = parser.parse_args()

    try:
        values = bench.saved_or_simulated(arguments, TAG, NEEDED,
                                          lambda netlist, folder: simulate(netlist, folder, arguments.bench))
        parts = estimate(values)
    except bench.StudyError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 2

    hand = math.sqrt(sum(power for _, power in parts))
    for name, power in sorted(parts, key=lambda part: -part[1]):
        print(f"{name}: {math.sqrt(power) * 1e9:.2f} nA rms, {100 * power / hand ** 2:.1f}%")
    error = 100 * (values["noise_bench"] - hand) / hand
    print(f"total: bench {values['noise_bench'] * 1e9:.2f} nA rms, hand {hand * 1e9:.2f} nA rms, "
          f"error {error:+.2f}%")
    if abs(error) > LIMIT:
        print(f"noise: off by more than {LIMIT:g}%")
        return 1
    print(f"noise: within {LIMIT:g}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
