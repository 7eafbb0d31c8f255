"""Reference capacitance of the drawn sensor for each trim code, from its extracted capacitors and switches.

An on bit ties its units' bottom plates to VSS and an off bit ties them to the reference node, so for each
code the reference node's capacitance is the sum of every capacitance between the nets that sit on the
reference node (the node itself, and the bottom plates and short nodes of the off bits) and all other nets,
which are driven or held and so are AC ground. The nodes between a bit's two stacked switches that are off
(ground of an off bit, short of an on bit) float, and are taken as AC ground: most of their capacitance is
to the switch gates and VSS, and they carry a few tenths of a fF to the reference node at most.

The switches' own capacitance follows the kit's typical parameters of sg13_lv_nmos at zero bias, which is
close enough over the race's 0 to 0.3 V: JUNCAP2's bottom, STI edge and gate edge terms from each
diffusion's as, ps and its width, to the bulk; the gate overlap on each diffusion edge; and the whole
channel of a conducting switch, at the oxide capacitance, to its gate. The channel of a switch that is off
and the junctions' bias dependence are left out.
"""

import re
import sys
from pathlib import Path

from taivar.netlist import statements

BITS = 5
CODES = 1 << BITS
REFERENCE_NET = "reference"
PREFIX = "xreference_capacitor_"

# cap_cmim, CJ and CJSW of cmim_core at the typical corner; cornerCAP scales the area term by 0.9 or 1.1.
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_EDGE_F_PER_UM = 40e-18
CMIM_AREA_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}

# sg13_lv_nmos, sg13g2_moslv_parm.lib, typical
JUNCTION_BOTTOM_F_PER_M2 = 0.97636e-3  # cjorbot
JUNCTION_STI_F_PER_M = 2.5279e-11  # cjorsti
JUNCTION_GATE_F_PER_M = 3e-11  # cjorgat
OXIDE_F_PER_M2 = 3.9 * 8.8541878e-12 / 2.2404e-9  # epsroxo over toxo
OVERLAP_M = 2.9423e-8 - 9e-9  # lov with pre_layout=0

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2) or "", 1.0)


def bottom_net(bit):
    return f"{PREFIX}bottom{bit}"


def short_net(bit):
    return f"{PREFIX}short{bit}"


def ground_net(bit):
    return f"{PREFIX}ground{bit}"


def read_network(path, cell="taivar_sensor", cmim_scale=1.0):
    """Capacitors as (net, net, farads) and the trim switches as dicts, from the subcircuit `cell` of a netlist."""
    text = Path(path).read_text()
    capacitors, switches = [], []
    inside = found = False
    trim_nets = {bottom_net(k) for k in range(BITS)} | {short_net(k) for k in range(BITS)} | \
        {ground_net(k) for k in range(BITS)}
    for statement in statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            found |= inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key.lower()] = value
        terminals = [w for w in words[1:] if "=" not in w]
        if keyword.startswith("c"):
            if len(terminals) != 3:
                raise ValueError(f"a capacitor is not two nets and a value: {statement!r}")
            capacitors.append((terminals[0], terminals[1], number(terminals[2])))
        elif keyword.startswith("x") and terminals and terminals[-1] == "cap_cmim":
            if len(terminals) != 3 or "w" not in parameters or "l" not in parameters:
                raise ValueError(f"a cap_cmim without two plates, w and l: {statement!r}")
            w, l = number(parameters["w"]) * 1e6, number(parameters["l"]) * 1e6
            farads = CMIM_AREA_F_PER_UM2 * cmim_scale * w * l + CMIM_EDGE_F_PER_UM * 2 * (w + l)
            capacitors.append((terminals[0], terminals[1], farads))
        elif keyword.startswith("x") and terminals and terminals[-1] == "sg13_lv_nmos":
            if len(terminals) != 5:
                raise ValueError(f"an sg13_lv_nmos without four terminals: {statement!r}")
            if not trim_nets & set(terminals[:4]):
                continue
            missing = {"w", "l", "as", "ad", "ps", "pd"} - set(parameters)
            if missing:
                raise ValueError(f"a trim switch without {', '.join(sorted(missing))}: {statement!r}")
            switch = dict(zip("dgsb", terminals[:4]))
            switch.update({k: number(parameters[k]) for k in ("w", "l", "as", "ad", "ps", "pd")})
            switch["ng"] = int(number(parameters.get("ng", "1")))
            switches.append(switch)
    if not found:
        raise ValueError(f"{path} holds no subcircuit {cell}")
    nets = {n for a, b, _ in capacitors for n in (a, b)}
    absent = [n for n in [REFERENCE_NET] + [bottom_net(k) for k in range(BITS)] if n not in nets]
    if absent:
        raise ValueError(f"{path}: no capacitance on {', '.join(absent)}")
    if len(switches) != 4 * BITS:
        raise ValueError(f"{path}: {len(switches)} trim switches, not {4 * BITS}")
    return capacitors, switches


def gate_high(net, code):
    """Logic level of a switch gate for a code: TRIMk is the bit, trimk_b its complement."""
    for bit in range(BITS):
        on = bool(code >> bit & 1)
        if net.upper() == f"TRIM{bit}":
            return on
        if net == f"{PREFIX}trim{bit}_b":
            return not on
    raise ValueError(f"switch gate {net} is no trim bit")


def switch_capacitors(switches, code):
    """Junctions, overlaps and conducting channels of the trim switches for one code, as (net, net, farads)."""
    found = []
    for s in switches:
        width = s["w"]
        for net, area, perimeter in ((s["d"], s["ad"], s["pd"]), (s["s"], s["as"], s["ps"])):
            junction = JUNCTION_BOTTOM_F_PER_M2 * area + JUNCTION_STI_F_PER_M * perimeter + \
                JUNCTION_GATE_F_PER_M * width
            found.append((net, s["b"], junction))
            found.append((net, s["g"], OXIDE_F_PER_M2 * width * OVERLAP_M))
        if gate_high(s["g"], code):
            channel = OXIDE_F_PER_M2 * width * max(s["l"] - 2 * OVERLAP_M, 0.0)
            found.append((s["d"], s["g"], channel / 2))
            found.append((s["s"], s["g"], channel / 2))
    return found


def on_reference(code):
    """Nets that sit on the reference node for a code."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
    nets = {REFERENCE_NET}
    for bit in range(BITS):
        if not code >> bit & 1:
            nets |= {bottom_net(bit), short_net(bit)}
    return nets


def reference_capacitance(network, code):
    """Reference node's capacitance in farads at a code."""
    capacitors, switches = network
    group = on_reference(code)
    return sum(c for a, b, c in capacitors + switch_capacitors(switches, code) if (a in group) != (b in group))


def code_capacitances_ff(network):
    return [reference_capacitance(network, code) * 1e15 for code in range(CODES)]


def step_extremes(values):
    """Smallest and largest step between neighbouring codes, with the code that each step reaches."""
    if len(values) < 2:
        raise ValueError("steps need two codes or more")
    steps = [(values[k] - values[k - 1], k) for k in range(1, len(values))]
    return min(steps), max(steps)


def cmim_scale(header_text):
    """Area factor of cap_cmim at the corner that a simulation header selects from cornerCAP.lib."""
    found = re.findall(r"cornerCAP\.lib['\"]?\s+cap_(typ|bcs|wcs)", header_text, flags=re.IGNORECASE)
    if len(set(f.lower() for f in found)) != 1:
        raise ValueError(f"the header selects {found or 'no'} cap_cmim corner")
    return CMIM_AREA_SCALE[found[0].lower()]


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: python3 -m taivar.trim_steps NETLIST [HEADER]", file=sys.stderr)
        return 2
    scale = cmim_scale(Path(argv[1]).read_text()) if len(argv) == 2 else 1.0
    values = code_capacitances_ff(read_network(argv[0], cmim_scale=scale))
    for code, value in enumerate(values):
        step = f"{value - values[code - 1]:7.2f}" if code else ""
        print(f"{code:2d} {value:8.2f} {step}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
