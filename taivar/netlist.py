"""Checks on the project's SPICE netlists that ngspice itself does not make."""

import sys
from pathlib import Path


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


def main(paths):
    found = 0
    for path in paths:
        for subcircuit, net, port in case_clashes(Path(path).read_text()):
            print(f"{path}: net {net} of {subcircuit} is its port {port}")
            found += 1
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
