"""Reader for the hand-written cell schematics (CDL)."""

from dataclasses import dataclass
from pathlib import Path
import re

from whips.errors import WhipsError

FETS = {
    "sky130_fd_pr__nfet_01v8": ("n", "nfet"),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", "nfetlvt"),
    "sky130_fd_pr__pfet_01v8": ("p", "pfet"),
    "sky130_fd_pr__pfet_01v8_hvt": ("p", "pfethvt"),
}

SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float
    line: int

    @property
    def polarity(self):
        return FETS[self.model][0]

    @property
    def magic_type(self):
        return FETS[self.model][1]


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list
    path: Path


def _length(text, path, number, line):
    # CDL sizes are in microns; a trailing u is accepted
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([unm]?)", text)
    if not match:
        raise WhipsError("cdl", f"{path}:{number}: bad size '{text}' in: {line}")
    return float(match.group(1)) * SCALE[match.group(2)]


def _logical_lines(path):
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise WhipsError("cdl", f"{path}:{number}: continuation with nothing before it: {raw}")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
            continue
        lines.append((number, text))
    return lines


def _device(path, number, text):
    fields = text.split()
    nodes = [f for f in fields[1:] if "=" not in f]
    params = [f for f in fields[1:] if "=" in f]
    if len(nodes) != 5:
        raise WhipsError("cdl", f"{path}:{number}: expected four nodes and a model in: {text}")
    *terminals, model = nodes
    if model not in FETS:
        raise WhipsError("cdl", f"{path}:{number}: unknown device model '{model}' in: {text}")
    values = {}
    for param in params:
        key, _, value = param.partition("=")
        if not key or not value:
            raise WhipsError("cdl", f"{path}:{number}: bad parameter '{param}' in: {text}")
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise WhipsError("cdl", f"{path}:{number}: device has no {key}= in: {text}")
    unknown = set(values) - {"w", "l", "m"}
    if unknown:
        raise WhipsError("cdl", f"{path}:{number}: unsupported parameter {sorted(unknown)[0]} in: {text}")
    width = _length(values["w"], path, number, text)
    multiplier = values.get("m", "1")
    if not multiplier.isdigit() or int(multiplier) < 1:
        raise WhipsError("cdl", f"{path}:{number}: bad m= in: {text}")
    drain, gate, source, body = terminals
    return Device(fields[0], drain, gate, source, body, model,
                  round(width * int(multiplier), 4), _length(values["l"], path, number, text), number)


def read_subckt(path, name):
    """Return subcircuit NAME from PATH, or fail naming the line at fault."""
    path = Path(path)
    if not path.is_file():
        raise WhipsError("cdl", f"no schematic {path}")
    found = None
    current = None
    for number, text in _logical_lines(path):
        word = text.split()[0].upper()
        if word == ".SUBCKT":
            fields = text.split()
            if len(fields) < 2 or current is not None:
                raise WhipsError("cdl", f"{path}:{number}: bad .SUBCKT line: {text}")
            current = Subckt(fields[1], fields[2:], [], path)
        elif word == ".ENDS":
            if current is None:
                raise WhipsError("cdl", f"{path}:{number}: .ENDS outside a subcircuit")
            if current.name == name:
                found = current
            current = None
        elif word[0] in "XM" and current is not None:
            current.devices.append(_device(path, number, text))
        else:
            raise WhipsError("cdl", f"{path}:{number}: cannot read line: {text}")
    if current is not None:
        raise WhipsError("cdl", f"{path}: subcircuit {current.name} has no .ENDS")
    if found is None:
        raise WhipsError("cdl", f"{path}: no subcircuit named {name}")
    if not found.devices:
        raise WhipsError("cdl", f"{path}: subcircuit {name} has no devices")
    for device in found.devices:
        for node in (device.drain, device.gate, device.source):
            if node == device.body:
                raise WhipsError("cdl", f"{path}:{device.line}: {device.name} ties a terminal to its body")
    return found
