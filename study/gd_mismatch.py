#!/usr/bin/env python3
"""Group delay of the cascade under mismatch, by device group and against array sizes."""
import argparse
import concurrent.futures
import fnmatch
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import cascade_groups
import mismatch

ROOT = Path(__file__).resolve().parent.parent
MODELS = mismatch.KIT / "models"

# Kit subcircuits with mismatch, and the library that holds each one
QUIET = (
    ("npn13G2", "sg13g2_hbt_mod_mismatch.lib"),
    ("sg13_hv_pmos", "sg13g2_moshv_mod_mismatch.lib"),
    ("sg13_hv_nmos", "sg13g2_moshv_mod_mismatch.lib"),
    ("cap_cmim", "capacitors_mod_mismatch.lib"),
)
FIT = ROOT / "bench" / "cascade7_fit.py"
TOP = "cascade7"
FIGURES = ("fc_mhz", "gd_error_pct", "dc_gain_db", "gd_dc_ns")
SECTIONS = ("pole", "low", "middle", "high")
BIQUADS = (("low", "xlow", "CL"), ("middle", "xmiddle", "CM"), ("high", "xhigh", "CH"))
SECTION_PATHS = ("xpole", "xlow", "xmiddle", "xhigh")
BIAS_PARTS = ("bias MPT", "bias MPBR", "bias QLR", "bias MNR")


class StudyError(Exception):
    pass


# Device groups: label, then (instance path, array pattern) pairs, where the path "" is the top level

def section_groups():
    found = [
        ("input", (("xinp", "QD"), ("xinn", "QD"), ("xsin*", "QL"), ("xbias", "MPBIN*"))),
        ("bias tree", (("xbias", "MPT"), ("xbias", "MPBR"), ("xbias", "QLR"), ("xbias", "MNR"))),
        ("output", (("xoutp", "QO"), ("xoutn", "QO"))),
        ("bias MPT", (("xbias", "MPT"),)),
        ("bias MPBR", (("xbias", "MPBR"),)),
        ("bias QLR", (("xbias", "QLR"),)),
        ("bias MNR", (("xbias", "MNR"),)),
        ("pole Q_L", (("xpole.xsx*", "QL"),)),
        ("pole E+ A", (("xpole.xi", "QEA?"),)),
        ("pole E+ F", (("xpole.xi", "QEF?"),)),
        ("pole pair", (("xpole.xi", "QP?"),)),
        ("pole PMOS", (("xpole", "MPB*"),)),
        ("pole NMOS", (("xpole", "MK*"),)),
        ("pole MIM", (("", "CP?"),)),
    ]
    for name, path, caps in BIQUADS:
        found += [
            (f"{name} Q_L X1", ((f"{path}.xsx1?", "QL"),)),
            (f"{name} Q_L X2", ((f"{path}.xsx2?", "QL"),)),
            (f"{name} E+ A1", ((f"{path}.xi1", "QEA?"),)),
            (f"{name} E+ F1", ((f"{path}.xi1", "QEF?"),)),
            (f"{name} E+ A2", ((f"{path}.xi2", "QEA?"),)),
            (f"{name} E+ F2", ((f"{path}.xi2", "QEF?"),)),
            (f"{name} pair 1", ((f"{path}.xi1", "QP?"),)),
            (f"{name} pair 2", ((f"{path}.xi2", "QP?"),)),
            (f"{name} PMOS", ((path, "MPB*"),)),
            (f"{name} NMOS", ((path, "MK*"),)),
            (f"{name} MIM", (("", f"{caps}??"),)),
        ]
    return tuple(found)


# The same devices by kind over the whole filter
CLASSES = (
    ("Q_L", (("x*.xsx*", "QL"),)),
    ("E+", (("x*.xi*", "QE*"),)),
    ("pairs", (("x*.xi*", "QP?"),)),
    ("PMOS", tuple((path, "MPB*") for path in SECTION_PATHS)),
    ("NMOS", tuple((path, "MK*") for path in SECTION_PATHS)),
    ("MIM", (("", "C*"),)),
    ("input, output, bias", (("xinp", "QD"), ("xinn", "QD"), ("xsin*", "QL"), ("xbias", "*"),
                             ("xoutp", "QO"), ("xoutn", "QO"))),
    ("Q_L and E+", (("x*.xsx*", "QL"), ("x*.xi*", "QE*"))),
    ("Q-setting (Q_L, E+ F, E+ A2)", (("x*.xsx*", "QL"), ("x*.xi*", "QEF?"), ("x*.xi2", "QEA?"))),
    ("sink ratio (MPBR, MNR)", (("xbias", "MPBR"), ("xbias", "MNR"))),
    ("MOS", (("x*", "M*"),)),
    ("HBT", (("x*", "Q*"),)),
    ("all but the bias tree", (("x*.*", "*"), ("xin?", "*"), ("xsin*", "*"), ("xpole", "*"), ("xlow", "*"),
                               ("xmiddle", "*"), ("xhigh", "*"), ("xout?", "*"), ("", "*"))),
    ("all but the MOS", (("*", "Q*"), ("", "C*"))),
    ("every device", (("*", "*"), ("", "*"))),
    ("no device", ()),
)


# Netlist rewriting

def uniquify(text, cell=TOP, path=""):
    """Gives every subcircuit instance under cell a copy of its cell of its own, named cell__path."""
    paths = {cell: path}
    for instance, target in mismatch.instances(text, cell):
        inner = f"{path}.{instance}" if path else instance
        name = f"{target}__{inner.replace('.', '_')}"
        text = mismatch.copy_cell(text, target, name)
        text = mismatch.retarget(text, cell, instance, name)
        text, found = uniquify(text, name, inner)
        paths.update(found)
    return text, paths


def quiet_models(models=MODELS, factor=0.0, suffix="quiet"):
    """Copies of the kit's mismatch subcircuits, named NAME_quiet, that draw every number and use none.

    An instance with mm_ok=0 draws no number, so every device after it in the netlist takes the draws
    of the devices before it, and a run with one group switched on would not hold that group's own
    draws. The copies keep the sequence of the full sample. With a factor, every deviation is that
    many times its draw instead.
    """
    found = []
    for name, library in QUIET:
        path = models / library
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise StudyError(f"{path}: {error.strerror}") from None
        try:
            cell = cascade_groups.kit_cell(text, name, models)
        except cascade_groups.GroupError as error:
            raise StudyError(f"{path}: the draws of {name} are not in the expected form ({error})") from None

        # the THD study's always-drawing copy, its mmon switch fixed at the factor
        lines = [line for line in cell.split("\n") if line != ".param mmon=1"]
        lines[0] = lines[0].replace(f".subckt {name}_g", f".subckt {name}_{suffix}", 1)
        lines[-1] = ".ends"
        found.append("\n".join(lines).replace("mmon*(agauss(", f"{factor:.6g}*(agauss("))
    return "\n\n".join(found)


def devices(text):
    """The uniquified netlist's lines, and (line index, instance path, array, model word index) of every
    device array line."""
    text, paths = uniquify(text)
    lines = text.split("\n")
    found = mismatch.blocks(lines)
    arrays = []
    for cell, path in paths.items():
        first, last = found[cell]
        for index in range(first + 1, last):
            match = mismatch.ARRAY_LINE.match(lines[index].strip())
            if not match:
                continue
            words = lines[index].split()
            kinds = [position for position, word in enumerate(words) if word in dict(QUIET)]
            if len(kinds) != 1:
                raise StudyError(f"{cell}/X{match.group(1)}: no mismatch switch known for this device")
            if any(word.startswith("mm_ok=") for word in words):
                raise StudyError(f"{cell}/X{match.group(1)} already sets mm_ok")
            arrays.append((index, path, match.group(1), kinds[0]))
    return lines, arrays


def matching(members, path, array):
    return {member for member in members
            if fnmatch.fnmatchcase(path, member[0]) and fnmatch.fnmatchcase(array, member[1])}


def renamed(lines, index, position, suffix):
    words = lines[index].split()
    words[position] += suffix
    lines[index] = " ".join(words)


def unused_check(members, used):
    unused = [f"{path or TOP}/X{pattern}" for path, pattern in members if (path, pattern) not in used]
    if unused:
        raise StudyError(f"the filter has no device array {', '.join(unused)}")


def only(text, members, models=MODELS):
    """Every device array of the filter outside members, (path pattern, array pattern) pairs, on the quiet
    copy of its kit subcircuit."""
    lines, arrays = devices(text)
    used = set()
    for index, path, array, position in arrays:
        hits = matching(members, path, array)
        used |= hits
        if not hits:
            renamed(lines, index, position, "_quiet")
    unused_check(members, used)
    return "\n".join(lines) + "\n" + quiet_models(models) + "\n"


def scaled(text, choices, models=MODELS):
    """Deviations of each (members, factor) choice at factor times the kit's, every other device as
    drawn; a device in two choices takes the first."""
    lines, arrays = devices(text)
    used = [set() for _ in choices]
    taken = [0 for _ in choices]
    for index, path, array, position in arrays:
        owner = None
        for number, (members, _) in enumerate(choices):
            hits = matching(members, path, array)
            used[number] |= hits
            if hits and owner is None:
                owner = number
        if owner is not None:
            taken[owner] += 1
            renamed(lines, index, position, f"_scaled{owner}")
    copies = []
    for number, (members, factor) in enumerate(choices):
        if factor < 0:
            raise StudyError(f"spread factor {factor:g} is negative")
        unused_check(members, used[number])
        if not taken[number]:
            raise StudyError(f"scale {number + 1} holds no device, an earlier one takes them all")
        copies.append(quiet_models(models, factor, f"scaled{number}"))
    return "\n".join(lines) + "\n" + "\n\n".join(copies) + "\n"


def resized(text, changes):
    """Arrays at new counts, changes as (cell, array pattern, count); every pattern must match."""
    for cell, pattern, count in changes:
        names = [array for owner, array in mismatch.arrays(text)
                 if owner == cell and fnmatch.fnmatchcase(array, pattern)]
        if not names:
            raise StudyError(f"{cell} has no array X{pattern}")
        for array in names:
            text = mismatch.resize(text, cell, array, count)
    return text


def scaled_caps(text, factor):
    """Every cap_cmim unit of the top level at factor times its area."""
    if factor <= 0:
        raise StudyError(f"capacitor scale {factor} is not positive")
    lines = text.split("\n")
    first, last = mismatch.block(lines, TOP)
    changed = 0
    for index in range(first + 1, last):
        if "cap_cmim" not in lines[index].split():
            continue

        def side(match):
            return f"{match.group(1)}={float(match.group(2)) * math.sqrt(factor):.6g}"
        lines[index], count = re.subn(r"\b([wl])=(\S+)", side, lines[index])
        if count != 2:
            raise StudyError(f"{lines[index].split()[0]}: no w and l to scale")
        changed += 1
    if not changed:
        raise StudyError(f"{TOP} has no cap_cmim unit")
    return "\n".join(lines)


def parse_change(text):
    match = re.fullmatch(r"(\w+)/([\w*?\[\]]+)=(\d+)", text)
    if not match:
        raise StudyError(f"{text!r} is not CELL/ARRAY=COUNT")
    return match.group(1), match.group(2), int(match.group(3))


# Runs

def sample_folder(runs, sample):
    folder = Path(runs) / "spec" / "ac" / (f"tt_sample_{sample}" if sample else "tt")
    for name in ("run.sp", "cells.spice"):
        if not (folder / name).is_file():
            raise StudyError(f"{folder / name} is missing")
    return folder


def spiceinit(runs):
    path = Path(runs) / "spice" / ".spiceinit"
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    return path


def figures(text, source):
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise StudyError(f"{source}: {name} printed {len(values)} times, expected once")
        try:
            value = float(values[0])
        except ValueError:
            raise StudyError(f"{source}: {name} = {values[0]} is not a number") from None
        if not math.isfinite(value):
            raise StudyError(f"{source}: {name} = {values[0]} is not finite")
        found[name] = value
    return found


def fitted(text, source):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and not match.group(1).endswith("_rms"):
            found[match.group(1)] = float(match.group(2))
    needed = [f"{name}_f0_mhz" for name in SECTIONS] + [f"{name}_q" for name in SECTIONS[1:]]
    missing = [name for name in needed if name not in found]
    if missing:
        raise StudyError(f"{source}: the fit printed no {', '.join(missing)}")
    return found


def done(folder, deck, netlist):
    """A probe folder whose deck and cells match ran to the end, so its output is read again."""
    try:
        return ((folder / "done").is_file() and (folder / "run.sp").read_text() == deck
                and (folder / "cells.spice").read_text() == netlist)
    except OSError:
        return False


def probe(runs, sample, netlist, folder):
    source = sample_folder(runs, sample)
    deck = (source / "run.sp").read_text()
    if not done(folder, deck, netlist):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "done").unlink(missing_ok=True)
        (folder / "run.sp").write_text(deck)
        shutil.copy(spiceinit(runs), folder / ".spiceinit")
        (folder / "cells.spice").write_text(netlist)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode:
            raise StudyError(f"{folder}: ngspice exited with {result.returncode}")
        (folder / "done").touch()
    found = figures((folder / "run.log").read_text(), folder / "run.log")
    fit = subprocess.run([sys.executable, str(FIT), str(folder / "cascade7_states.txt")],
                         capture_output=True, text=True)
    if fit.returncode:
        raise StudyError(f"{folder}: {fit.stderr.strip() or 'the fit failed'}")
    found.update(fitted(fit.stdout, folder))
    return found


def run_all(jobs, tasks):
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(probe, *task[1:]): task[0] for task in tasks}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
    return results


def samples_arg(text):
    found = []
    for part in text.split(","):
        if re.fullmatch(r"\d+-\d+", part):
            low, high = map(int, part.split("-"))
            found += range(low, high + 1)
        elif part.isdigit():
            found.append(int(part))
        else:
            raise StudyError(f"{part!r} is not a sample number or range")
    if not found or min(found) < 1:
        raise StudyError("samples are numbered from 1")
    return found


# Shifts of the groups added up

def added_up(nominal, parts):
    """Nominal fit plus the sum of every part's shift from it, for the section figures and fc."""
    total = {key: value for key, value in nominal.items() if key.endswith(("_f0_mhz", "_q"))}
    total["fc_mhz"] = nominal["fc_mhz"]
    for values in parts:
        for key in total:
            total[key] += values[key] - nominal[key]
    total["gd_error_pct"] = math.nan
    return total


def shifts(values, nominal):
    cells = []
    for name in SECTIONS:
        cells.append(f"{100 * (values[f'{name}_f0_mhz'] / nominal[f'{name}_f0_mhz'] - 1):+.2f}")
        if name != "pole":
            cells.append(f"{100 * (values[f'{name}_q'] / nominal[f'{name}_q'] - 1):+.2f}")
    return cells


HEADER = "| {first} | gd error (%) | fc (MHz) | pole f0 | low f0 | low Q | middle f0 | middle Q | high f0 | high Q |"


def table(rows, nominal, first):
    lines = [HEADER.format(first=first), "|---" * 10 + "|"]
    for label, values in rows:
        error = "-" if math.isnan(values["gd_error_pct"]) else f"{values['gd_error_pct']:.2f}"
        lines.append(f"| {label} | {error} | {values['fc_mhz']:.3f} | "
                     + " | ".join(shifts(values, nominal)) + " |")
    return lines


# Commands

def command_groups(options):
    groups = section_groups() if options.command == "groups" else CLASSES
    chosen = [(label, members) for label, members in groups if not options.only or label in options.only]
    if options.only and len(chosen) != len(options.only):
        raise StudyError(f"no group named {', '.join(set(options.only) - {label for label, _ in chosen})}")
    samples = samples_arg(options.samples)
    tasks = [(("nominal", 0), options.runs, 0, (sample_folder(options.runs, 0) / "cells.spice").read_text(),
              options.out / "nominal")]
    for sample in samples:
        text = (sample_folder(options.runs, sample) / "cells.spice").read_text()
        tasks.append(((sample, "as run"), options.runs, sample, text, options.out / str(sample) / "as_run"))
        for label, members in chosen:
            folder = options.out / str(sample) / re.sub(r"\W+", "_", label).strip("_")
            tasks.append(((sample, label), options.runs, sample, only(text, members), folder))
    results = run_all(options.jobs, tasks)
    nominal = results[("nominal", 0)]
    stored = {"nominal": nominal, "samples": {}}
    for sample in samples:
        stored["samples"][str(sample)] = {"as run": results[(sample, "as run")]}
        stored["samples"][str(sample)].update((label, results[(sample, label)]) for label, _ in chosen)
    (options.out / "results.json").write_text(json.dumps(stored, indent=1))
    for sample in samples:
        rows = list(stored["samples"][str(sample)].items())
        if options.command == "groups" and not options.only:
            # The bias tree's parts are inside its own group
            parts = [values for label, values in rows[1:] if label not in BIAS_PARTS]
            rows.append(("groups added", added_up(nominal, parts)))
        print(f"\nsample {sample}, shifts from the nominal fit in %")
        print("\n".join(table(rows, nominal, "mismatch on in")))


def spread(results):
    """Worst and least group-delay error over samples, and the count over 5% and over 4%."""
    if not results:
        raise StudyError("no samples")
    errors = {sample: values["gd_error_pct"] for sample, values in results.items()}
    worst = max(errors, key=errors.get)
    least = min(errors, key=errors.get)
    return (f"worst of {len(errors)}: {errors[worst]:.3f}% at sample {worst}, least {errors[least]:.3f}% "
            f"at sample {least}, {sum(error > 5.0 for error in errors.values())} over 5%, "
            f"{sum(error > 4.0 for error in errors.values())} over 4%")


def command_sizing(options):
    changes = [parse_change(change) for change in options.resize]
    samples = samples_arg(options.samples)
    tasks = []
    for sample in [0] + samples:
        text = (sample_folder(options.runs, sample) / "cells.spice").read_text()
        text = resized(text, changes)
        if options.caps != 1.0:
            text = scaled_caps(text, options.caps)
        tasks.append((sample, options.runs, sample, text, options.out / (str(sample) if sample else "tt")))
    results = run_all(options.jobs, tasks)
    nominal = results[0]
    rows = [(str(sample) if sample else "tt", results[sample]) for sample in [0] + samples]
    print("\n".join(table(rows, nominal, "sample")))
    print(f"tt: fc {nominal['fc_mhz']:.3f} MHz, gd error {nominal['gd_error_pct']:.3f}%")
    print(spread({sample: results[sample] for sample in samples}))
    (options.out / "results.json").write_text(json.dumps(
        {"resize": options.resize, "caps": options.caps,
         "results": {label: values for label, values in rows}}, indent=1))


def parse_scale(text, groups):
    label, _, factor = text.rpartition("=")
    if label not in groups:
        raise StudyError(f"no group named {label!r}")
    try:
        return groups[label], float(factor)
    except ValueError:
        raise StudyError(f"{text!r} is not GROUP=FACTOR") from None


def command_scaled(options):
    groups = dict(section_groups()) | dict(CLASSES)
    choices = [parse_scale(text, groups) for text in options.scale]
    if not choices:
        raise StudyError("no --scale given")
    samples = samples_arg(options.samples)
    tasks = [(0, options.runs, 0, (sample_folder(options.runs, 0) / "cells.spice").read_text(), options.out / "tt")]
    for sample in samples:
        text = (sample_folder(options.runs, sample) / "cells.spice").read_text()
        tasks.append((sample, options.runs, sample, scaled(text, choices), options.out / str(sample)))
    results = run_all(options.jobs, tasks)
    rows = [("tt" if sample == 0 else str(sample), results[sample]) for sample in [0] + samples]
    print(f"deviations scaled: {', '.join(options.scale)}; every other device as drawn")
    print("\n".join(table(rows, results[0], "sample")))
    print(spread({sample: results[sample] for sample in samples}))
    (options.out / "results.json").write_text(json.dumps(
        {"scale": options.scale, "results": dict(rows)}, indent=1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("groups", "classes", "sizing", "scaled"):
        sub = commands.add_parser(name)
        sub.add_argument("--runs", type=Path, required=True, help="signoff sim folder of the ac bench")
        sub.add_argument("--samples", required=True, help="such as 6,8,14 or 1-20")
        sub.add_argument("--out", type=Path, required=True)
        sub.add_argument("-j", "--jobs", type=int, default=3)
        if name == "scaled":
            sub.add_argument("--scale", action="append", default=[],
                             help="GROUP=FACTOR, repeated; sqrt(16/n) stands for n units instead of 16")
        elif name == "sizing":
            sub.add_argument("--resize", action="append", default=[], help="CELL/ARRAY=COUNT, ARRAY may be a pattern")
            sub.add_argument("--caps", type=float, default=1.0, help="area scale of every MIM unit")
        else:
            sub.add_argument("--only", action="append", help="a group label, repeated")
    options = parser.parse_args()
    try:
        if options.jobs < 1:
            raise StudyError("-j must be at least 1")
        options.out.mkdir(parents=True, exist_ok=True)
        {"sizing": command_sizing, "scaled": command_scaled}.get(options.command, command_groups)(options)
    except (StudyError, mismatch.StudyError) as error:
        sys.exit(f"gd_mismatch: {error}")


if __name__ == "__main__":
    main()
