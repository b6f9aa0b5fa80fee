#!/usr/bin/env python3
"""Q of the section under the kit's mismatch model, against instances per translinear junction."""
import argparse
import concurrent.futures
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import limits

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
NETLIST = ROOT / "build" / "netlist" / "log_lowpass.spice"
BENCH = ROOT / "build" / "bench" / "ac.spice"
RUNS = ROOT / "build" / "study" / "mismatch"
TABLE = ROOT / "study" / "mismatch.md"
REPORT = ROOT / "build" / "signoff" / "log_lowpass" / "report.json"

SEEDS = range(1, 21)
FIGURES = ("fc_mhz", "q", "dc_gain_db")
TIMEOUT = 120
NAN_WARNING = "The temperature limiting function received NaN"

# Corner libraries at tt, by device family
LIBRARIES = (
    ("mos", "cornerMOSlv.lib", "mos_tt"),
    ("mos", "cornerMOShv.lib", "mos_tt"),
    ("res", "cornerRES.lib", "res_typ"),
    ("cap", "cornerCAP.lib", "cap_typ"),
    ("hbt", "cornerHBT.lib", "hbt_typ"),
)
EVERY_FAMILY = ("mos", "res", "cap", "hbt")

# The Q-setting junctions: every level shift, the replica and every E+ transistor
JUNCTIONS = (
    ("eplus_shift", "QL"),
    ("log_lowpass_bias", "QLR"),
    ("integrator", "QEAP"),
    ("integrator", "QEFP"),
    ("integrator", "QEAN"),
    ("integrator", "QEFN"),
)


class StudyError(Exception):
    pass


def q_limits():
    try:
        entry = limits.row("q_mismatch")
        return float(entry["min"]), float(entry["max"])
    except (ValueError, KeyError) as error:
        raise StudyError(f"q_mismatch row: {error}") from None


# Netlist rewriting

def blocks(lines):
    """Line ranges of every subcircuit, by name."""
    found = {}
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            start, name = index, words[1]
        elif words[:1] and words[0].lower() == ".ends" and start is not None:
            found[name] = (start, index)
            start = None
    return found


def block(lines, cell):
    try:
        return blocks(lines)[cell]
    except KeyError:
        raise StudyError(f"the netlist has no subcircuit {cell}") from None


def resize(text, cell, array, count):
    """Rewrites the instance array X<array>[n-1:0] of a subcircuit with count instances."""
    if count < 1:
        raise StudyError(f"{cell}/{array}: count must be at least 1, got {count}")
    lines = text.split("\n")
    first, last = block(lines, cell)
    pattern = re.compile(rf"X{re.escape(array)}\[(\d+)\]\s+(.+)$")
    members = []
    for index in range(first, last):
        match = pattern.match(lines[index].strip())
        if match:
            members.append((index, int(match.group(1)), match.group(2).strip()))
    if not members:
        raise StudyError(f"{cell} has no instance array X{array}")
    if sorted(number for _, number, _ in members) != list(range(len(members))):
        raise StudyError(f"{cell}/X{array}: indices are not 0 to {len(members) - 1}")
    if len({rest for _, _, rest in members}) != 1:
        raise StudyError(f"{cell}/X{array}: the instances differ in nets or parameters")
    positions = [index for index, _, _ in members]
    if positions != list(range(positions[0], positions[0] + len(positions))):
        raise StudyError(f"{cell}/X{array}: the instances are not on consecutive lines")

    rest = members[0][2]
    new = [f"X{array}[{number}] {rest}" for number in reversed(range(count))]
    return "\n".join(lines[:positions[0]] + new + lines[positions[-1] + 1:])


def copy_cell(text, cell, name):
    lines = text.split("\n")
    first, last = block(lines, cell)
    if name in blocks(lines):
        raise StudyError(f"the netlist already has a subcircuit {name}")
    header = lines[first].split()
    header[1] = name
    copy = [" ".join(header)] + lines[first + 1:last + 1]
    return "\n".join(lines[:last + 1] + [""] + copy + lines[last + 1:])


def retarget(text, cell, instance, name):
    """Points one subcircuit instance at another subcircuit of the same ports."""
    lines = text.split("\n")
    first, last = block(lines, cell)
    for index in range(first, last):
        words = lines[index].split()
        if words[:1] == [instance]:
            words[-1] = name
            lines[index] = " ".join(words)
            return "\n".join(lines)
    raise StudyError(f"{cell} has no instance {instance}")


def uniform(text, count):
    for cell, array in JUNCTIONS:
        text = resize(text, cell, array, count)
    return text


def damping(text, count):
    """Damping E+ transistors of both integrators and the X2 level shift at count, the rest as drawn."""
    text = copy_cell(text, "eplus_shift", "eplus_shift_x2")
    for instance in ("xsx2p", "xsx2n"):
        text = retarget(text, "log_lowpass", instance, "eplus_shift_x2")
    text = resize(text, "eplus_shift_x2", "QL", count)
    for array in ("QEFP", "QEFN"):
        text = resize(text, "integrator", array, count)
    return text


# Decks and runs

def testbench(text):
    """The ac bench deck without its copy of the section: title, bench lines and the tail after the last .ends."""
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if not starts or not ends or not lines[0].strip():
        raise StudyError(f"{BENCH} is not a deck with a title line and subcircuits")
    bench = [line for line in lines[1:starts[0]] if line.strip()]
    tail = [line for line in lines[ends[-1] + 1:] if line.strip()]
    if not any("log_lowpass" in line for line in bench) or tail[-1:] != [".end"]:
        raise StudyError(f"{BENCH} has no log_lowpass instance or no .end")
    return lines[0], bench, tail


def deck(seed, families, bench):
    title, body, tail = bench
    lines = [title]
    for family, library, section in LIBRARIES:
        suffix = "_mismatch" if seed and family in families else ""
        lines.append(f".lib {KIT / 'models' / library} {section}{suffix}")
    lines.append(f".lib {KIT / 'models' / 'cornerDIO.lib'} dio_tt")
    if seed:
        lines.append(f".option seed={seed}")
    lines += [".temp 27", ".param vdd=1.5", *body, ".include netlist.spice", *tail]
    return "\n".join(lines) + "\n"


def prepare(folder, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "netlist.spice").write_text(netlist)
    source = KIT / ".spiceinit"
    if not source.is_file():
        raise StudyError(f"{source} is missing")
    # Keep every run on one thread, because the OSDI models start more of them otherwise
    (folder / ".spiceinit").write_text(source.read_text() + "\nset num_threads=1\n")


def simulate(folder, name, text):
    path = folder / f"{name}.spice"
    path.write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise StudyError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"{path}: no result within {TIMEOUT} s") from None
    output = folder / f"{name}.out"
    output.write_text(result.stdout + result.stderr)
    if result.returncode:
        raise StudyError(f"{path}: ngspice exited with {result.returncode}")
    return parse(output.read_text(), output)


# Output and statistics

def parse(text, source):
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise StudyError(f"{source}: {name} printed {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise StudyError(f"{source}: {name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise StudyError(f"{source}: {name} = {found[0]} is not finite")
        figures[name] = value
    return figures


def read_output(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None
    return parse(text, path)


def summarize(values, low=None, high=None):
    """min, max, mean, sample sigma and the count outside low..high (limits inclusive)."""
    values = list(values)
    if not values:
        raise StudyError("no samples")
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1)) if count > 1 else 0.0
    summary = {"min": min(values), "max": max(values), "mean": mean, "sigma": sigma, "count": count}
    if low is not None:
        summary["outside"] = sum(1 for value in values if value < low or value > high)
    return summary


def summary_lines(samples, low, high):
    q = summarize([sample["q"] for sample in samples], low, high)
    fc = summarize(sample["fc_mhz"] for sample in samples)
    gain = summarize(sample["dc_gain_db"] for sample in samples)
    return [
        f"q min={q['min']:.4f} max={q['max']:.4f} mean={q['mean']:.4f} sigma={q['sigma']:.4f} "
        f"outside={q['outside']} of {q['count']}",
        f"fc_mhz min={fc['min']:.3f} max={fc['max']:.3f} mean={fc['mean']:.3f}",
        f"dc_gain_db min={gain['min']:.3f} max={gain['max']:.3f} mean={gain['mean']:.3f}",
    ]


# Study

def signoff_q():
    """The q_mismatch line of the last sign-off run at schematic level, if there is one."""
    try:
        items = json.loads(REPORT.read_text())["checks"]["spec"]["items"]
    except (OSError, ValueError, KeyError, TypeError):
        return None
    for item in items:
        if item.get("name") == "q_mismatch/schematic":
            return item.get("text")
    return None


def variants(text):
    rows = [(f"k{count}", f"{count}", "every", uniform(text, count)) for count in (4, 8, 16, 24)]
    rows.append(("damping32", "32 (damping, X2 shift), 16 (rest)", "every", damping(text, 32)))
    rows.append(("k16_hbt", "16", "hbt", uniform(text, 16)))
    rows.append(("k16_mos", "16", "mos", uniform(text, 16)))
    return rows


def study(jobs):
    low, high = q_limits()
    for path in (NETLIST, BENCH):
        if not path.is_file():
            raise StudyError(f"{path} is missing, run make first")
    bench = testbench(BENCH.read_text())
    rows = variants(NETLIST.read_text())
    if RUNS.exists():
        shutil.rmtree(RUNS)

    work = []
    for name, counts, mode, netlist in rows:
        folder = RUNS / name
        prepare(folder, netlist)
        families = EVERY_FAMILY if mode == "every" else (mode,)
        for seed in (0, *SEEDS):
            work.append((name, folder, seed, deck(seed, families, bench)))

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, folder, f"s{seed}", text): (name, seed)
                   for name, folder, seed, text in work}
        try:
            for future in concurrent.futures.as_completed(futures):
                results[futures[future]] = future.result()
        except StudyError:
            for future in futures:
                future.cancel()
            raise

    table = [(name, counts, mode, results[name, 0], [results[name, seed] for seed in SEEDS])
             for name, counts, mode, _ in rows]
    warned = sum(1 for path in RUNS.glob("*/*.out") if NAN_WARNING in path.read_text())
    return low, high, table, len(work), warned, signoff_q()


FAMILY = {"every": "all", "hbt": "HBT only", "mos": "MOS only"}


def document(low, high, table, runs, warned, signoff, command):
    def q_of(samples):
        return summarize([sample["q"] for sample in samples], low, high)

    every = [row for row in table if row[2] == "every"]
    drawn = next(row for row in table if row[0] == "k16")
    widened = next(row for row in table if row[0] == "damping32")
    hbt = next(row for row in table if row[0] == "k16_hbt")
    mos = next(row for row in table if row[0] == "k16_mos")
    q_drawn = q_of(drawn[4])
    values = [sample["q"] for sample in drawn[4]]
    lowest = list(SEEDS)[values.index(min(values))]
    highest = list(SEEDS)[values.index(max(values))]

    lines = [
        "# Q under mismatch against instances per junction",
        "",
        f"The results below are generated by `{command}`, which writes this file.",
        "",
        "Q of the section is set by the E+ gains. Each gain is the PMOS source current times the area of "
        "its E+ transistor over the area of the level shift Q_L that drives it, and Q^2 = g1b g2a / g2b^2. "
        "The X2 level shift drives both g1b and g2b and so partly cancels. In ln Q the damping E+ transistors "
        "of integrator 2 (g2b) enter with weight 1, and the feedback E+ transistors of integrator 1, the input "
        "E+ transistors of integrator 2 and the X1 and X2 level shifts with weight 1/2. "
        "The kit's mismatch model gives every npn13G2 instance its own area factor agauss(1, 0.1) "
        "whatever its Nx, so a junction of k instances has a 10%/sqrt(k) area spread. "
        "The study varies k for the junctions that set Q and keeps Nx = 1 there. "
        "Everything else is as drawn (QD and QO 8 x Nx=4 per side, connection pair 16 x Nx=4 per side, "
        "C1 = 21 and C2 = 15 units of cap_cmim 8 x 8 um per side, sg13_hv PMOS 160/2 sources and "
        "NMOS 120/4 sinks).",
        "",
        "Each variant is a copy of the schematic netlist `build/netlist/log_lowpass.spice` with the "
        "instance arrays XQL (every level shift), XQLR (replica) and XQEAP, XQEFP, XQEAN, XQEFN "
        "(both integrators) rewritten with k instances. "
        "The input level shifts are the same `eplus_shift` subcircuit, so they follow k too and the input "
        "E+ gain stays 1. "
        "In the damping row, QEFP and QEFN of both integrators and Q_L of X2P and X2N have 32 instances, "
        "so that every E+ gain stays 1, and the other junctions keep 16. "
        "Its X2 level shift is a copy of `eplus_shift` named `eplus_shift_x2`. "
        "The schematics are not changed.",
        "",
        "## Testbench",
        "",
        "The testbench is the project's ac bench (`bench/ac.sch`, netlisted to `build/bench/ac.spice`) "
        "with its copy of the section replaced by the variant. It drives a differential input current of 1 "
        "(0.5 on each pin in antiphase), holds the outputs at 1.0 V, and draws I_TUNE = 10 uA PTAT at "
        "VDD = 1.5 V and 27 C with the tt libraries. "
        "fc is where the differential output current lags 90 degrees, Q = |H(fc)|/|H(0)|, and the DC gain "
        "is |H| at 100 kHz. "
        f"Sample N is `.option seed=N` for N = 1 to {max(SEEDS)} with the `_mismatch` library variants "
        "(mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch, hbt_typ_mismatch), as the sign-off tool "
        "runs them. The HBT-only and MOS-only rows use the mismatch variant for that family alone. "
        "Q nominal is the same netlist without mismatch. "
        f"The q_mismatch row of the locked limits needs every sample within {low} to {high}. "
        f"The study made {runs} ngspice runs, three at a time, one thread each. "
        f"Of these, {warned} printed the HBT model's warning that its temperature limiting function "
        "received NaN, during gmin stepping of the operating point. Those runs went on to finish the AC "
        "analysis and print every figure.",
        "",
        "## Q",
        "",
        "| k | mismatch | Q nominal | Q min | Q max | Q mean | Q sigma | outside |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, counts, mode, nominal, samples in table:
        q = q_of(samples)
        lines.append(f"| {counts} | {FAMILY[mode]} | {nominal['q']:.4f} | {q['min']:.4f} | {q['max']:.4f} | "
                     f"{q['mean']:.4f} | {q['sigma']:.4f} | {q['outside']} of {q['count']} |")
    lines += [
        "",
        f"Outside counts samples below {low} or above {high}. Sigma is the sample standard deviation "
        f"(n - 1), and with {len(SEEDS)} samples it is itself uncertain by about "
        f"{100 / math.sqrt(2 * (len(SEEDS) - 1)):.0f}% (one sigma).",
        "",
        "## fc and DC gain",
        "",
        "| k | mismatch | fc nominal (MHz) | fc min | fc max | DC gain min (dB) | DC gain max (dB) |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, counts, mode, nominal, samples in table:
        fc = summarize(sample["fc_mhz"] for sample in samples)
        gain = summarize(sample["dc_gain_db"] for sample in samples)
        lines.append(f"| {counts} | {FAMILY[mode]} | {nominal['fc_mhz']:.2f} | {fc['min']:.2f} | {fc['max']:.2f} | "
                     f"{gain['min']:.2f} | {gain['max']:.2f} |")

    lines += [
        "",
        "## Reading",
        "",
        f"Nominal Q moves with k, from {every[0][3]['q']:.3f} at k = 4 to {every[3][3]['q']:.3f} at k = 24, "
        "which we attribute to the base-collector and collector-substrate capacitance that every added "
        "Nx = 1 instance puts on the E+ base nodes, and so to more excess phase. "
        "C2/C1 was chosen for the drawn k = 16, so at other counts the outside column mostly measures "
        "this shift and not the spread. A change of k must come with a new capacitor ratio.",
        "",
        f"At the drawn k = 16 the samples span {q_drawn['min']:.4f} (seed {lowest}) to "
        f"{q_drawn['max']:.4f} (seed {highest}), which leaves {q_drawn['min'] - low:.4f} below and "
        f"{high - q_drawn['max']:.4f} above. "
        f"HBT mismatch alone gives a sigma of {q_of(hbt[4])['sigma']:.4f} and MOS mismatch alone "
        f"{q_of(mos[4])['sigma']:.4f}. "
        + (f"The last sign-off run of the section, read from `build/signoff/log_lowpass/report.json`, "
           f"gave q_mismatch on the schematic as \"{signoff}\". "
           if signoff else "No sign-off report of the section was found to compare with. ")
        + "With the weights above, a 10%/sqrt(k) spread per junction and the two sides averaging, the "
        f"HBTs alone should give a sigma of ln Q near 0.1/sqrt(k), which is {0.1 / 4:.4f} at k = 16 against "
        f"{q_of(hbt[4])['sigma'] / q_of(hbt[4])['mean']:.4f} from the HBT-only samples.",
        "",
        f"The damping row has a nominal Q of {widened[3]['q']:.4f}, which we attribute to the added "
        "capacitance of the wider X2 level shift and damping transistors on the BX2 base nodes. "
        "By the weights its HBT spread should fall to about 0.79 of the drawn one, but "
        f"{len(SEEDS)} samples cannot resolve that (sigma {q_of(widened[4])['sigma']:.4f} against "
        f"{q_drawn['sigma']:.4f} at k = 16)."
        + (" Its shift in nominal Q costs more than its narrower spread gains."
           if q_of(widened[4])["outside"] > q_drawn["outside"] else ""),
        "",
        "## Samples",
        "",
        "Q of every sample, all families in mismatch.",
        "",
        "| seed | " + " | ".join(row[1] for row in every) + " |",
        "|---|" + "---|" * len(every),
    ]
    for position, seed in enumerate(SEEDS):
        lines.append(f"| {seed} | " + " | ".join(f"{row[4][position]['q']:.4f}" for row in every) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command")
    run = commands.add_parser("run", help="run every variant and write study/mismatch.md")
    run.add_argument("--jobs", type=int, default=3)
    summary = commands.add_parser("summary", help="statistics of stored ngspice outputs")
    summary.add_argument("outputs", nargs="+")
    variant = commands.add_parser("variant", help="print a netlist with count instances per Q-setting junction")
    variant.add_argument("netlist")
    variant.add_argument("count", type=int)
    variant.add_argument("--damping", action="store_true",
                         help="count only for the damping E+ transistors and the X2 level shift")
    arguments = parser.parse_args()

    try:
        if arguments.command == "summary":
            low, high = q_limits()
            samples = [read_output(path) for path in arguments.outputs]
            print("\n".join(summary_lines(samples, low, high)))
        elif arguments.command == "variant":
            try:
                text = Path(arguments.netlist).read_text()
            except OSError as error:
                raise StudyError(f"{arguments.netlist}: {error.strerror}") from None
            print(damping(text, arguments.count) if arguments.damping else uniform(text, arguments.count), end="")
        elif arguments.command == "run":
            low, high, rows, runs, warned, signoff = study(arguments.jobs)
            TABLE.write_text(document(low, high, rows, runs, warned, signoff, "python3 study/mismatch.py run"))
            print(f"mismatch: {runs} runs, table in {TABLE.relative_to(ROOT)}")
        else:
            parser.error("give run, summary or variant")
    except StudyError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
