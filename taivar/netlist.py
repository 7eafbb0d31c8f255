"""Checks on the project's SPICE netlists that ngspice itself does not make."""

import re
import sys
from pathlib import Path

WIRE = re.compile(r"^xw\d+\s", re.I)


def statements(text):
    """Statements with continuation lines joined and comments dropped."""
    joined = []
    for line in text.split("\n"):
        line = line.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def case_clashes(text):
    """(subcircuit, net, port) for each net that differs from a port of its subcircuit only by case.

    ngspice folds case, so such a net is the port itself."""
    clashes = []
    subcircuit, ports = None, {}
    for statement in statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise ValueError(f"a .subckt line has no name: {statement!r}")
            subcircuit = words[1]
            ports = {word.lower(): word for word in words[2:] if "=" not in word}
        elif keyword == ".ends":
            subcircuit, ports = None, {}
        elif subcircuit and not keyword.startswith("."):
            for word in words[1:]:
                port = ports.get(word.lower())
                if port and port != word and (subcircuit, word, port) not in clashes:
                    clashes.append((subcircuit, word, port))
    return clashes


def part(text, top, name, dropped, ports, required=(), extra=()):
    """The subcircuit name: the instances of top in text but those named in dropped, the wire loads of the nets
    that they still reach, and the lines of extra, with ports as its ports. Every name in dropped and required
    must be an instance of top."""
    lines = text.split("\n")
    starts = [number for number, line in enumerate(lines) if line.split()[:2] == [".subckt", top]]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} subcircuits named {top}, not one")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.strip().lower().startswith(".ends"):
            break
        body.append(line)
    else:
        raise ValueError(f"the subcircuit {top} has no .ends")
    instances = [line for line in body if line.strip() and not line.strip().startswith("*")]
    names = {line.split()[0].lower() for line in instances}
    if missing := [instance for instance in (*dropped, *required) if instance not in names]:
        raise ValueError(f"{top} has no instance {', '.join(missing)}")
    kept = [line for line in instances if line.split()[0].lower() not in dropped and not WIRE.match(line)]
    nets = {word.lower() for line in kept for word in line.split()[1:-1] if "=" not in word}
    nets |= {word.lower() for word in ports.split()}
    wires = [line for line in instances if WIRE.match(line) and line.split()[1].lower() in nets]
    return "\n".join([f".subckt {name} {ports}", *kept, *extra, *wires, f".ends {name}"]), nets


def main(paths):
    found = 0
    for path in paths:
        for subcircuit, net, port in case_clashes(Path(path).read_text()):
            print(f"{path}: net {net} of {subcircuit} is its port {port}")
            found += 1
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
