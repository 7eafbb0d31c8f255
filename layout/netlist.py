"""Flat device list of a subcircuit from the project's SPICE files."""

import re
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        current = None
        for line in Path(path).read_text().splitlines():
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = {"ports": words[2:], "lines": []}
                subcircuits[words[1]] = current
            elif keyword == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(words)
    return subcircuits


def flatten(subcircuits, name, prefix="", nets=None):
    """Leaf devices as dicts with a dotted name, the model, nets in terminal order and parameters."""
    body = subcircuits[name]
    mapping = dict(zip(body["ports"], nets or body["ports"]))
    devices = []
    for words in body["lines"]:
        instance = words[0]
        terminals = [w for w in words[1:] if "=" not in w]
        parameters = {k.lower(): v for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
        model = terminals.pop()
        connected = [mapping.get(n, prefix + n) for n in terminals]
        full = prefix + instance
        if model in subcircuits:
            devices += flatten(subcircuits, model, full + ".", connected)
        else:
            devices.append({"name": full, "model": model, "nets": connected, "parameters": parameters})
    return devices


def sensor_devices(root="."):
    names = ["taivar_sensor", "taivar_ramp", "taivar_comparator", "taivar_refcap"]
    subcircuits = read_subcircuits([Path(root) / "spice" / f"{n}.spice" for n in names])
    return subcircuits["taivar_sensor"]["ports"], flatten(subcircuits, "taivar_sensor")
