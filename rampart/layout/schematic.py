# Schematic reader
"""Reads the hand-written schematic, so that the layout places its devices by name."""

import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KINDS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}


class SchematicError(Exception):
    """The schematic is missing or cannot be read."""


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    nets: tuple
    width: float
    length: float


def parse_length(text):
    """Return a SPICE length such as 0.3u or 400n in um."""
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)(u|n)?", text.strip().lower())
    if not match:
        raise SchematicError(f"cannot read the length {text!r}")
    value = float(match.group(1))
    unit = match.group(2)
    if unit == "n":
        return round(value / 1000, 4)
    if unit == "u":
        return round(value, 4)
    return round(value * 1e6, 4)


def read_devices(cell, folder=None):
    """Return the transistors of cells/CELL.spice by instance name."""
    path = Path(folder or ROOT / "cells") / f"{cell}.spice"
    if not path.is_file():
        raise SchematicError(f"schematic not found: {path}")
    devices = {}
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0][0] in "XxMm":
            continue
        model = next((word for word in words if word in KINDS), None)
        if model is None:
            raise SchematicError(f"{path}:{number}: no sg13_hv device in {line.strip()!r}")
        index = words.index(model)
        parameters = dict(word.split("=", 1) for word in words[index + 1:] if "=" in word)
        if "w" not in parameters or "l" not in parameters:
            raise SchematicError(f"{path}:{number}: device without w and l")
        devices[words[0]] = Transistor(name=words[0], kind=KINDS[model], nets=tuple(words[1:index]),
                                       width=parse_length(parameters["w"]),
                                       length=parse_length(parameters["l"]))
    if not devices:
        raise SchematicError(f"{path}: no devices found in subcircuit {cell}")
    return devices
