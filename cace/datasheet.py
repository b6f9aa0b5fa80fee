#!/usr/bin/env python3
"""Datasheet of log_lowpass from a CACE run and signoff's table."""

import argparse
import csv
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study"))
import section_bench  # noqa: E402

LIMITS = ROOT / "signoff" / "log_lowpass.limits.toml"
SCHEMATIC = "build/netlist/log_lowpass.spice"

# CACE parameter: its sweep and the figures read
PARAMETERS = {
    "fc_q": ("tune", ["fc_mhz", "q", "dc_gain_db", "f3db_mhz"]),
    "thd": ("amplitude", ["thd_dbc"]),
}
NOMINAL_TUNE = 1.0
NOMINAL_AMPLITUDE = 0.5


class DatasheetError(Exception):
    pass


def read_limits(path=LIMITS):
    """Corners and rows of the specification, by name."""
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
        corners = {c["name"]: c for c in limits["corner"]}
        rows = {r["name"]: r for r in limits["spec"]}
        return corners, dict(q=(rows["q"]["min"], rows["q"]["max"]), thd=rows["thd"]["max"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no corners or no q and thd rows ({error})") from None


def nominal_ua():
    try:
        return 1e6 * section_bench.nominal_itune()
    except section_bench.StudyError as error:
        raise DatasheetError(str(error)) from None


def itune_ua(corner, tune):
    """The benches' PTAT tuning current."""
    return nominal_ua() * (corner["temp"] + 273.15) / 300.15 * tune


def number(text, path, line, column):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}: line {line}: {column} '{text}' is no number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: line {line}: {column} is {text}")
    return value


def read_summary(path, sweep, figures, corners):
    """CACE's simulation summary as {corner: {sweep value: {figure: value}}}, on a full grid."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no file {path}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows:
        raise DatasheetError(f"{path}: empty")
    header = rows[0]
    for column in ["corner", sweep, *figures]:
        if column not in header:
            raise DatasheetError(f"{path}: no column {column}")

    table = {}
    for line, fields in enumerate(rows[1:], 2):
        if len(fields) != len(header):
            raise DatasheetError(f"{path}: line {line}: {len(fields)} fields, header has {len(header)}")
        row = dict(zip(header, fields))
        corner = row["corner"]
        if corner not in corners:
            raise DatasheetError(f"{path}: line {line}: unknown corner '{corner}'")
        point = number(row[sweep], path, line, sweep)
        points = table.setdefault(corner, {})
        if point in points:
            raise DatasheetError(f"{path}: line {line}: second row for {corner} at {sweep} {point:g}")
        points[point] = {f: number(row[f], path, line, f) for f in figures}

    # Every corner at every point
    for corner in corners:
        if corner not in table:
            raise DatasheetError(f"{path}: no rows for corner {corner}")
    grids = {corner: sorted(points) for corner, points in table.items()}
    first = grids[next(iter(corners))]
    for corner, grid in grids.items():
        if grid != first:
            raise DatasheetError(f"{path}: {corner} has {sweep} {grid}, {next(iter(corners))} has {first}")
    if len(first) < 2:
        raise DatasheetError(f"{path}: a sweep needs two points at least")
    return {corner: table[corner] for corner in corners}


def latest_run(runs):
    runs = Path(runs)
    found = sorted(p for p in runs.glob("RUN_*") if p.is_dir())
    if not found:
        raise DatasheetError(f"no CACE run in {runs}")
    return found[-1]


def summarise(tuning, distortion, corners):
    """Per corner: the figures at the nominal points, the ends of the range and the extremes."""
    rows = {}
    for name in corners:
        points = tuning[name]
        low, high = min(points), max(points)
        if NOMINAL_TUNE not in points:
            raise DatasheetError(f"no tuning point at the nominal current for {name}")
        if NOMINAL_AMPLITUDE not in distortion[name]:
            raise DatasheetError(f"no THD point at {NOMINAL_AMPLITUDE:g} I_B for {name}")
        if points[low]["fc_mhz"] <= 0:
            raise DatasheetError(f"fc at tune {low:g} for {name} is not positive")
        q_values = [(p["q"], tune) for tune, p in points.items()]
        thd_values = [(p["thd_dbc"], amplitude) for amplitude, p in distortion[name].items()]
        worst_thd, worst_amplitude = max(thd_values)
        nominal = points[NOMINAL_TUNE]
        rows[name] = dict(
            tune_low=low, tune_high=high, itune_low=itune_ua(corners[name], low),
            itune_high=itune_ua(corners[name], high),
            fc_nominal=nominal["fc_mhz"], fc_low=points[low]["fc_mhz"], fc_high=points[high]["fc_mhz"],
            ratio=points[high]["fc_mhz"] / points[low]["fc_mhz"],
            q_least=min(q_values)[0], q_greatest=max(q_values)[0], q_nominal=nominal["q"],
            gain_nominal=nominal["dc_gain_db"],
            thd_nominal=distortion[name][NOMINAL_AMPLITUDE]["thd_dbc"], thd_worst=worst_thd,
            thd_worst_at=worst_amplitude,
            amplitude_low=min(distortion[name]), amplitude_high=max(distortion[name]),
        )
    return rows


# Output

def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def signoff_section(folder):
    folder = Path(folder)
    table = folder / "spec" / "table.md"
    report = folder / "report.json"
    if not table.is_file() or not report.is_file():
        raise DatasheetError(f"no signoff table in {folder} (run signoff run signoff/log_lowpass.toml)")
    try:
        verdict = json.loads(report.read_text())
        state, version = verdict["verdict"], verdict["version"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise DatasheetError(f"{report}: no verdict") from None
    text = table.read_text().strip()
    if not text.startswith("| Row |"):
        raise DatasheetError(f"{table}: not a signoff table")
    return state, version, text


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!doc/datasheet"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"no git commit ({error})") from None
    return f"{head} with local changes" if changes else head


def write_csv(path, header, rows, origin):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {origin}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def plot(out, tuning, distortion, corners, limits):
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        raise DatasheetError("matplotlib is missing (make datasheet runs this script in build/cace-venv)")
    pyplot.rcParams.update({"font.size": 8})

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(5, 5), sharex=True)
    for name in corners:
        points = sorted(tuning[name])
        current = [itune_ua(corners[name], p) for p in points]
        top.plot(current, [tuning[name][p]["fc_mhz"] for p in points], marker="o", markersize=3, label=name)
        bottom.plot(current, [tuning[name][p]["q"] for p in points], marker="o", markersize=3, label=name)
    top.set_ylabel("fc (MHz)")
    bottom.set_ylabel("Q")
    bottom.set_xlabel("I_TUNE (uA)")
    for limit in limits["q"]:
        bottom.axhline(limit, color="grey", linestyle=":", linewidth=1)
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
        axis.legend()
    figure.tight_layout()
    figure.savefig(out / "fc_q.png", dpi=90, metadata={"Software": None})
    pyplot.close(figure)

    figure, axis = pyplot.subplots(figsize=(5, 3.2))
    for name in corners:
        points = sorted(distortion[name])
        values = [distortion[name][p]["thd_dbc"] for p in points]
        axis.plot(points, values, marker="o", markersize=3, label=name)
    axis.axhline(limits["thd"], color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("input peak per pin (I_B)")
    axis.set_ylabel("THD (dBc)")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out / "thd.png", dpi=90, metadata={"Software": None})
    pyplot.close(figure)


def document(context):
    c = context
    corners = c["corners"]
    summary = c["summary"]
    first = summary[next(iter(corners))]
    span = f"{first['tune_low']:g} to {first['tune_high']:g}"
    amplitudes = f"{first['amplitude_low']:g} to {first['amplitude_high']:g} I_B"
    if (ROOT / c["netlist"]).resolve() == (ROOT / SCHEMATIC).resolve():
        source = "The section has no layout yet, so every figure below is from the schematic netlist."
    else:
        source = f"The characterisation below runs on the extracted netlist `{c['netlist']}`."
    run = f"CACE {c['cace']} run {c['run']}, `make datasheet` at commit {c['commit']}, netlist `{c['netlist']}`"
    schematic_rows = ""
    if "met on the schematic" in c["signoff_table"]:
        schematic_rows = (" A row that reads \"met on the schematic\" holds on the schematic netlist and stays open"
                          " until it is met on the extracted one.")

    corner_rows = [[name, corner["process"], corner.get("hbt", "typ"), f"{corner['vdd']:.2f} V",
                    f"{corner['temp']:g} C", f"{itune_ua(corner, NOMINAL_TUNE):.3f} uA"]
                   for name, corner in corners.items()]

    summary_rows = []
    for label, key, style in [
        (f"I_TUNE at tune {span} (uA)", ("itune_low", "itune_high"), "{:.2f} to {:.2f}"),
        ("fc at nominal I_TUNE (MHz)", ("fc_nominal",), "{:.3f}"),
        (f"fc at tune {span} (MHz)", ("fc_low", "fc_high"), "{:.3f} to {:.3f}"),
        ("tuning ratio", ("ratio",), "{:.3f}"),
        ("Q at nominal I_TUNE", ("q_nominal",), "{:.3f}"),
        ("Q over the range, least to greatest", ("q_least", "q_greatest"), "{:.3f} to {:.3f}"),
        ("DC gain at nominal I_TUNE (dB)", ("gain_nominal",), "{:.3f}"),
        (f"THD at {NOMINAL_AMPLITUDE:g} I_B per pin (dBc)", ("thd_nominal",), "{:.2f}"),
        (f"worst THD, {amplitudes} (dBc)", ("thd_worst", "thd_worst_at"), "{:.2f} at {:g} I_B"),
    ]:
        summary_rows.append([label] + [style.format(*(summary[n][k] for k in key)) for n in corners])

    tuning_rows = []
    for tune in sorted(c["tuning"][next(iter(corners))]):
        row = [f"{tune:g}"]
        for name in corners:
            point = c["tuning"][name][tune]
            row += [f"{itune_ua(corners[name], tune):.2f}", f"{point['fc_mhz']:.3f}", f"{point['q']:.3f}"]
        tuning_rows.append(row)
    tuning_header = ["tune"] + [f"{n} {h}" for n in corners for h in ("I_TUNE (uA)", "fc (MHz)", "Q")]

    thd_rows = [[f"{amplitude:g}"] + [f"{c['distortion'][n][amplitude]['thd_dbc']:.2f}" for n in corners]
                for amplitude in sorted(c["distortion"][next(iter(corners))])]

    return f"""<!-- Generated by cace/datasheet.py (make datasheet); edit the generator, not this file. -->
# log_lowpass

The balanced log-domain low-pass section on IHP SG13G2 is a second-order filter with current
inputs and outputs. Its pole frequency follows the tuning current, fc = I_B / (2 pi V_T C), which
gives 20 MHz at {nominal_ua():g} uA, and the ratio of its two MIM capacitors sets Q to 1.11. The design note
"Log-domain low-pass section" explains how it works, and "Section testbenches" describes the
benches behind every figure on this page.

{source}

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.50 V to 1.65 V |
| VSS | supply | ground and substrate |
| ITUNE | input | tuning reference drawn out of the pin, I_B equals it |
| INP, INN | input | signal currents, each pin at one V_BE. Each must be driven by a high-impedance current source with little capacitance (an on-chip source, not a pad). The figures on this page are made with an ideal source, and 2 pF on each pin fails the fc, Q and THD rows |
| OUTP, OUTN | output | antilog collector currents, about 7 I_B each at rest, 0.9 V to 1.5 V |

With the outputs at 1.65 V (fast_hot, bottom of the tuning range) Q fails the specification's upper limit.

## Operating conditions

The corners are those of the specification. The tuning current is PTAT in every bench, {nominal_ua():g} uA x
(T + 273.15)/300.15 times the setting `tune`, which runs from 0.2 to 1.25 with 1 as nominal.

{markdown_table(["corner", "MOS", "HBT, MIM, resistors", "VDD", "temperature", "nominal I_TUNE"], corner_rows)}

## Sign-off figures

The sign-off figures are signoff's table of the specification's rows below, from
`signoff run signoff/log_lowpass.toml` (signoff {c['signoff_version']}) at commit {c['commit']}.
The verdict of that run is {c['signoff_state']}.{schematic_rows}

{c['signoff_table']}

## Characterisation

The rest of this page is characterisation only. No limit is applied to it, and it signs off
nothing. CACE runs the ac and thd testbenches over the tuning current, the input amplitude and the
three corners, and `cace/datasheet.py` writes the tables and plots from its results.

### Summary

{markdown_table(["figure"] + list(corners), summary_rows)}

Made by {run}, parameters fc_q and thd.

### fc and Q over the tuning range

The ac bench at every tuning setting. fc is where the differential output lags the input by
90 degrees, and Q is the gain there over the gain at 100 kHz. The dotted lines are the
specification's Q limits, which it applies at tune 0.2, 1 and 1.25.

![fc and Q against I_TUNE at the three corners](fc_q.png)

{markdown_table(tuning_header, tuning_rows)}

Plot and table made by {run}, parameter fc_q. The same figures are in `tuning.csv`.

### THD over the input amplitude

The thd bench at the nominal tuning current and fc/3, with the input peak on each pin stepped from
{amplitudes} in antiphase. The specification's row is at {NOMINAL_AMPLITUDE:g} I_B, with its limit
of {c['limits']['thd']:g} dBc as the dotted line.

![THD against the input amplitude at the three corners](thd.png)

{markdown_table(["peak per pin (I_B)"] + [f"{n} THD (dBc)" for n in corners], thd_rows)}

Plot and table made by {run}, parameter thd. The same figures are in `thd.csv`.

## How the figures are made

`make datasheet` builds the netlists and testbenches and runs signoff. `cace/template.py` then turns
`bench/ac.sch` and `bench/thd.sch` into CACE templates. These add the kit's corner libraries and the
section's netlist, which signoff adds to its own runs, and make `tune` and the input amplitude CACE
conditions. CACE runs `cace/log_lowpass.yaml` on them, and `cace/datasheet.py` writes this page.
CACE runs no DRC, LVS or extraction of its own. Once the section has a layout,
`make datasheet DATASHEET_NETLIST=...` points the templates at signoff's extracted netlist.
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="CACE's runs folder; its latest run is read")
    parser.add_argument("--signoff", required=True, help="signoff's folder of log_lowpass")
    parser.add_argument("--netlist", required=True, help="the netlist that the CACE run simulated")
    parser.add_argument("--cace", required=True, help="CACE version")
    parser.add_argument("--out", required=True)
    parser.add_argument("--commit", help="in place of the repository's commit")
    parser.add_argument("--no-plot", action="store_true")
    arguments = parser.parse_args()

    try:
        corners, limits = read_limits()
        run = latest_run(arguments.runs)
        tables = {}
        for name, (sweep, figures) in PARAMETERS.items():
            path = run / "parameters" / name / "simulation_summary.csv"
            tables[name] = read_summary(path, sweep, figures, corners)
        summary = summarise(tables["fc_q"], tables["thd"], corners)
        state, version, table = signoff_section(arguments.signoff)
        context = dict(corners=corners, summary=summary, tuning=tables["fc_q"], distortion=tables["thd"],
                       commit=arguments.commit or commit(), cace=arguments.cace, run=run.name,
                       netlist=arguments.netlist, signoff_state=state, signoff_version=version,
                       signoff_table=table, limits=limits)

        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        if not arguments.no_plot:
            plot(out, tables["fc_q"], tables["thd"], corners, limits)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2

    origin = f"generated by cace/datasheet.py from CACE run {run.name} at commit {context['commit']}"
    tuning, distortion = tables["fc_q"], tables["thd"]
    write_csv(out / "tuning.csv", ["corner", "tune", "i_tune_ua", *PARAMETERS["fc_q"][1]],
              [[n, f"{t:g}", f"{itune_ua(corners[n], t):.4f}", *(f"{v:g}" for v in tuning[n][t].values())]
               for n in corners for t in sorted(tuning[n])], origin)
    write_csv(out / "thd.csv", ["corner", "amplitude", "thd_dbc"],
              [[n, f"{a:g}", f"{distortion[n][a]['thd_dbc']:g}"] for n in corners for a in sorted(distortion[n])],
              origin)
    (out / "log_lowpass.md").write_text(document(context))

    for name, row in summary.items():
        print(f"{name}: fc {row['fc_nominal']:.3f} MHz, ratio {row['ratio']:.3f}, "
              f"Q {row['q_least']:.3f} to {row['q_greatest']:.3f}, "
              f"THD {row['thd_nominal']:.2f} dBc at {NOMINAL_AMPLITUDE:g} I_B, "
              f"worst {row['thd_worst']:.2f} dBc at {row['thd_worst_at']:g} I_B")
    print(f"datasheet: {out / 'log_lowpass.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
