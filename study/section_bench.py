"""Section testbenches on the kit models, shared by the study scripts."""

import argparse
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "log_lowpass.spice"
RUNS = ROOT / "build" / "study"

# MOS, HBT/MIM/resistor corner, VDD, temperature; as the sign-off tool writes them
CORNERS = {
    "tt": ("tt", "typ", 1.5, 27.0),
    "slow_cold": ("ss", "wcs", 1.5, 0.0),
    "fast_hot": ("ff", "bcs", 1.65, 85.0),
}

N_F = 1.018
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TIMEOUT = 300

# Runs whose operating point needed gmin stepping after a singular matrix
RECOVERED = []

LEAVES = ("npn13G2", "sg13_hv_pmos", "sg13_hv_nmos", "cap_cmim")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class StudyError(Exception):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def models():
    return pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def setting(corner):
    """Model corner of every device family, supply and temperature of a corner."""
    mos, other, vdd, temperature = CORNERS[corner]
    return {"mos": mos, "res": other, "cap": other, "hbt": other, "vdd": vdd, "temp": temperature}


def header(corner, **changes):
    """Kit header of a corner, with any family, the supply or the temperature changed."""
    chosen = setting(corner)
    unknown = set(changes) - set(chosen)
    if unknown:
        raise StudyError(f"no corner setting {', '.join(sorted(unknown))}")
    chosen.update(changes)
    path = models()
    return "\n".join([
        f".lib {path}/cornerMOSlv.lib mos_{chosen['mos']}",
        f".lib {path}/cornerMOShv.lib mos_{chosen['mos']}",
        f".lib {path}/cornerRES.lib res_{chosen['res']}",
        f".lib {path}/cornerCAP.lib cap_{chosen['cap']}",
        f".lib {path}/cornerHBT.lib hbt_{chosen['hbt']}",
        f".lib {path}/cornerDIO.lib dio_{chosen['mos']}",
        f".temp {chosen['temp']:g}",
        f".param vdd={chosen['vdd']:g}",
        "",
    ])


def kelvin(corner):
    return CORNERS[corner][3] + 273.15


def nominal_itune(path=ROOT / "build" / "bench" / "ac.spice"):
    """The benches' tuning current at 27 C, read off the ac bench's PTAT source."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no bench {path} (run make benches first)")
    found = re.findall(r"^BIT \S+ \S+ I = (\d+(?:\.\d+)?)u\*\(temper\+273\.15\)/300\.15\*\{tune\}",
                       path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise StudyError(f"{path}: no single PTAT tuning source BIT")
    return float(found[0]) * 1e-6


def itune(corner, scale=1.0):
    """PTAT tuning current of the benches, times the tuning setting."""
    return nominal_itune() * kelvin(corner) / 300.15 * scale


def thermal_voltage(corner):
    return BOLTZMANN * kelvin(corner) / CHARGE


# Netlist reading

def read_netlist(path=NETLIST):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no netlist {path} (run make first)")
    return parse_netlist(path.read_text(), path)


def parse_netlist(text, path):
    """Subcircuits of a netlist text, by name, as ports and body lines split into words."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StudyError(f"{path}: continuation without a line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    subckts = {}
    current = None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = words[1]
            subckts[current] = {"ports": words[2:], "body": []}
        elif key == ".ends":
            current = None
        elif current is not None:
            subckts[current]["body"].append(words)
    if "log_lowpass" not in subckts:
        raise StudyError(f"{path}: no .subckt log_lowpass")
    return subckts


def flatten(subckts, cell="log_lowpass"):
    """Kit devices of the cell as (name, nodes, model, parameters), nets named as at the top."""
    devices = []

    def expand(name, prefix, netmap):
        definition = subckts[name]
        for words in definition["body"]:
            if not words[0].upper().startswith("X"):
                raise StudyError(f"{name}: unexpected element {words[0]}")
            fields = [w for w in words[1:] if "=" not in w]
            parameters = [w for w in words[1:] if "=" in w]
            model = fields[-1]
            nodes = [netmap.get(n, f"{prefix}{n}") for n in fields[:-1]]
            if model in subckts:
                inner = subckts[model]["ports"]
                if len(inner) != len(nodes):
                    raise StudyError(f"{words[0]}: {len(nodes)} nodes for {model} with {len(inner)} ports")
                expand(model, f"{prefix}{words[0][1:]}_", dict(zip(inner, nodes)))
            elif model in LEAVES:
                devices.append((prefix + words[0][1:], nodes, model, parameters))
            else:
                raise StudyError(f"{words[0]}: unknown model {model}")

    ports = subckts[cell]["ports"]
    expand(cell, "", {p: p for p in ports})
    return devices


# Probes

def group_key(nodes, model):
    """Name of the probe group that a kit device belongs to, and the terminal probed."""
    lower = [n.lower() for n in nodes]
    if model == "npn13G2":
        collector, base, emitter = lower[:3]
        if collector == base and emitter != "vss":
            return f"ql_{base}", 2
        if collector == base:
            return f"qd_{base}", 2
        if collector == "vdd":
            return f"qe_{base}_{emitter}", 2
        if emitter == "vss" and collector.startswith("out"):
            return f"qo_{base}", 2
        if emitter == "vss":
            return f"pair_{collector}", 0
    if model == "sg13_hv_pmos":
        drain, gate = lower[:2]
        if drain == gate:
            return f"ref_{drain}", 0
        return f"src_{drain}", 0
    if model == "sg13_hv_nmos":
        drain, gate = lower[:2]
        if drain == gate:
            return f"ref_{drain}", 0
        return f"snk_{drain}", 0
    if model == "cap_cmim":
        return f"cap_{lower[0]}", 0
    raise StudyError(f"no probe group for {model} {' '.join(nodes)}")


def probed(devices):
    """Netlist lines with a zero-volt source in series with every device group.

    A source current is positive out of a PMOS drain, out of an npn emitter and into an
    NMOS drain, an npn collector (connection pair) or a MIM top plate.
    """
    groups = {}
    nmos = set()
    lines = []
    for name, nodes, model, parameters in devices:
        key, terminal = group_key(nodes, model)
        if model == "sg13_hv_nmos":
            nmos.add(key)
        net = nodes[terminal]
        inner = f"p_{key}"
        if key in groups and groups[key] != net:
            raise StudyError(f"probe group {key} spans nets {groups[key]} and {net}")
        groups[key] = net
        nodes = list(nodes)
        nodes[terminal] = inner
        lines.append(" ".join([f"X{name}", *nodes, model, *parameters]))

    sources = []
    for key, net in groups.items():
        outward = key.startswith(("src_", "ref_", "ql_", "qd_", "qe_", "qo_")) and key not in nmos
        if outward:
            sources.append(f"V{key} p_{key} {net} 0")
        else:
            sources.append(f"V{key} {net} p_{key} 0")
    return lines + sources, groups


def emitters(devices):
    """npn13G2 emitter count of every probe group."""
    counts = {}
    for _, nodes, model, parameters in devices:
        if model != "npn13G2":
            continue
        key, _ = group_key(nodes, model)
        values = dict(p.split("=", 1) for p in parameters)
        try:
            count = int(values.get("Nx", "1"))
        except ValueError:
            raise StudyError(f"npn13G2 with Nx={values['Nx']}")
        counts[key] = counts.get(key, 0) + count
    return counts


def section(path=NETLIST, ports=()):
    """Flat, probed copy of log_lowpass with extra nets brought out as ports.

    Returns the subcircuit text, the probe groups and their emitter counts.
    """
    subckts = read_netlist(path)
    devices = flatten(subckts)
    lines, groups = probed(devices)
    nets = {n for _, nodes, _, _ in devices for n in nodes}
    for net in ports:
        if net not in nets:
            raise StudyError(f"netlist has no net {net}")
    all_ports = subckts["log_lowpass"]["ports"] + list(ports)
    text = "\n".join([f".subckt log_lowpass {' '.join(all_ports)}", *lines, ".ends", ""])
    return text, groups, emitters(devices)


# Running ngspice

def run(deck, folder, name):
    """Runs one deck in its own folder and returns the output text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise StudyError(f"no {spiceinit}")
    # The kit's init file leaves the thread count open, so it is pinned here.
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1")
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on the path")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{path}: ngspice timed out after {TIMEOUT} s")
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise StudyError(f"{path}: ngspice exited with {result.returncode}")
    # ngspice answers a singular matrix with gmin stepping, and only one that is not completed fails
    pending = None
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise StudyError(f"{path}: {line.strip()}")
        if "singular matrix" in line.lower():
            pending = line.strip()
        elif pending and "gmin stepping completed" in line.lower():
            pending = None
            if path not in RECOVERED:
                RECOVERED.append(path)
    if pending:
        raise StudyError(f"{path}: {pending}")
    return output


def block(output, tag):
    """Values printed between 'TAG begin' and 'TAG end' as 'name = value' lines."""
    values = {}
    inside = False
    seen = False
    for number, line in enumerate(output.splitlines(), 1):
        text = line.strip()
        if text == f"{tag} begin":
            inside, seen = True, True
            continue
        if text == f"{tag} end":
            inside = False
            continue
        if not inside or not text:
            continue
        match = re.fullmatch(rf"(\w+) = ({NUMBER})", text)
        if not match:
            raise StudyError(f"line {number}: unparsed line '{text}'")
        values[match.group(1).lower()] = float(match.group(2))
    if not seen:
        raise StudyError(f"no '{tag} begin' line in the output")
    if inside:
        raise StudyError(f"no '{tag} end' line in the output")
    return values



# Deck pieces

def testbench(corner, scale=1.0, ports=()):
    """DUT with supply, PTAT tuning current drawn out of ITUNE and outputs held at 1.0 V."""
    dut = " ".join(["XDUT VDD 0 ITUNE INP INN OUTP OUTN", *ports, "log_lowpass"])
    return "\n".join([
        dut,
        "VDD VDD 0 {vdd}",
        f"IT ITUNE 0 {itune(corner, scale):.6e}",
        "VO VO 0 1.0",
        "VOP VO OUTP 0",
        "VON VO OUTN 0",
        "",
    ])


def printout(tag, expressions):
    """Control lines that print each (name, expression) as 'name = value' inside a tagged block."""
    lines = [f'echo "{tag} begin"']
    for name, expression in expressions:
        lines += [f"let {name} = real({expression})", f"print {name}"]
    lines.append(f'echo "{tag} end"')
    return "\n".join(lines) + "\n"


def shown_path(path):
    """The path relative to the project root where it lies inside it."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def read_values(path, tag):
    """A block saved from an earlier run, or a test input, in place of a simulation."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no file {path}")
    try:
        return block(path.read_text(), tag)
    except StudyError as error:
        raise StudyError(f"{path}: {error}")


def bench_deck(path, netlist, corner):
    """A netlisted testbench with the kit header and a netlist file in place of xschem's cells."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no bench {path} (run make benches first)")
    lines = path.read_text().splitlines()
    try:
        end = lines.index("**.ends")
    except ValueError:
        raise StudyError(f"{path}: no '**.ends' line after the bench") from None
    body = [line for line in lines[1:end] if not line.startswith("**.subckt")]
    return "\n".join([lines[0], header(corner), Path(netlist).read_text(), *body, ".end", ""])


# Study script entry

def parser(description, tag):
    """Options of a study script that simulates the drawn netlist or reads a saved block."""
    options = argparse.ArgumentParser(description=description)
    options.add_argument("--netlist", default=str(NETLIST))
    options.add_argument("--runs", default=str(RUNS), help="folder for the run folders")
    options.add_argument("--measured", metavar="FILE", help=f"a saved '{tag} begin/end' block instead of simulating")
    return options


def saved_or_simulated(arguments, tag, needed, simulate):
    """Values of a saved block, or of simulate(netlist, folder), which are saved in the run folder."""
    if arguments.measured:
        return read_values(arguments.measured, tag)
    netlist = Path(arguments.netlist)
    read_netlist(netlist)
    folder = Path(arguments.runs) / tag
    values = simulate(netlist, folder)
    lines = [f"{tag} begin"] + [f"{name} = {values[name]:.6e}" for name in needed] + [f"{tag} end"]
    (folder / "measured.txt").write_text("\n".join(lines) + "\n")
    return values
