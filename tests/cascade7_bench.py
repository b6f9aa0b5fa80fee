#!/usr/bin/env python3
"""Runs the cascade7 ac bench on a stand-in of the cascade with plain ngspice.

The netlisted bench (build/bench/cascade7_ac.spice) loses its own cascade7 subcircuit and gets the
stand-in, the supply parameter and the temperature that signoff would otherwise add. The deck, its
log and the states file are left in the run folder, a fresh temporary one unless --out names one.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "build", "bench", "cascade7_ac.spice")
FIGURES = ("fc_mhz", "gd_error_pct", "dc_gain_db", "gd_dc_ns")
TIMEOUT = 120


class RunError(Exception):
    pass


def bench_body(path):
    if not os.path.isfile(path):
        raise RunError(f"no {path}, run make benches first")
    with open(path, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    kept = []
    inside = False
    found = False
    for line in lines:
        if re.match(r"\.subckt\s+cascade7\s", line, re.IGNORECASE):
            inside = found = True
        if not inside:
            kept.append(line)
        elif re.match(r"\.ends\b", line, re.IGNORECASE):
            inside = False
    if not found:
        raise RunError(f"{path} has no .subckt cascade7")
    return kept


def run(standin, folder, vdd, temperature):
    body = bench_body(BENCH)
    os.makedirs(folder, exist_ok=True)
    deck = [body[0], f".param vdd={vdd}", f".temp {temperature}",
            f".include {os.path.abspath(standin)}", *body[1:]]
    with open(os.path.join(folder, "deck.spice"), "w", encoding="utf-8") as handle:
        handle.write("\n".join(deck) + "\n")

    # An own .spiceinit keeps a kit or home one out of the run
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write("* cascade7 stand-in run\n")

    try:
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice did not finish in {TIMEOUT} s") from None
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w", encoding="utf-8") as handle:
        handle.write(output)

    errors = re.findall(r"^\s*(?:Error|error:).*$", output, re.MULTILINE)
    if errors:
        raise RunError(f"ngspice: {errors[0].strip()} (log in {folder})")
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode} (log in {folder})")
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", output, re.MULTILINE))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RunError(f"the bench printed no {', '.join(missing)} (log in {folder})")
    if not os.path.isfile(os.path.join(folder, "cascade7_states.txt")):
        raise RunError(f"the bench wrote no cascade7_states.txt in {folder}")
    return [(name, figures[name]) for name in FIGURES]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("standin", help="a spice file with .subckt cascade7")
    parser.add_argument("--out", help="run folder (default: a new temporary folder)")
    parser.add_argument("--vdd", default="1.5")
    parser.add_argument("--temp", default="27")
    arguments = parser.parse_args()
    try:
        if not os.path.isfile(arguments.standin):
            raise RunError(f"no stand-in {arguments.standin}")
        folder = arguments.out or tempfile.mkdtemp(prefix="cascade7_ac_")
        figures = run(arguments.standin, folder, arguments.vdd, arguments.temp)
    except RunError as problem:
        sys.exit(f"cascade7_bench: {problem}")
    print(f"folder = {folder}")
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
