"""Device step: one GDS per listed variant, from the kit's SG13_dev PCells."""
import os
import sys

import pya

RANGES = {
    "npn13G2": {"Nx": (1, 10, int), "le": (0.9e-6, 0.9e-6, "length"), "we": (0.07e-6, 0.07e-6, "length")},
    "cmim": {"w": (1.14e-6, 1e-3, "length"), "l": (1.14e-6, 1e-3, "length")},
    "pmosHV": {"w": (0.3e-6, 1e-3, "length"), "l": (0.4e-6, 20e-6, "length"), "ng": (1, 32, int)},
    "nmosHV": {"w": (0.3e-6, 1e-3, "length"), "l": (0.45e-6, 20e-6, "length"), "ng": (1, 32, int)},
}
CMIM_MAX_AREA = 8e-12 / 1.5e-3  # the PCell's Cmax over Cspec, in m2
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def length(text):
    text = text.strip()
    if text and text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def read_list(path):
    entries = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) < 2 or words[1] not in RANGES:
                raise ValueError(f"{path}:{number}: unknown device '{line.strip()}'")
            name, pcell, values = words[0], words[1], {}
            for word in words[2:]:
                key, sep, value = word.partition("=")
                if not sep or key not in RANGES[pcell]:
                    raise ValueError(f"{path}:{number}: {pcell} has no parameter '{word}'")
                low, high, kind = RANGES[pcell][key]
                try:
                    number_value = int(value) if kind is int else length(value)
                except ValueError:
                    raise ValueError(f"{path}:{number}: {key}={value} is not a number") from None
                if not low * (1 - 1e-9) <= number_value <= high * (1 + 1e-9):
                    raise ValueError(f"{path}:{number}: {pcell} {key}={value} is outside {low:g} to {high:g}")
                values[key] = value
            missing = set(RANGES[pcell]) - set(values)
            if missing:
                raise ValueError(f"{path}:{number}: {pcell} lacks {', '.join(sorted(missing))}")
            if pcell == "cmim" and length(values["w"]) * length(values["l"]) > CMIM_MAX_AREA * (1 + 1e-9):
                raise ValueError(f"{path}:{number}: cmim {values['w']} by {values['l']} is above the PCell's 8 pF")
            if pcell in ("pmosHV", "nmosHV") and length(values["w"]) / int(values["ng"]) < 0.3e-6 * (1 - 1e-9):
                raise ValueError(f"{path}:{number}: {pcell} fingers of {values['w']}/{values['ng']} are below 0.3u")
            entries.append((name, pcell, values))
    if not entries:
        raise ValueError(f"{path} lists no device")
    return entries


def write(folder, name, pcell, values):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    parameters = {key: (int(value) if RANGES[pcell][key][2] is int else value) for key, value in values.items()}
    device = layout.create_cell(pcell, "SG13_dev", parameters)
    if device is None:
        raise RuntimeError(f"the kit has no PCell SG13_dev/{pcell}")
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        raise RuntimeError(f"{pcell} {values} drew nothing")
    layout.write(os.path.join(folder, f"{name}.gds"))


def main():
    folder = os.environ.get("DEVICE_DIR", "build/devices")
    try:
        entries = read_list(os.path.join(folder, "list.txt"))
        for entry in entries:
            write(folder, *entry)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"devices: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"devices: {len(entries)} written")


main()
