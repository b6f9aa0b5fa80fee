"""Rows of the section's locked limits file."""
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "log_lowpass.limits.toml"


def row(name, path=LIMITS):
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle)["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise ValueError(f"{path}: {error}") from None
    for entry in rows:
        if entry.get("name") == name:
            return entry
    raise ValueError(f"{path} has no {name} row")
