#!/usr/bin/env python3
"""Mismatch of the cascade kept in chosen device groups, on the draws of a signoff sample."""
import argparse
import cmath
import concurrent.futures
import fnmatch
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
KIT_CELLS = (
    ("sg13g2_hbt_mod_mismatch.lib", "npn13G2"),
    ("sg13g2_moshv_mod_mismatch.lib", "sg13_hv_nmos"),
    ("sg13g2_moshv_mod_mismatch.lib", "sg13_hv_pmos"),
    ("capacitors_mod_mismatch.lib", "cap_cmim"),
)
SWITCH = "(mm_ok != 1 ? 0 : 1)"
NOMINAL_LIBRARIES = re.compile(r"^(\.lib \S+ (?:mos_tt|res_typ|cap_typ|hbt_typ))$", re.M)
TIMEOUT = 900


class GroupError(Exception):
    pass


# Kit cells that always draw

# The kit's mm_ok=0 skips the device's agauss draws, so every later device takes another's draws
# and the sample is a different one. The copies draw always and weigh the deviation by mmon.

def arguments(text, start):
    """Arguments of the call whose opening parenthesis is at start, and the index past its close."""
    depth, parts, begin = 0, [], start + 1
    for index in range(start, len(text)):
        if text[index] == "(":
            depth += 1
        elif text[index] == ")":
            depth -= 1
            if depth == 0:
                parts.append(text[begin:index])
                return [part.strip() for part in parts], index + 1
        elif text[index] == "," and depth == 1:
            parts.append(text[begin:index])
            begin = index + 1
    raise GroupError(f"unclosed call in {text.strip()!r}")


def gated(text):
    """agauss(A, B, switch) to A + mmon*(agauss(A, B, 1) - A)."""
    out, position = [], 0
    while (found := text.find("agauss(", position)) >= 0:
        parts, end = arguments(text, found + len("agauss"))
        if len(parts) != 3 or parts[2] != SWITCH:
            raise GroupError(f"agauss call of unknown form: {text[found:end]}")
        nominal, spread = parts[0], parts[1]
        out += [text[position:found], f"({nominal} + mmon*(agauss({nominal}, {spread}, 1) - ({nominal})))"]
        position = end
    return "".join(out) + text[position:]


def kit_cell(text, name, folder=MODELS):
    """The subcircuit name of a kit library's text as name_g, with the mmon switch."""
    lines = text.split("\n")
    starts = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(name)}\s", line, re.I)]
    if len(starts) != 1:
        raise GroupError(f"{len(starts)} definitions of {name} in the kit library")
    first = starts[0]
    last = next((i for i in range(first, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if last is None:
        raise GroupError(f"{name} has no .ends")
    body = []
    for line in lines[first + 1:last]:
        if line.lower().startswith(".include"):
            line = f".include {folder / line.split()[1]}"
        body.append(gated(line))
    cell = "\n".join(body)
    if "agauss" not in cell or "mm_ok != 1" in cell:
        raise GroupError(f"{name}: no mismatch switch to rewrite")
    header = re.sub(rf"^\.subckt\s+{re.escape(name)}", f".subckt {name}_g", lines[first], flags=re.I)
    return "\n".join([header, ".param mmon=1", cell, f".ends {name}_g"])


def kit_cells(folder=MODELS):
    cells = []
    for library, name in KIT_CELLS:
        path = folder / library
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise GroupError(f"{path}: {error.strerror}") from None
        cells.append(kit_cell(text, name, folder))
    return cells


# Netlist with a copy of every cell for each instance path

def subcircuits(text):
    found, current = {}, None
    for line in text.split("\n"):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise GroupError(f"bad line {line!r}")
            current = words[1]
            found[current] = [line]
        elif current is not None:
            found[current].append(line)
            if words[:1] and words[0].lower() == ".ends":
                current = None
    if current is not None:
        raise GroupError(f"{current} has no .ends")
    return found


def expand(cells, cell, path, patterns, out, counts, hits):
    name = f"{cell}__{path.replace('/', '__')}" if path else cell
    kit = {kit_name for _, kit_name in KIT_CELLS}
    lines = list(cells[cell])
    for index in range(1, len(lines) - 1):
        words = lines[index].split()
        if not words or words[0][0] not in "xX":
            continue
        model_index = max(i for i, word in enumerate(words) if "=" not in word)
        model = words[model_index]
        member = f"{path}/{words[0]}" if path else words[0]
        if model in cells:
            words[model_index] = expand(cells, model, member, patterns, out, counts, hits)
        elif model in kit:
            matched = {pattern for pattern in patterns if fnmatch.fnmatchcase(member, pattern)}
            hits |= matched
            counts[bool(matched)] += 1
            words[model_index] = f"{model}_g"
            words.append(f"mmon={int(bool(matched))}")
        else:
            raise GroupError(f"{cell}: {words[0]} is a {model}, neither a cell nor a known kit device")
        lines[index] = " ".join(words)
    lines[0] = re.sub(rf"^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{name}", lines[0], flags=re.I)
    lines[-1] = f".ends {name}"
    out.append("\n".join(lines))
    return name


def variant(text, top, patterns, kit=None):
    """The cells of text below top with mismatch on where a device path matches a pattern."""
    cells = subcircuits(text)
    if top not in cells:
        raise GroupError(f"the netlist has no subcircuit {top}")
    out = list(kit if kit is not None else kit_cells())
    counts, hits = {True: 0, False: 0}, set()
    expand(cells, top, "", patterns, out, counts, hits)
    unused = [pattern for pattern in patterns if pattern not in hits]
    if unused:
        raise GroupError(f"no device matches {', '.join(unused)}")
    return "\n\n".join(out) + "\n", counts


# Runs

def fourier(log):
    """Harmonics 1 to 3 of ngspice's Fourier table: number to (magnitude, phase in degrees)."""
    rows = {}
    for line in log.split("\n"):
        words = line.split()
        if len(words) == 6 and words[0].isdigit():
            try:
                rows[int(words[0])] = (float(words[2]), float(words[3]))
            except ValueError:
                raise GroupError(f"garbled Fourier row {line.strip()!r}") from None
    if not {1, 2, 3} <= set(rows) or rows[1][0] <= 0:
        raise GroupError("no Fourier table with a fundamental")
    return rows


def relative(rows, order):
    """Harmonic over the fundamental, its phase against order times the fundamental's."""
    fundamental = cmath.rect(rows[1][0], math.radians(rows[1][1]))
    harmonic = cmath.rect(rows[order][0], math.radians(rows[order][1]))
    return harmonic / fundamental ** order * abs(fundamental) ** (order - 1)


def figures(log):
    match = re.search(r"^thd_dbc = (\S+)$", log, re.M)
    if not match:
        raise GroupError("no thd_dbc")
    rows = fourier(log)
    h2, h3 = relative(rows, 2), relative(rows, 3)
    return {"thd_dbc": float(match.group(1)), "h2": [h2.real, h2.imag], "h3": [h3.real, h3.imag]}


def simulate(source, folder, label, sample, patterns):
    """One run of the thd deck of a signoff sample folder, mismatch only in the patterns."""
    run_folder = source / (f"tt_sample_{sample}" if sample else "tt")
    work = folder / label / f"s{sample}"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    deck = (run_folder / "run.sp").read_text()
    if not sample:
        # the copies draw from the mismatch libraries, with every mmon at 0 for the nominal run
        deck = NOMINAL_LIBRARIES.sub(r"\1_mismatch", deck)
    (work / "run.sp").write_text(deck)
    text, counts = variant((run_folder / "cells.spice").read_text(), "cascade7", patterns)
    (work / "cells.spice").write_text(text)
    # signoff's own spiceinit of the samples run, so that the figures print alike
    shutil.copy(source.parent.parent / "spice" / ".spiceinit", work / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=environment, capture_output=True,
                            text=True, timeout=TIMEOUT)
    log = result.stdout + result.stderr
    (work / "run.log").write_text(log)
    if result.returncode:
        raise GroupError(f"{work}: ngspice exited with {result.returncode}")
    return {"label": label, "sample": sample, "patterns": patterns, "on": counts[True], "off": counts[False],
            **figures(log)}


def run(arguments_):
    jobs = [json.loads(line) for line in sys.stdin if line.strip()]
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(arguments_.jobs) as pool, \
            open(arguments_.results, "a") as results:
        futures = {pool.submit(simulate, arguments_.source, arguments_.out, **job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            try:
                record = future.result()
            except (GroupError, OSError, subprocess.TimeoutExpired) as error:
                record = {**futures[future], "error": str(error)}
                failed += 1
            results.write(json.dumps(record) + "\n")
            results.flush()
    return 1 if failed else 0


def decibels(value):
    return 20 * math.log10(abs(value)) if value else -math.inf


def summary(source, results, parts):
    """Per sample the full run's second harmonic against its parts, then the sums over samples."""
    records = {}
    for line in Path(results).read_text().split("\n"):
        if not line.strip():
            continue
        record = json.loads(line)
        if "error" in record:
            raise GroupError(f"{record['label']} sample {record['sample']} failed: {record['error']}")
        records[record["label"], record["sample"]] = complex(*record["h2"])
    samples = sorted({sample for label, sample in records if label in parts})
    samples = [sample for sample in samples if all((label, sample) in records for label in parts)]
    if not samples:
        raise GroupError(f"no sample has a run of every one of {', '.join(parts)}")
    lines = ["sample full " + " ".join(parts) + " vector power amplitude"]
    power = {label: 0.0 for label in ["full", "error", *parts]}
    cosines = []
    for sample in samples:
        full = relative(fourier((source / f"tt_sample_{sample}" / "run.log").read_text()), 2)
        values = [records[label, sample] for label in parts]
        vector = sum(values)
        power["full"] += abs(full) ** 2
        power["error"] += abs(vector - full) ** 2
        for label, value in zip(parts, values):
            power[label] += abs(value) ** 2
        cosines += [math.cos(cmath.phase(a) - cmath.phase(b)) for i, a in enumerate(values) for b in values[i + 1:]]
        row = [full, *values, vector, math.sqrt(sum(abs(v) ** 2 for v in values)), sum(abs(v) for v in values)]
        lines.append(f"{sample} " + " ".join(f"{decibels(value):.2f}" for value in row))
    rms = {label: math.sqrt(total / len(samples)) for label, total in power.items()}
    lines.append("rms " + " ".join(f"{label}={decibels(value):.2f}" for label, value in rms.items()))
    lines.append(f"power_sum={decibels(math.sqrt(sum(rms[label] ** 2 for label in parts))):.2f} "
                 f"amplitude_sum={decibels(sum(rms[label] for label in parts)):.2f} "
                 f"mean_cosine={sum(cosines) / len(cosines) if cosines else 0:.3f} samples={len(samples)}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    rewrite = commands.add_parser("variant", help="write the cells with mismatch in the patterns only")
    rewrite.add_argument("cells", type=Path)
    rewrite.add_argument("out", type=Path)
    rewrite.add_argument("patterns", nargs="*")
    runs = commands.add_parser("run", help="JSON jobs {label, sample, patterns} a line on stdin")
    runs.add_argument("--source", type=Path, required=True, help="spec/thd in the folder of signoff sim --samples")
    runs.add_argument("--out", type=Path, required=True)
    runs.add_argument("--results", type=Path, required=True)
    runs.add_argument("-j", "--jobs", type=int, default=1)
    table = commands.add_parser("summary", help="how the parts' second harmonics add up to the full sample's")
    table.add_argument("--source", type=Path, required=True)
    table.add_argument("--results", type=Path, required=True)
    table.add_argument("parts", nargs="+")
    arguments_ = parser.parse_args()
    try:
        if arguments_.command == "variant":
            text, counts = variant(arguments_.cells.read_text(), "cascade7", arguments_.patterns)
            arguments_.out.write_text(text)
            print(f"{counts[True]} devices with mismatch, {counts[False]} without")
            return 0
        if arguments_.command == "summary":
            print(summary(arguments_.source, arguments_.results, arguments_.parts))
            return 0
        return run(arguments_)
    except (GroupError, OSError) as error:
        print(f"cascade_groups: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
