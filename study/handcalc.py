#!/usr/bin/env python3
"""Second calculation of the section's fc and Q at tt against its AC simulation."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import section_bench as bench
import excess_phase

LIMIT = 10.0
TAG = "handcalc"
NEEDED = ["fc_sim", "q_sim", "ib", "temperature", "c1", "c2", "tau1", "tau2"]


def simulate(netlist, folder):
    """tt values: AC of the section, node capacitance and cell delays from the excess-phase benches."""
    values = excess_phase.measure("tt", netlist, folder)
    result = excess_phase.evaluate("tt", values)
    return dict(fc_sim=values["fc"], q_sim=values["q"], ib=values["ib"], temperature=values["temperature"],
                c1=result["c1"], c2=result["c2"], tau1=result["tau1"], tau2=result["tau2"])


def compare(values):
    for name in NEEDED:
        if name not in values:
            raise bench.StudyError(f"no value {name}")
    for name in ("fc_sim", "q_sim", "ib", "c1", "c2"):
        if values[name] <= 0:
            raise bench.StudyError(f"{name} must be positive")
    fc_hand, q_hand, _ = excess_phase.hand(values["ib"], values["temperature"], values["c1"], values["c2"],
                                           values["tau1"], values["tau2"])
    rows = [("fc", values["fc_sim"], fc_hand), ("q", values["q_sim"], q_hand)]
    return [(name, simulated, formula, 100 * (formula - simulated) / simulated) for name, simulated, formula in rows]


def main():
    arguments = bench.parser(__doc__, TAG).parse_args()

    try:
        values = bench.saved_or_simulated(arguments, TAG, NEEDED, simulate)
        rows = compare(values)
    except bench.StudyError as error:
        print(f"handcalc: {error}", file=sys.stderr)
        return 2

    scale = {"fc": 1e-6, "q": 1.0}
    failed = []
    for name, simulated, formula, error in rows:
        print(f"{name}: simulated {simulated * scale[name]:.4f}, formula {formula * scale[name]:.4f}, "
              f"error {error:+.2f}%")
        if abs(error) > LIMIT:
            failed.append(f"{name} {error:+.2f}%")
    if failed:
        print(f"handcalc: off by more than {LIMIT:g}%: {', '.join(failed)}")
        return 1
    print("handcalc: within 10%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
