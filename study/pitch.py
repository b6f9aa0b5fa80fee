#!/usr/bin/env python3
"""Drawn area of library cells over the pitch area of their units, from signoff reports."""
import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "netlist"

# npn13G2 units share their substrate rings both ways (um)
NPN_COLUMN = 5.80
NPN_EMITTER = 1.85
NPN_ROW = 6.21
# sg13_hv units: Activ of ng fingers of length l (0.38 um poly space, 0.3 um ends), the gap to the
# next unit (0.7 um in the well, 0.5 um outside), and the finger width plus the 0.6 um between rows
MOS_GAP = {"pmos": 0.7, "nmos": 0.5}
MOS_ROW = 0.6
# cmim units on the tightest pitch that the kit's MIM and TopMetal1 rules allow at 8 um
CMIM_PITCH = {(8.0, 8.0): 9.2}


class PitchError(Exception):
    pass


def length(text, where):
    """A netlist length (40u, 8.0e-6) in um."""
    try:
        if text.endswith("u"):
            return float(text[:-1])
        return float(text) * 1e6
    except ValueError:
        raise PitchError(f"{where}: '{text}' is not a length") from None


def unit_pitch(model, values, where):
    """Pitch area of one unit in um2."""
    if model == "npn13g2":
        nx = values.get("nx", "1")
        if not nx.isdigit() or not 1 <= int(nx) <= 10:
            raise PitchError(f"{where}: Nx '{nx}' is not 1 to 10")
        return (NPN_COLUMN + NPN_EMITTER * (int(nx) - 1)) * NPN_ROW
    if model in ("sg13_hv_pmos", "sg13_hv_nmos"):
        kind = model.rsplit("_", 1)[1]
        fingers = values.get("ng", "1")
        if not fingers.isdigit() or int(fingers) < 1:
            raise PitchError(f"{where}: ng '{fingers}' is not a finger count")
        w, l, ng = length(values.get("w", ""), where), length(values.get("l", ""), where), int(fingers)
        activ = ng * (l + 0.38) + 0.3
        return (activ + MOS_GAP[kind]) * (w / ng + MOS_ROW)
    if model == "cap_cmim":
        size = (round(length(values.get("w", ""), where), 3), round(length(values.get("l", ""), where), 3))
        if size not in CMIM_PITCH:
            raise PitchError(f"{where}: no pitch for a {size[0]} x {size[1]} um cmim")
        return CMIM_PITCH[size] ** 2
    raise PitchError(f"{where}: no pitch for model {model}")


def units(path):
    """Units of a schematic netlist: (count, pitch area in um2)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PitchError(f"{path}: {error.strerror}") from None
    count = 0
    area = 0.0
    for index, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        where = f"{path}:{index}"
        parameters = [word for word in words[1:] if "=" in word]
        names = [word for word in words[1:] if "=" not in word]
        if len(names) < 2:
            raise PitchError(f"{where}: unparsed line '{line.strip()}'")
        values = dict(word.lower().split("=", 1) for word in parameters)
        if values.get("m", "1") != "1":
            raise PitchError(f"{where}: m={values['m']} hides units")
        count += 1
        area += unit_pitch(names[-1].lower(), values, where)
    if not count:
        raise PitchError(f"{path}: no device")
    return count, area


def drawn(report, cell):
    """The cell's area figure from a signoff report.json, in um2."""
    try:
        figures = json.loads(Path(report).read_text())["figures"]
    except OSError as error:
        raise PitchError(f"{report}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError):
        raise PitchError(f"{report}: no figures in it") from None
    value = figures.get(f"{cell}.area_um2")
    if not isinstance(value, (int, float)) or value <= 0:
        raise PitchError(f"{report}: no area for {cell}")
    return float(value)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--report", action="append", required=True, metavar="NAME=REPORT",
                        help="a column: its heading and a signoff report.json")
    parser.add_argument("--netlists", default=str(NETLISTS))
    parser.add_argument("--runs", help="not used; the tests pass it to every study script")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args()
    try:
        columns = []
        for item in arguments.report:
            name, separator, path = item.partition("=")
            if not separator or not name or not path:
                raise PitchError(f"give --report NAME=REPORT, got '{item}'")
            columns.append((name, path))
        lines = [".. list-table::", "   :header-rows: 1", "", "   * - cell", "     - units", "     - pitch area (um2)"]
        for name, _ in columns:
            lines += [f"     - {name} (um2)", f"     - {name} over pitch"]
        for cell in arguments.cells:
            count, pitch = units(Path(arguments.netlists) / f"{cell}.spice")
            lines += [f"   * - ``{cell}``", f"     - {count}", f"     - {pitch:.0f}"]
            for _, path in columns:
                area = drawn(path, cell)
                lines += [f"     - {area:.0f}", f"     - {area / pitch:.2f}"]
        print("\n".join(lines))
    except PitchError as error:
        print(f"pitch: {error}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
