#!/usr/bin/env python3
"""Q and THD of the section under the kit's mismatch model, against instances per translinear junction."""
import argparse
import concurrent.futures
import fnmatch
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import headroom
import limits
import section_bench

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
NETLIST = ROOT / "build" / "netlist" / "log_lowpass.spice"
BENCH = ROOT / "build" / "bench" / "ac.spice"
THD_BENCH = ROOT / "build" / "bench" / "thd.spice"
OP_BENCH = ROOT / "build" / "bench" / "op.spice"
RUNS = ROOT / "build" / "study" / "mismatch"
RESULTS = RUNS / "results.json"
TABLE = ROOT / "study" / "mismatch.md"
REPORT = ROOT / "build" / "signoff" / "log_lowpass" / "report.json"

SEEDS = range(1, 21)
FIGURES = {
    "ac": ("fc_mhz", "q", "dc_gain_db"),
    "thd": ("thd_dbc",),
    "op": ("iout_p_ua", "iout_n_ua", "i_b_ua"),
}
TIMEOUT = {"ac": 120, "thd": 400, "op": 120}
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

# Q-setting arrays the drawn section must have. Any other level shift or E+ array found joins them.
EXPECTED = (
    ("eplus_shift", "QL"),
    ("log_lowpass_bias", "QLR"),
    ("integrator", "QEAP"),
    ("integrator", "QEFP"),
    ("integrator", "QEAN"),
    ("integrator", "QEFN"),
)

# Junction groups for the one-group-at-a-time runs: label, then (instance in the section, array
# pattern) pairs, where the instance "" is the section's own top level
GROUPS = (
    ("input level shift", (("xsinp", "QL"), ("xsinn", "QL"))),
    ("X1 level shift", (("xsx1p", "QL"), ("xsx1n", "QL"))),
    ("X2 level shift", (("xsx2p", "QL"), ("xsx2n", "QL"))),
    ("replica QLR", (("xbias", "QLR"),)),
    ("E+ input, integrator 1 (QEA)", (("xi1", "QEA?"),)),
    ("E+ forward, integrator 2 (QEA)", (("xi2", "QEA?"),)),
    ("E+ feedback, integrator 1 (QEF)", (("xi1", "QEF?"),)),
    ("E+ damping, integrator 2 (QEF)", (("xi2", "QEF?"),)),
    ("connection pair 1", (("xi1", "QP?"),)),
    ("connection pair 2", (("xi2", "QP?"),)),
    ("QD", (("xinp", "QD"), ("xinn", "QD"))),
    ("QO", (("xoutp", "QO"), ("xoutn", "QO"))),
    ("PMOS sources", (("xbias", "MP*"),)),
    ("NMOS sinks", (("xbias", "MN*"), ("xbias", "MK*"))),
    ("MIM capacitors", (("", "C*"),)),
)
DEVICES = ("npn13G2", "sg13_hv_pmos", "sg13_hv_nmos", "cap_cmim")

THD_TARGET = -41.5
LEVER_SEEDS = range(101, 161)

# THD levers: label and seeds. The last two run on 20 samples to keep the run near 40 minutes.
LEVERS = {
    "drawn": ("drawn", LEVER_SEEDS),
    "pairs_nx1": ("connection pairs at Nx=1", LEVER_SEEDS),
    "pairs_nx1_retuned": ("pairs at Nx=1, C1 17 and C2 8 units", LEVER_SEEDS),
    "c2x2": ("C2 doubled, C1 halved", range(101, 121)),
    "qo_nx8": ("QO at Nx=8, pairs at Nx=2", range(101, 121)),
}

# Capacitor units that bring fc and Q of the Nx=1 pairs back to the drawn section's, from nominal ac runs
RETUNED = {"C1P": 17, "C1N": 17, "C2P": 8, "C2N": 8}

# State level before the outputs were widened: (cell, array, count, Nx)
EARLIER_STATE = (
    ("log_input", "QD", 8, 4),
    ("antilog", "QO", 8, 4),
    ("integrator", "QPA", 16, 4),
    ("integrator", "QPB", 16, 4),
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


ARRAY_LINE = re.compile(r"X(\w+)\[(\d+)\]\s+(.+)$")


def arrays(text):
    """Instance arrays of every subcircuit: (cell, array) to the words after the index, in order."""
    lines = text.split("\n")
    found = {}
    for cell, (first, last) in blocks(lines).items():
        for index in range(first + 1, last):
            match = ARRAY_LINE.match(lines[index].strip())
            if match:
                found.setdefault((cell, match.group(1)), []).append(match.group(3).split())
    return found


def q_arrays(text):
    """Every npn13G2 array that is a level shift (diode into a node other than VSS) or an E+ transistor."""
    found = []
    for (cell, array), members in arrays(text).items():
        words = members[0]
        if "npn13G2" not in words or len(words) < 4:
            continue
        collector, base, emitter = words[:3]
        if (collector == base and emitter != "VSS") or collector == "VDD":
            found.append((cell, array))
    missing = [f"{cell}/X{array}" for cell, array in EXPECTED if (cell, array) not in found]
    if missing:
        raise StudyError(f"the netlist lacks the Q-setting arrays {', '.join(missing)}")
    return found


def resize(text, cell, array, count, nx=None):
    """Rewrites the instance array X<array>[n-1:0] of a subcircuit with count instances, and Nx if given."""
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
    if nx is not None:
        rest, changed = re.subn(r"\bNx=\d+", f"Nx={nx}", rest)
        if changed != 1:
            raise StudyError(f"{cell}/X{array}: no single Nx parameter to change")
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
    for cell, array in q_arrays(text):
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


def earlier_state(text):
    for cell, array, count, nx in EARLIER_STATE:
        text = resize(text, cell, array, count, nx)
    return text


def instances(text, cell="log_lowpass"):
    """Subcircuit instances of a cell (not the device arrays) with the cell each one points at."""
    lines = text.split("\n")
    first, last = block(lines, cell)
    found = []
    for line in lines[first + 1:last]:
        words = line.split()
        if words and words[0][0] in "xX" and not ARRAY_LINE.match(line.strip()):
            found.append((words[0], words[-1]))
    return found


def isolate(text, cell="log_lowpass"):
    """Gives every subcircuit instance of the section a copy of its cell, named cell_instance."""
    for instance, target in instances(text, cell):
        text = copy_cell(text, target, f"{target}_{instance}")
        text = retarget(text, cell, instance, f"{target}_{instance}")
    return text


def mismatch_only(text, members, cell="log_lowpass"):
    """Adds mm_ok=0 to every device array of the section outside members, (instance, array pattern) pairs."""
    text = isolate(text, cell)
    lines = text.split("\n")
    found = blocks(lines)
    owners = {cell: ""}
    owners.update((target, instance) for instance, target in instances(text, cell))
    used = set()
    for name, instance in owners.items():
        first, last = found[name]
        for index in range(first + 1, last):
            match = ARRAY_LINE.match(lines[index].strip())
            if not match:
                continue
            words = lines[index].split()
            if not any(model in words for model in DEVICES):
                model = next(word for word in reversed(words) if "=" not in word)
                raise StudyError(f"{name}/X{match.group(1)}: no mismatch switch known for {model}")
            if any(word.startswith("mm_ok=") for word in words):
                raise StudyError(f"{name}/X{match.group(1)} already sets mm_ok")
            hits = {member for member in members
                    if member[0] == instance and fnmatch.fnmatchcase(match.group(1), member[1])}
            if hits:
                used |= hits
            else:
                lines[index] = lines[index].rstrip() + " mm_ok=0"
    unused = [f"{instance or cell}/X{pattern}" for instance, pattern in members if (instance, pattern) not in used]
    if unused:
        raise StudyError(f"the section has no device array {', '.join(unused)}")
    return "\n".join(lines)


def group(name):
    for label, members in GROUPS:
        if label == name:
            return members
    raise StudyError(f"no junction group {name!r} (groups: {', '.join(label for label, _ in GROUPS)})")


def halve(text, cell, patterns):
    """Every device array of a cell whose name matches one of patterns at half its count."""
    names = [array for (owner, array) in arrays(text) if owner == cell
             and any(fnmatch.fnmatchcase(array, pattern) for pattern in patterns)]
    if not names:
        raise StudyError(f"{cell} has no array {' or '.join(patterns)}")
    for array in names:
        count = len(arrays(text)[cell, array])
        if count % 2:
            raise StudyError(f"{cell}/X{array}: {count} units cannot be halved")
        text = resize(text, cell, array, count // 2)
    return text


def capacitor(text, array, count, side_um, cell="log_lowpass"):
    """A cap_cmim array at count units of side_um square."""
    text = resize(text, cell, array, count)
    lines = text.split("\n")
    pattern = re.compile(rf"X{re.escape(array)}\[\d+\]\s")
    for index, line in enumerate(lines):
        if pattern.match(line.strip()):
            line, changed = re.subn(r"\bw=\S+ l=\S+", f"w={side_um:.4g}e-6 l={side_um:.4g}e-6", line)
            if not changed:
                raise StudyError(f"{cell}/X{array}: no w and l to change")
            lines[index] = line
    return "\n".join(lines)


def unit_count(text, cell, array):
    try:
        return len(arrays(text)[cell, array])
    except KeyError:
        raise StudyError(f"{cell} has no instance array X{array}") from None


def candidate(text, name):
    """Count candidates (b) to (d): Nx=1 Q-setting arrays at 12, QEF and its X2 level shift at 16, MOS at half."""
    if name not in ("b", "c", "d"):
        raise StudyError(f"no candidate {name!r} (b, c or d)")
    text = uniform(text, 12)
    if name in ("c", "d"):
        text = damping(text, 16)
    if name == "d":
        text = halve(text, "log_lowpass_bias", ("MP*",))
        text = halve(text, "log_lowpass_bias", ("MN*", "MK*"))
    return text


def lever(text, name):
    """THD levers: pairs at Nx=1 (with the capacitors as drawn or set again), C2 doubled at the same C1 C2
    product, QO at Nx=8."""
    if name not in LEVERS:
        raise StudyError(f"no lever {name!r} ({', '.join(LEVERS)})")
    if name.startswith("pairs_nx1"):
        for array in ("QPA", "QPB"):
            text = resize(text, "integrator", array, unit_count(text, "integrator", array), nx=1)
    if name == "pairs_nx1_retuned":
        for array, count in RETUNED.items():
            text = resize(text, "log_lowpass", array, count)
    if name == "qo_nx8":
        text = resize(text, "antilog", "QO", unit_count(text, "antilog", "QO"), nx=8)
    if name == "c2x2":
        text = doubled_c2(text)
    return text


def doubled_c2(text):
    """C2 at twice its units and C1 at half its area on about half the units, so C1 C2 stays."""
    c1, c2 = unit_count(text, "log_lowpass", "C1P"), unit_count(text, "log_lowpass", "C2P")
    side = unit_side(text, "C1P")
    count = (c1 + 1) // 2
    for array in ("C2P", "C2N"):
        text = resize(text, "log_lowpass", array, 2 * c2)
    for array in ("C1P", "C1N"):
        text = capacitor(text, array, count, side * math.sqrt(c1 / 2 / count))
    return text


def unit_side(text, array, cell="log_lowpass"):
    words = arrays(text).get((cell, array), [[]])[0]
    sides = {word.split("=", 1)[0]: word.split("=", 1)[1] for word in words if word.startswith(("w=", "l="))}
    try:
        width, length = float(sides["w"]), float(sides["l"])
    except (KeyError, ValueError):
        raise StudyError(f"{cell}/X{array}: no cap_cmim unit with w and l") from None
    if width != length:
        raise StudyError(f"{cell}/X{array}: the unit is not square")
    return width * 1e6


def sizes(text):
    """Count and Nx of every npn13G2 array, and the cap_cmim units on every capacitor node of the section."""
    npn = {}
    units = {}
    for (cell, array), members in arrays(text).items():
        words = members[0]
        if "npn13G2" in words:
            nx = next((word.split("=", 1)[1] for word in words if word.startswith("Nx=")), "1")
            npn[array] = (len(members), nx)
        elif "cap_cmim" in words and cell == "log_lowpass":
            units[words[0]] = units.get(words[0], 0) + len(members)
    return npn, units


# Decks and runs

def testbench(text, path=BENCH):
    """A bench deck without its copy of the section: title, bench lines and the tail after the last .ends."""
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if not starts or not ends or not lines[0].strip():
        raise StudyError(f"{path} is not a deck with a title line and subcircuits")
    bench = [line for line in lines[1:starts[0]] if line.strip()]
    tail = [line for line in lines[ends[-1] + 1:] if line.strip()]
    if not any("log_lowpass" in line for line in bench) or tail[-1:] != [".end"]:
        raise StudyError(f"{path} has no log_lowpass instance or no .end")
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


def simulate(folder, name, text, kind="ac"):
    path = folder / f"{name}.spice"
    path.write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT[kind])
    except FileNotFoundError:
        raise StudyError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"{path}: no result within {TIMEOUT[kind]} s") from None
    output = folder / f"{name}.out"
    output.write_text(result.stdout + result.stderr)
    if result.returncode:
        raise StudyError(f"{path}: ngspice exited with {result.returncode}")
    text = output.read_text()
    figures = parse(text, output, kind)
    if kind == "thd":
        figures.update(harmonics(text, output))
    return figures


# Output and statistics

def parse(text, source, kind="ac"):
    figures = {}
    for name in FIGURES[kind]:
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


FOURIER_ROW = re.compile(r"^\s*(\d+)\s+\S+\s+\S+\s+\S+\s+(\S+)\s+\S+\s*$")


def harmonics(text, source):
    """Second and third harmonic from the thd bench's Fourier table, in dB against the fundamental."""
    head = text.find("Fourier analysis for d:")
    if head < 0:
        raise StudyError(f"{source}: no Fourier table")
    found = {}
    for line in text[head:].splitlines()[1:]:
        match = FOURIER_ROW.match(line)
        if match:
            found.setdefault(int(match.group(1)), match.group(2))
    figures = {}
    for order in (2, 3):
        if order not in found:
            raise StudyError(f"{source}: the Fourier table has no harmonic {order}")
        try:
            value = float(found[order])
        except ValueError:
            raise StudyError(f"{source}: harmonic {order} = {found[order]} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise StudyError(f"{source}: harmonic {order} = {found[order]} has no level in dB")
        figures[f"h{order}_dbc"] = 20 * math.log10(value)
    return figures


def read_output(path, kind="ac"):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None
    return parse(text, path, kind)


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


def thd_summary(values, limit):
    """Worst (highest) THD and the count of samples above the limit; a sample at the limit passes."""
    values = list(values)
    if not values:
        raise StudyError("no samples")
    return {"worst": max(values), "above": sum(1 for value in values if value > limit), "count": len(values)}


def thd_line(samples, limit):
    thd = thd_summary((sample["thd_dbc"] for sample in samples), limit)
    return f"thd_dbc worst={thd['worst']:.2f} above={thd['above']} of {thd['count']} (limit {limit:g})"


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


def drawn_count(text):
    counts = {len(arrays(text)[key]) for key in q_arrays(text)}
    if len(counts) != 1:
        raise StudyError(f"the Q-setting arrays differ in instance count ({sorted(counts)})")
    return counts.pop()


def variants(text):
    drawn = drawn_count(text)
    rows = [(f"k{count}", f"{count}", "every", uniform(text, count))
            for count in sorted({4, 8, drawn, 24})]
    rows.append((f"damping{2 * drawn}", f"{2 * drawn} (damping, X2 shift), {drawn} (rest)", "every",
                 damping(text, 2 * drawn)))
    rows.append((f"k{drawn}_hbt", f"{drawn}", "hbt", uniform(text, drawn)))
    rows.append((f"k{drawn}_mos", f"{drawn}", "mos", uniform(text, drawn)))
    return rows


def thd_variants(text):
    return [("drawn", "drawn sizes", text), ("earlier", "earlier state level", earlier_state(text))]


def thd_limit():
    try:
        return float(limits.row("thd_mismatch")["max"])
    except (ValueError, KeyError) as error:
        raise StudyError(f"thd_mismatch row: {error}") from None


def run_all(work, jobs):
    """Runs (key, folder, name, deck, kind) items, longest first, and returns their figures by key."""
    results = {}
    order = sorted(work, key=lambda item: item[4] != "thd")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, folder, name, text, kind): key
                   for key, folder, name, text, kind in order}
        try:
            for future in concurrent.futures.as_completed(futures):
                results[futures[future]] = future.result()
        except StudyError:
            for future in futures:
                future.cancel()
            raise
    return results


def load_benches():
    for path in (NETLIST, BENCH, THD_BENCH, OP_BENCH):
        if not path.is_file():
            raise StudyError(f"{path} is missing, run make first")
    return {kind: testbench(path.read_text(), path)
            for kind, path in (("ac", BENCH), ("thd", THD_BENCH), ("op", OP_BENCH))}


def sample_work(key, folder, netlist, seeds, kinds, benches):
    """ac and op runs of one netlist in its folder, and every THD run in a folder of its own."""
    prepare(folder, netlist)
    work = []
    for seed in seeds:
        for kind in kinds:
            # The thd bench writes its waveform under a fixed name
            place = folder / f"thd_s{seed}" if kind == "thd" else folder
            if kind == "thd":
                prepare(place, netlist)
            work.append(((key, kind, seed), place, f"{kind}_s{seed}", deck(seed, EVERY_FAMILY, benches[kind]), kind))
    return work


def merged(results, key, kinds, seed):
    figures = {}
    for kind in kinds:
        figures.update(results[key, kind, seed])
    if "op" in kinds:
        figures["offset_pct"] = offset(figures, f"{key}, seed {seed}")
    return figures


def offset(figures, source):
    """Signed output offset as a share of I_B, from the op bench's output currents."""
    if figures["i_b_ua"] <= 0:
        raise StudyError(f"{source}: i_b_ua = {figures['i_b_ua']} is not a positive current")
    return 100 * (figures["iout_p_ua"] - figures["iout_n_ua"]) / figures["i_b_ua"]


def warnings(folder):
    return sum(1 for path in folder.glob("**/*.out") if NAN_WARNING in path.read_text())


def fresh(folder):
    if folder.exists():
        shutil.rmtree(folder)
    return folder


def run_base(jobs, benches, text):
    low, high = q_limits()
    limit = thd_limit()
    rows = variants(text)
    thd_rows = thd_variants(text)
    runs = fresh(RUNS / "base")

    work = []
    for name, counts, mode, netlist in rows:
        folder = runs / name
        prepare(folder, netlist)
        families = EVERY_FAMILY if mode == "every" else (mode,)
        for seed in (0, *SEEDS):
            work.append(((name, seed), folder, f"s{seed}", deck(seed, families, benches["ac"]), "ac"))

    # The thd bench writes its waveform under a fixed name, so every THD run gets a folder of its own
    for name, _, netlist in thd_rows:
        folder = runs / f"thd_{name}" / "op"
        prepare(folder, netlist)
        work.append(((f"thd_{name}", 0), folder, "s0", deck(0, EVERY_FAMILY, benches["op"]), "op"))
        for seed in SEEDS:
            folder = runs / f"thd_{name}" / f"s{seed}"
            prepare(folder, netlist)
            work.append(((f"thd_{name}", seed), folder, f"s{seed}", deck(seed, EVERY_FAMILY, benches["thd"]), "thd"))

    results = run_all(work, jobs)
    table = [dict(name=name, counts=counts, mode=mode, nominal=results[name, 0],
                  samples=[results[name, seed] for seed in SEEDS])
             for name, counts, mode, _ in rows]
    thd_table = [dict(name=name, label=label, state_ua=results[f"thd_{name}", 0]["iout_p_ua"],
                      samples=[results[f"thd_{name}", seed]["thd_dbc"] for seed in SEEDS])
                 for name, label, _ in thd_rows]
    npn, units = sizes(text)
    return dict(low=low, high=high, thd_limit=limit, q=table, thd=thd_table, runs=len(work),
                warned=warnings(runs), signoff=signoff_q(), drawn=drawn_count(text), npn=npn, units=units,
                earlier=[list(entry) for entry in EARLIER_STATE])


def run_groups(jobs, benches, text):
    runs = fresh(RUNS / "groups")
    rows = [("all groups", text)] + [(label, mismatch_only(text, members)) for label, members in GROUPS]
    work = []
    for index, (label, netlist) in enumerate(rows):
        work += sample_work(label, runs / f"g{index:02d}", netlist, SEEDS, ("ac", "thd", "op"), benches)
    results = run_all(work, jobs)
    table = [dict(label=label, samples=[merged(results, label, ("ac", "thd", "op"), seed) for seed in SEEDS])
             for label, _ in rows]
    return dict(groups=table, runs=len(work), warned=warnings(runs))


COUNTS = {
    "b": "every Nx=1 Q-setting array at 12",
    "c": "as (b), QEF and the X2 level shift at 16",
    "d": "as (c), MOS sources and sinks at half their units",
}


def run_counts(jobs, benches, text):
    runs = fresh(RUNS / "counts")
    work = []
    netlists = {name: candidate(text, name) for name in COUNTS}
    for name, netlist in netlists.items():
        work += sample_work(name, runs / name, netlist, (0,), ("ac",), benches)
        work += sample_work(name, runs / name, netlist, SEEDS, ("ac", "thd"), benches)
    results = run_all(work, jobs)
    table = [dict(name=name, label=label, nominal=results[name, "ac", 0], units=instance_counts(netlists[name]),
                  samples=[merged(results, name, ("ac", "thd"), seed) for seed in SEEDS])
             for name, label in COUNTS.items()]
    return dict(counts=table, drawn_units=instance_counts(text), runs=len(work), warned=warnings(runs))


def instance_counts(text):
    """Instances per array of the Q-setting groups and the MOS units per source and sink."""
    found = arrays(text)
    pick = {f"{cell}/{array}": len(members) for (cell, array), members in found.items()
            if array in ("QL", "QLR", "QEAP", "QEFP") or array in ("MPBX1P", "MKX1P")}
    return dict(sorted(pick.items()))


HEADROOM_LEVERS = ("drawn", "pairs_nx1")
HEADROOM_SCALE = 1.5


def run_levers(jobs, benches, text):
    runs = fresh(RUNS / "levers")
    work = []
    netlists = {name: text if name == "drawn" else lever(text, name) for name in LEVERS}
    for name, netlist in netlists.items():
        work += sample_work(name, runs / name, netlist, (0,), ("ac", "thd", "op"), benches)
        work += sample_work(name, runs / name, netlist, LEVERS[name][1], ("ac", "thd"), benches)
    results = run_all(work, jobs)

    table = []
    for name, (label, seeds) in LEVERS.items():
        npn, units = sizes(netlists[name])
        table.append(dict(name=name, label=label, seeds=[seeds.start, seeds.stop - 1],
                          nominal=merged(results, name, ("ac", "thd", "op"), 0),
                          samples=[merged(results, name, ("ac", "thd"), seed) for seed in seeds],
                          npn=npn, units=units, c1_side=unit_side(netlists[name], "C1P")))

    # Source headroom at slow_cold, top of the tuning range, at rest and at both signal peaks
    spare = {}
    for name in HEADROOM_LEVERS:
        cases = []
        for sign in (0, 1, -1):
            case = headroom.case_name("slow_cold", HEADROOM_SCALE, sign)
            try:
                output = section_bench.run(headroom.deck("slow_cold", HEADROOM_SCALE, sign, runs / name / "netlist.spice"),
                                           runs / name / "headroom" / case, case)
                cases.append(headroom.evaluate(case, section_bench.block(output, headroom.TAG)))
            except section_bench.StudyError as error:
                raise StudyError(f"headroom of {name}: {error}") from None
        rows = [(row["headroom"], row["net"], result["case"], row["drain"], row["share"])
                for result in cases for row in result["sources"] if row["net"].startswith("BX")]
        least = min(rows)
        share = min(row[4] for row in rows)
        spare[name] = dict(headroom_mv=least[0], net=least[1], case=least[2], drain_v=least[3], least_share=share)
    return dict(levers=table, headroom=spare, runs=len(work) + 3 * len(HEADROOM_LEVERS), warned=warnings(runs))


PARTS = {"base": run_base, "groups": run_groups, "counts": run_counts, "levers": run_levers}


def study(jobs, parts):
    benches = load_benches()
    text = NETLIST.read_text()
    stored = {}
    if RESULTS.is_file() and set(parts) != set(PARTS):
        try:
            stored = json.loads(RESULTS.read_text())
        except ValueError as error:
            raise StudyError(f"{RESULTS}: {error}") from None
    RUNS.mkdir(parents=True, exist_ok=True)
    source = commit()
    for part in PARTS:
        if part not in parts:
            continue
        begun = time.monotonic()
        stored[part] = PARTS[part](jobs, benches, text)
        stored[part]["minutes"] = (time.monotonic() - begun) / 60
        stored[part]["commit"] = source
        print(f"mismatch: {part}, {stored[part]['runs']} runs in {stored[part]['minutes']:.1f} min", flush=True)
        RESULTS.write_text(json.dumps(stored, indent=1) + "\n")
    return stored


def commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        return "unknown"
    return result.stdout.strip() or "unknown"


FAMILY = {"every": "all", "hbt": "HBT only", "mos": "MOS only"}


def arrays_text(npn, names):
    return ", ".join(f"{name} {npn[name][0]} x Nx={npn[name][1]}" for name in names if name in npn)


def document(results, command):
    stored = results["base"]
    low, high, limit = stored["low"], stored["high"], stored["thd_limit"]
    table, drawn_k, npn, units = stored["q"], stored["drawn"], stored["npn"], stored["units"]

    def q_of(samples):
        return summarize([sample["q"] for sample in samples], low, high)

    every = [row for row in table if row["mode"] == "every" and row["name"].startswith("k")]
    drawn = next(row for row in table if row["name"] == f"k{drawn_k}")
    widened = next(row for row in table if row["name"].startswith("damping"))
    hbt = next(row for row in table if row["mode"] == "hbt")
    mos = next(row for row in table if row["mode"] == "mos")
    q_drawn = q_of(drawn["samples"])
    values = [sample["q"] for sample in drawn["samples"]]
    lowest = list(SEEDS)[values.index(min(values))]
    highest = list(SEEDS)[values.index(max(values))]
    c1, c2 = units.get("X1P", 0), units.get("X2P", 0)

    lines = [
        "# Q and THD under mismatch",
        "",
        "Q of the section is set by the E+ gains. Each gain is the PMOS source current times the area of "
        "its E+ transistor over the area of the level shift Q_L that drives it, and Q^2 = g1b g2a / g2b^2. "
        "In ln Q the damping E+ transistors of integrator 2 (g2b) enter with weight 1, and the feedback E+ "
        "transistors of integrator 1, the input E+ transistors of integrator 2 and the X1 and X2 level "
        "shifts with weight 1/2. The kit's mismatch model gives every npn13G2 instance its own area factor "
        "agauss(1, 0.1) whatever its Nx, so a junction of k instances has a 10%/sqrt(k) area spread.",
        "",
        f"The drawn section has k = {drawn_k} Nx = 1 instances in every Q-setting junction (the level shifts, "
        "the replica and the E+ transistors). The other arrays are, per side, "
        f"{arrays_text(npn, ['QD', 'QO', 'QPA', 'QPB'])}, with C1 = {c1} and C2 = {c2} units of cap_cmim. "
        "Each variant below is a copy of `build/netlist/log_lowpass.spice` with instance arrays rewritten. "
        "The Q-setting arrays are found in the netlist as every npn13G2 array that is a diode into a node "
        "other than VSS or has its collector on VDD. The schematics are not changed.",
        "",
        f"This file is written by `{command}`. Its raw figures are kept in "
        f"`{RESULTS.relative_to(ROOT)}`, and `python3 study/mismatch.py write` rewrites the file from them.",
        "",
        "## Testbenches",
        "",
        "The Q table uses the project's ac bench and the THD table its thd bench (`build/bench/ac.spice`, "
        "`build/bench/thd.spice`), each with its copy of the section replaced by the variant, at tt "
        "(VDD = 1.5 V, 27 C, I_TUNE = 10 uA PTAT). "
        f"Sample N is `.option seed=N` for N = 1 to {max(SEEDS)} with the `_mismatch` libraries of every "
        "device family, as the sign-off tool runs them, and the HBT-only and MOS-only rows use the "
        "mismatch library of that family alone. Nominal is the same netlist without mismatch. "
        f"The run made {sum(results[part]['runs'] for part in PARTS)} ngspice runs, three at a time with "
        f"one thread each. Of these, {sum(results[part]['warned'] for part in PARTS)} printed the HBT model's "
        "warning that its temperature limiting function received NaN during gmin stepping, and went on to "
        "print every figure.",
        "",
        "| part | tables | ngspice runs | minutes | commit |",
        "|---|---|---|---|---|",
        *(f"| {part} | {PART_TABLES[part]} | {results[part]['runs']} | {results[part]['minutes']:.1f} | "
          f"{results[part]['commit']} |" for part in PARTS),
        "",
        "## Q",
        "",
        "| k | mismatch | Q nominal | Q min | Q max | Q mean | Q sigma | outside | fc min (MHz) | fc max (MHz) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in table:
        q = q_of(row["samples"])
        fc = summarize(sample["fc_mhz"] for sample in row["samples"])
        lines.append(f"| {row['counts']} | {FAMILY[row['mode']]} | {row['nominal']['q']:.4f} | {q['min']:.4f} | "
                     f"{q['max']:.4f} | {q['mean']:.4f} | {q['sigma']:.4f} | {q['outside']} of {q['count']} | "
                     f"{fc['min']:.2f} | {fc['max']:.2f} |")
    lines += [
        "",
        f"Outside counts samples below {low} or above {high} (the q_mismatch row). Sigma is the sample "
        f"standard deviation, and with {len(SEEDS)} samples it is itself uncertain by about "
        f"{100 / math.sqrt(2 * (len(SEEDS) - 1)):.0f}%. The capacitors are set on the extracted section, "
        "where the wiring adds capacitance to every node, so this schematic netlist runs near 31 MHz with a "
        "nominal Q near 1.02, and its outside counts are not those of the extracted section.",
        "",
        f"Nominal Q rises with k, from {every[0]['nominal']['q']:.3f} at k = {every[0]['counts']} to "
        f"{every[-1]['nominal']['q']:.3f} at k = {every[-1]['counts']}, because every added instance puts "
        "its junction capacitance on the E+ base nodes and so adds excess phase. The capacitor ratio was "
        f"chosen for k = {drawn_k}, so at other counts the outside column mostly measures that shift. "
        f"At k = {drawn_k} the samples span {q_drawn['min']:.4f} (seed {lowest}) to {q_drawn['max']:.4f} "
        f"(seed {highest}), {abs(q_drawn['min'] - low):.4f} {'above' if q_drawn['min'] >= low else 'below'} the "
        f"lower limit and {abs(high - q_drawn['max']):.4f} {'below' if q_drawn['max'] <= high else 'above'} the "
        f"upper one. HBT mismatch alone gives a sigma of {q_of(hbt['samples'])['sigma']:.4f} and "
        f"MOS mismatch alone {q_of(mos['samples'])['sigma']:.4f}, so the HBT areas set the spread. "
        f"The damping row moves nominal Q to {widened['nominal']['q']:.4f} through the added capacitance "
        "on the BX2 base nodes"
        + (", which costs more than its narrower spread gains."
           if q_of(widened["samples"])["outside"] > q_drawn["outside"] else ".")
        + (f" The last sign-off run of the section gave q_mismatch as \"{stored['signoff']}\"."
           if stored["signoff"] else ""),
        "",
        "## THD",
        "",
        "The output transistors QO share their base-emitter voltage with the connection pair of "
        "integrator 2, so the state current is the current of the X2P side of that pair (the E+ currents "
        "into X2P) times the emitter area of QO over that of the pair side. The earlier state level has "
        + ", ".join(f"{array} {count} x Nx={nx}" for _, array, count, nx in stored["earlier"])
        + " per side, with everything else as drawn. "
        "The state current is the DC current into OUTP from the op bench at tt without mismatch.",
        "",
        f"| variant | state current at tt (uA) | worst THD (dBc) | samples above {limit:g} dBc |",
        "|---|---|---|---|",
    ]
    for row in stored["thd"]:
        thd = thd_summary(row["samples"], limit)
        lines.append(f"| {row['label']} | {row['state_ua']:.1f} | {thd['worst']:.2f} | "
                     f"{thd['above']} of {thd['count']} |")
    levels = [(row, thd_summary(row["samples"], limit)) for row in stored["thd"]]
    lines += [
        "",
        f"A sample counts against the thd_mismatch row when its THD lies above {limit:g} dBc. "
        + " ".join(f"At the {row['label']} ({row['state_ua'] / (1e6 * section_bench.itune('tt')):.1f} I_B) {thd['above']} of {thd['count']} "
                   f"samples lie above it." for row, thd in levels)
        + " Mismatch in the pair and the output transistors lets even-order products through, and a larger "
        "state current keeps them smaller against the signal.",
        "",
        *groups_section(results),
        *counts_section(results),
        *levers_section(results),
        "## Samples",
        "",
        f"| seed | Q at k = {drawn_k} | " + " | ".join(f"THD, {row['label']} (dBc)" for row in stored["thd"]) + " |",
        "|---|---|" + "---|" * len(stored["thd"]),
    ]
    for position, seed in enumerate(SEEDS):
        lines.append(f"| {seed} | {values[position]:.4f} | "
                     + " | ".join(f"{row['samples'][position]:.2f}" for row in stored["thd"]) + " |")
    return "\n".join(lines) + "\n"


PART_TABLES = {"base": "Q, THD", "groups": "junction groups", "counts": "count candidates",
               "levers": "THD levers, headroom"}


def sigma(samples, figure):
    return summarize(sample[figure] for sample in samples)["sigma"]


def ranked(table, figure, count=3):
    """Labels of the groups with the largest spread of a figure, largest first."""
    return [row["label"] for row in sorted(table, key=lambda row: -sigma(row["samples"], figure))[:count]]


def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def groups_section(results):
    table = results["groups"]["groups"]
    every = next(row for row in table if row["label"] == "all groups")
    groups = [row for row in table if row is not every]
    lines = [
        "## Junction groups",
        "",
        "Each row below switches the kit's mismatch on in one junction group and off everywhere else, on the "
        f"drawn netlist at tt with the same seeds 1 to {max(SEEDS)}. The `_mismatch` libraries are loaded as before, and "
        "every npn13G2, sg13_hv MOS and cap_cmim instance outside the group gets the instance parameter "
        "`mm_ok=0`, which sets the standard deviation of its mismatch draws to zero. The integrator, the "
        "level shift and the other cells are shared by several instances in the netlist, so each instance of "
        "the section first gets a copy of its cell of its own. The offset is the signed difference of the two "
        "output currents of the op bench over I_B, so its sigma is not folded by the sign as the op bench's "
        "offset_pct is. A trial with every device switched off and seed 1 gave the nominal figures of the ac "
        "and op benches exactly, so the switch leaves nothing on. A device with `mm_ok=0` skips its random "
        "draws, though, so every later device takes other numbers than in the all-groups run of the same "
        "seed (`study/thd_budget.md`, `study/gd_mismatch.md`). The sigmas below are each group's own spread "
        "over 20 draws, not its share of a given seed's sample.",
        "",
        "| group | Q sigma | fc sigma (MHz) | THD sigma (dB) | THD worst (dBc) | DC gain sigma (dB) | "
        "offset sigma (% of I_B) |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in groups + [every]:
        samples = row["samples"]
        worst = max(sample["thd_dbc"] for sample in samples)
        lines.append(f"| {row['label']} | {sigma(samples, 'q'):.4f} | {sigma(samples, 'fc_mhz'):.3f} | "
                     f"{sigma(samples, 'thd_dbc'):.2f} | {worst:.2f} | {sigma(samples, 'dc_gain_db'):.3f} | "
                     f"{sigma(samples, 'offset_pct'):.2f} |")
    summed = math.sqrt(sum(sigma(row["samples"], "q") ** 2 for row in groups))
    quiet = [row["label"] for row in groups
             if sigma(row["samples"], "q") < 0.2 * sigma(every["samples"], "q")
             and sigma(row["samples"], "thd_dbc") < 0.2 * sigma(every["samples"], "thd_dbc")
             and sigma(row["samples"], "offset_pct") > 0.1 * sigma(every["samples"], "offset_pct")]
    lines += [
        "",
        f"Q is spread mostly by {listed(ranked(groups, 'q'))}, and the groups' Q sigmas added in squares come "
        f"to {summed:.4f} against {sigma(every['samples'], 'q'):.4f} with every group on. THD spreads most "
        f"with {listed(ranked(groups, 'thd_dbc'))}, and DC gain and offset with "
        f"{listed(ranked(groups, 'offset_pct'))}. "
        + (f"{listed(quiet)[0].upper()}{listed(quiet)[1:]} move{'s' if len(quiet) == 1 else ''} the DC gain and offset but leave Q and THD "
           "at less than a fifth of their all-groups spread." if quiet else "").rstrip(),
        "",
    ]
    return lines


def counts_section(results):
    base, counts = results["base"], results["counts"]
    low, high, limit = base["low"], base["high"], base["thd_limit"]
    drawn_q = next(row for row in base["q"] if row["name"] == f"k{base['drawn']}")
    every = next(row for row in results["groups"]["groups"] if row["label"] == "all groups")
    rows = [dict(label="(a) drawn", nominal=drawn_q["nominal"], units=counts["drawn_units"],
                 samples=every["samples"])]
    rows += [dict(row, label=f"({row['name']}) {row['label']}") for row in counts["counts"]]

    def units_text(units):
        shift = units.get("eplus_shift/QL")
        feedback = units.get("integrator/QEFP")
        return (f"{shift}/{units.get('eplus_shift_x2/QL', shift)}/{units.get('integrator/QEAP')}/{feedback}"
                f" | {units.get('log_lowpass_bias/MPBX1P')}/{units.get('log_lowpass_bias/MKX1P')}")

    lines = [
        "## Count candidates",
        "",
        f"Every group's mismatch is on together here, seeds 1 to {max(SEEDS)}, Q and THD from the same samples. The "
        "drawn row is the all-groups row of the table above. In (c) the X2 level shift is kept at 16 with the "
        "QEF arrays, because it drives them and the ratio of the two sets their gain. In (d) every PMOS "
        "source and the reference drawn as four units of W = 40 um, L = 2 um get two, and every NMOS sink "
        "and the replica's NMOS four units of W = 30 um, L = 4 um get two.",
        "",
        "| variant | instances QL/QL X2/QEA/QEF | MOS units source/sink | Q nominal | Q min | Q max | Q sigma | "
        f"Q outside | fc min (MHz) | fc max (MHz) | THD worst (dBc) | THD above {limit:g} dBc |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        q = summarize([sample["q"] for sample in row["samples"]], low, high)
        fc = summarize(sample["fc_mhz"] for sample in row["samples"])
        thd = thd_summary((sample["thd_dbc"] for sample in row["samples"]), limit)
        lines.append(f"| {row['label']} | {units_text(row['units'])} | {row['nominal']['q']:.4f} | {q['min']:.4f} | "
                     f"{q['max']:.4f} | {q['sigma']:.4f} | {q['outside']} of {q['count']} | {fc['min']:.2f} | "
                     f"{fc['max']:.2f} | {thd['worst']:.2f} | {thd['above']} of {thd['count']} |")
    sigmas = [summarize(sample["q"] for sample in row["samples"])["sigma"] for row in rows]
    lines += [
        "",
        f"Q outside counts samples below {low} or above {high}. The Q sigma goes from {sigmas[0]:.4f} drawn to "
        f"{sigmas[1]:.4f} at 12 instances, {sigmas[2]:.4f} with QEF at 16 and {sigmas[3]:.4f} with the MOS "
        "arrays halved as well.",
        "",
    ]
    return lines


def levers_section(results):
    levers = results["levers"]
    table = levers["levers"]
    drawn = next(row for row in table if row["name"] == "drawn")
    lines = [
        "## THD levers",
        "",
        f"THD under mismatch limits the section, and the re-sized section must reach a worst of {THD_TARGET:g} "
        "dBc or better over 60 samples. These runs take fresh seeds, so no lever is chosen on the samples of "
        "the tables above. The pairs at Nx=1 keep their 16 instances, so the QO over pair area ratio goes from "
        "2 to 4 and the state current doubles. With the capacitors as drawn that also takes junction "
        "capacitance off the X nodes, so a second row sets C1 and C2 again from nominal ac runs. Doubling C2 "
        "and halving the C1 area keeps the product C1 C2 of the MIM capacitors, but not their ratio. QO at "
        "Nx=8 doubles the state current too, and the output current with it.",
        "",
        f"| lever | seeds | C1/C2 units | fc (MHz) | Q | state current (uA) | THD nominal (dBc) | THD worst (dBc) | "
        f"THD mean (dBc) | THD sigma (dB) | above {THD_TARGET:g} dBc |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in table:
        thd = summarize(sample["thd_dbc"] for sample in row["samples"])
        above = thd_summary((sample["thd_dbc"] for sample in row["samples"]), THD_TARGET)["above"]
        nominal = row["nominal"]
        side = "" if abs(row["c1_side"] - 8.0) < 1e-6 else f" ({row['c1_side']:.2f} um)"
        lines.append(f"| {row['label']} | {row['seeds'][0]} to {row['seeds'][1]} | {row['units'].get('X1P')}{side}/"
                     f"{row['units'].get('X2P')} | {nominal['fc_mhz']:.2f} | {nominal['q']:.4f} | "
                     f"{nominal['iout_p_ua']:.1f} | {nominal['thd_dbc']:.2f} | {thd['max']:.2f} | {thd['mean']:.2f} | "
                     f"{thd['sigma']:.2f} | {above} of {thd['count']} |")
    lines += [
        "",
        "fc, Q, the state current and the nominal THD are from the netlist without mismatch. The second and "
        "third harmonic below are read from the Fourier table that the thd bench prints with its THD, for "
        "the nominal netlist and the two worst samples of each 60-sample row.",
        "",
        "| lever | sample | THD (dBc) | second harmonic (dBc) | third harmonic (dBc) |",
        "|---|---|---|---|---|",
    ]
    for row in table:
        if row["seeds"] != [LEVER_SEEDS.start, LEVER_SEEDS.stop - 1]:
            continue
        seeds = range(row["seeds"][0], row["seeds"][1] + 1)
        order = sorted(zip(seeds, row["samples"]), key=lambda pair: -pair[1]["thd_dbc"])
        for seed, sample in [("nominal", row["nominal"])] + order[:2]:
            lines.append(f"| {row['label']} | {seed} | {sample['thd_dbc']:.2f} | {sample['h2_dbc']:.2f} | "
                         f"{sample['h3_dbc']:.2f} |")
    lines += [
        "",
        f"The source headroom is VDD less the drain voltage of the PMOS sources on the E+ base nodes (BX1P to "
        f"BX2N), from `study/headroom.py`'s op bench at slow_cold (ss MOS, wcs HBT, resistors and MIM, 0 C, "
        f"VDD = 1.5 V) with I_TUNE at {HEADROOM_SCALE:g} times nominal, at rest and at both signal peaks. The "
        "share is the least current of those sources as a share of I_TUNE.",
        "",
        "| netlist | least headroom (mV) | node | case | drain (V) | least share of I_TUNE |",
        "|---|---|---|---|---|---|",
    ]
    for name, spare in levers["headroom"].items():
        lines.append(f"| {LEVERS[name][0]} | {spare['headroom_mv']:.1f} | {spare['net']} | {spare['case']} | "
                     f"{spare['drain_v']:.3f} | {spare['least_share']:.1f}% |")

    full = [row for row in table if row["seeds"] == [LEVER_SEEDS.start, LEVER_SEEDS.stop - 1]]
    best = min(full, key=lambda row: max(sample["thd_dbc"] for sample in row["samples"]))
    best_worst = max(sample["thd_dbc"] for sample in best["samples"])
    worst_sample = max(drawn["samples"], key=lambda sample: sample["thd_dbc"])
    spare = levers["headroom"]
    lines += [
        "",
        f"Of the 60-sample rows, {best['label']} has the best worst THD, {best_worst:.2f} dBc, "
        f"{THD_TARGET - best_worst:.2f} dB inside the target. In the drawn section's worst sample the second "
        f"harmonic is {worst_sample['h2_dbc']:.2f} dBc and the third {worst_sample['h3_dbc']:.2f} dBc, while "
        f"without mismatch the second is {drawn['nominal']['h2_dbc']:.0f} dBc, "
        + ("so the even products that mismatch lets through set the worst samples."
           if worst_sample["h2_dbc"] > worst_sample["h3_dbc"] else
           "so even with mismatch the odd products of the nominal circuit lead in the worst sample.")
        + (f" The pairs at Nx=1 take {spare['drawn']['headroom_mv'] - spare['pairs_nx1']['headroom_mv']:.1f} mV "
           "of the source headroom at slow_cold." if "drawn" in spare and "pairs_nx1" in spare else ""),
        "",
    ]
    return lines


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command")
    run = commands.add_parser("run", help="run every variant and write study/mismatch.md")
    run.add_argument("--jobs", type=int, default=3)
    run.add_argument("--parts", nargs="+", choices=list(PARTS), default=list(PARTS),
                     help="run only these parts and keep the stored results of the others")
    commands.add_parser("write", help="write study/mismatch.md again from the stored results of the last run")
    summary = commands.add_parser("summary", help="statistics of stored ngspice outputs")
    summary.add_argument("--bench", choices=("ac", "thd"), default="ac")
    summary.add_argument("outputs", nargs="+")
    variant = commands.add_parser("variant", help="print a netlist with count instances per Q-setting junction")
    variant.add_argument("netlist")
    variant.add_argument("count", type=int, nargs="?")
    variant.add_argument("--damping", action="store_true",
                         help="count only for the damping E+ transistors and the X2 level shift")
    variant.add_argument("--earlier", action="store_true", help="the earlier state level instead of a count")
    variant.add_argument("--only", metavar="GROUP", help="mismatch on in one junction group, off elsewhere")
    variant.add_argument("--candidate", choices=list(COUNTS), help="a count candidate instead of a count")
    variant.add_argument("--lever", choices=list(LEVERS), help="a THD lever instead of a count")
    harmonic = commands.add_parser("harmonics", help="second and third harmonic of stored thd bench outputs")
    harmonic.add_argument("outputs", nargs="+")
    op = commands.add_parser("offset", help="signed offset of stored op bench outputs and its sigma")
    op.add_argument("outputs", nargs="+")
    arguments = parser.parse_args()

    try:
        if arguments.command == "summary":
            samples = [read_output(path, arguments.bench) for path in arguments.outputs]
            if arguments.bench == "thd":
                print(thd_line(samples, thd_limit()))
            else:
                low, high = q_limits()
                print("\n".join(summary_lines(samples, low, high)))
        elif arguments.command == "variant":
            try:
                text = Path(arguments.netlist).read_text()
            except OSError as error:
                raise StudyError(f"{arguments.netlist}: {error.strerror}") from None
            if arguments.only:
                print(mismatch_only(text, group(arguments.only)), end="")
            elif arguments.candidate:
                print(candidate(text, arguments.candidate), end="")
            elif arguments.lever:
                print(lever(text, arguments.lever), end="")
            elif arguments.earlier:
                print(earlier_state(text), end="")
            elif arguments.count is None:
                raise StudyError("give a count, or --earlier")
            else:
                print(damping(text, arguments.count) if arguments.damping else uniform(text, arguments.count), end="")
        elif arguments.command == "harmonics":
            for path in arguments.outputs:
                try:
                    text = Path(path).read_text()
                except OSError as error:
                    raise StudyError(f"{path}: {error.strerror}") from None
                figures = harmonics(text, path)
                print(f"h2_dbc={figures['h2_dbc']:.2f} h3_dbc={figures['h3_dbc']:.2f} {Path(path).name}")
        elif arguments.command == "offset":
            values = [offset(read_output(path, "op"), path) for path in arguments.outputs]
            summary = summarize(values)
            print(f"offset_pct min={summary['min']:.3f} max={summary['max']:.3f} sigma={summary['sigma']:.3f} "
                  f"of {summary['count']}")
        elif arguments.command == "run":
            stored = study(arguments.jobs, arguments.parts)
            missing = [part for part in PARTS if part not in stored]
            if missing:
                print(f"mismatch: table not written, no results yet for {', '.join(missing)}")
            else:
                TABLE.write_text(document(stored, "python3 study/mismatch.py run"))
                runs = sum(stored[part]["runs"] for part in PARTS)
                print(f"mismatch: {runs} runs, table in {TABLE.relative_to(ROOT)}")
        elif arguments.command == "write":
            try:
                stored = json.loads(RESULTS.read_text())
            except (OSError, ValueError) as error:
                raise StudyError(f"{RESULTS}: {error}") from None
            missing = [part for part in PARTS if part not in stored]
            if missing:
                raise StudyError(f"{RESULTS} holds no results for {', '.join(missing)}")
            TABLE.write_text(document(stored, "python3 study/mismatch.py run"))
            print(f"mismatch: table in {TABLE.relative_to(ROOT)}")
        else:
            parser.error("give run, write, summary, harmonics, offset or variant")
    except StudyError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
