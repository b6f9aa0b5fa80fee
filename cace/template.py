#!/usr/bin/env python3
"""CACE templates made from the section testbenches in bench/, with the datasheet's sweeps as conditions."""

import argparse
import re
import sys
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))
import section_bench

# Bench lines that a condition replaces, as (pattern, replacement) in the schematic's escaping
SWEEPS = {
    "tune": (r"\.param tune=[-+0-9.eE]+", r".param tune=CACE\{tune\}"),
    "amplitude": (r"let amplitude = [-+0-9.eE]+\*i\(vit\)", r"let amplitude = CACE\{amplitude\}*i(vit)"),
}
CORNER = "corner"


class TemplateError(Exception):
    pass


def read_datasheet(path):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"no datasheet {path}")
    try:
        datasheet = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise TemplateError(f"{path}: not YAML ({error.__class__.__name__})")
    if not isinstance(datasheet, dict) or not isinstance(datasheet.get("parameters"), dict):
        raise TemplateError(f"{path}: no parameters")
    return datasheet


def simulations(datasheet):
    """(parameter, template, variables, suffix, condition names) of every ngspice parameter."""
    defaults = datasheet.get("default_conditions") or {}
    found = []
    for name, parameter in datasheet["parameters"].items():
        tool = parameter.get("tool")
        if not isinstance(tool, dict) or "ngspice" not in tool:
            continue
        settings = tool["ngspice"]
        template = settings.get("template", "")
        variables = settings.get("variables") or []
        if not template.endswith(".sch"):
            raise TemplateError(f"parameter {name}: template '{template}' is no schematic")
        if not variables or not all(isinstance(v, str) and re.fullmatch(r"\w+", v) for v in variables):
            raise TemplateError(f"parameter {name}: variables must be figure names")
        conditions = list(defaults) + [c for c in (parameter.get("conditions") or {}) if c not in defaults]
        found.append((name, template, variables, settings.get("suffix", ".data"), conditions))
    if not found:
        raise TemplateError("the datasheet has no ngspice parameter")
    return found


def corners(datasheet):
    values = ((datasheet.get("default_conditions") or {}).get(CORNER) or {}).get("enumerate")
    if not values:
        raise TemplateError(f"the datasheet enumerates no {CORNER} condition")
    for corner in values:
        if corner not in section_bench.CORNERS:
            raise TemplateError(f"unknown corner {corner}")
    return values


def control_lines(text, path):
    """Line numbers of the code block between .control and .endc."""
    lines = text.split("\n")
    starts = [n for n, line in enumerate(lines) if line.strip() == ".control"]
    ends = [n for n, line in enumerate(lines) if line.strip() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise TemplateError(f"{path}: needs exactly one .control ... .endc block")
    return lines, starts[0], ends[0]


def indentation(line):
    return line[:len(line) - len(line.lstrip())]


def convert(text, path, variables, suffix, conditions, netlist):
    lines, start, end = control_lines(text, path)

    # Sweeps
    for condition in conditions:
        if condition == CORNER:
            continue
        if condition not in SWEEPS:
            raise TemplateError(f"no bench line for condition {condition}")
        pattern, replacement = SWEEPS[condition]
        hits = [n for n, line in enumerate(lines) if re.fullmatch(pattern, line.strip())]
        if len(hits) != 1:
            raise TemplateError(f"{path}: {len(hits)} lines for condition {condition}, needs one")
        lines[hits[0]] = indentation(lines[hits[0]]) + replacement

    # Results after the last of their print lines
    printed = []
    for variable in variables:
        prints = [n for n in range(start, end) if lines[n].strip() == f"print {variable}"]
        if len(prints) != 1:
            raise TemplateError(f"{path}: {len(prints)} 'print {variable}' lines in .control, needs one")
        printed += prints
    last = max(printed)
    values = " ".join(f"$&{v}" for v in variables)
    result = r"CACE\{simpath\}/CACE\{filename\}_CACE\{N\}" + suffix
    lines.insert(last + 1, f"{indentation(lines[last])}echo {values} > {result}")

    # Kit corner and the section, which signoff adds to its own runs
    lines[start:start] = [r".include CACE\{templates\}/corner_CACE\{corner\}.spice", f".include {netlist}"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("datasheet")
    parser.add_argument("--benches", default=str(ROOT / "bench"), help="folder of the bench schematics")
    parser.add_argument("--netlist", default=str(section_bench.NETLIST), help="netlist of log_lowpass")
    parser.add_argument("--out", required=True, help="folder for the templates")
    arguments = parser.parse_args()

    try:
        datasheet = read_datasheet(arguments.datasheet)
        netlist = Path(arguments.netlist).resolve()
        if not netlist.is_file():
            raise TemplateError(f"no netlist {netlist}")
        if not re.search(r"^\.subckt log_lowpass\s", netlist.read_text(), re.MULTILINE | re.IGNORECASE):
            raise TemplateError(f"{netlist}: no .subckt log_lowpass")

        written = {}
        for name, template, variables, suffix, conditions in simulations(datasheet):
            source = Path(arguments.benches) / template
            if not source.is_file():
                raise TemplateError(f"parameter {name}: no bench {source}")
            written[template] = convert(source.read_text(), source, variables, suffix, conditions, netlist)
        headers = {corner: section_bench.header(corner) for corner in corners(datasheet)}
    except TemplateError as error:
        print(f"template: {error}", file=sys.stderr)
        return 2

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for template, text in written.items():
        (out / template).write_text(text)
    for corner, header in headers.items():
        (out / f"corner_{corner}.spice").write_text(f"* {corner}\n{header}")
    print(f"template: {len(written)} templates, {len(headers)} corners in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
